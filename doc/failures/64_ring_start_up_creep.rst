.. ---------------------------------------------------------------------------
.. 64_ring_start_up_creep.rst: ring creep from its own start-up
.. ---------------------------------------------------------------------------

Ring creep from its own start-up
================================

**Seen.** With the ring stages at three times their width and the ring
line's own reference, the ring bench missed ring_creep at tt with
5.09 MHz/ns (band 4, code 15) and at ss with 9.35 MHz/ns
(``signoff sim signoff/ustrel.toml ring --corner tt`` and ``--corner ss``
on 2026-12-22, commit 416e552, schematic). Every setting at tt read 1.1 to
5.1 MHz/ns, not only the fast bands.

**Cause.** The ring's own start-up, not a bias line. The setting at band 12
and code 0 at tt was rerun by hand from the bench's deck with the lines
written out. Between 0.8 and 2.1 ns nbias_ring, pbias_dac, vctl, vmid and
the pair's tails moved by less than 2 uV. The periods after the bench's
0.5 ns of settling were 189.87, 189.25, 189.06, 189.00, 188.99 and
188.98 ps, so the period falls by about 0.3 of its remaining error each
cycle, a time constant near 160 ps. A straight fit of rate against time
from 0.6 ns gave 11 MHz/ns in that run, where the bench read 3.5 MHz/ns
over its own window. The wider stages put three times the capacitance on
the ring's current node ps, which is the likely slow node.

**Fix.** The stages went back to their former width (starvers 256 fins,
switches 128), with the reworked DAC line and ring line kept. The ring
bench then gave 0.28, 0.21 and 0.45 MHz/ns at tt, ss and ff
(``signoff sim signoff/ustrel.toml ring``, 2026-12-22, commit cce38df), and
the jitter estimate at tt went back to 5.01 ps. Wider stages need a read
window that waits out their start-up, or less capacitance on ps, before
they can return.

.. ---------------------------------------------------------------------------
.. 88_low_end_with_new_ring_line.rst: low range end at ff with the new ring line
.. ---------------------------------------------------------------------------

Low range end at ff with the new ring line
==========================================

**Seen.** With the ring line on the DAC line's loop at four times its
current and the base at 1856 fins, the ring mismatch bench gave band 0
code 1 at most 3.886 GHz at ff, against 3.88 GHz for 3 % of margin, and a
control current sigma of 5.06 % at band 13. At ss it gave band 31 code 14 at
least 7.025 GHz and a sigma of 2.65 % (``benches/ring_mismatch.py`` run by
hand on the candidate netlist with the sign-off headers of ff and ss, seeds
1 to 16, schematic, 2026-12-23, on commit 1a70f3b).

**Cause.** Band 0's current is the base less the tuning current, so an
offset in the base, the tuning mirror or the DAC's mid-code replica moves it
about twice as much, in per cent, as the current at mid-code. With one
device at a time shifted by one sigma at ff (the script of the failure note
on the ring control current spread), the replica Nrep moved band 0 code 1 by
-6.5 % and mid-code by -3.8 %, the base by 2.8 and 1.6 %, and the ring
line's diode by 2.7 and 2.6 %.

**Attempts.** The base went down to 1728 fins (commit 29a8334). The ring
mismatch bench then gave band 0 code 1 at most 3.448, 2.608 and 3.028 GHz
and band 31 code 14 at least 8.484, 6.710 and 7.775 GHz at ff, ss and tt,
and 3.672 and 8.182 GHz at ff on seeds 17 to 32. The ring bench met every
row at tt and ss (``signoff sim signoff/ustrel.toml ring --corner tt`` and
``--corner ss``, schematic, 2026-12-23). At ff it stopped at ``ring_40``,
band 15 code 15 with up held on, with no operating point and the trouble at
the drain inside the kit inverter of the ``high`` line, the same signature
as the ring kick run without an operating point. The lower base moves the
band nearest 6 GHz at ff from 13 to 15, where the kick is measured. The base
went back to 1856 fins (commit f30049d). With that base the new ring line
stopped the same kick run at ff in band 13 and was taken back as well
(failure note on the ring control current spread).

.. ---------------------------------------------------------------------------
.. 15_prop_headroom.rst: up kick falling at the top of the vctl range
.. ---------------------------------------------------------------------------

Up kick falling at the top of the vctl range
============================================

**Seen.** In the PFD deck at ss the proportional source delivered 70 to
79 % of the sink current with vctl at 0.52 to 0.55 V, and a 100 ps pulse
from 0.42 V gave an up to down ratio of 0.82, outside 0.8 to 1.25.

**Cause.** At 0.665 V the PMOS source and its steering switch keep about
0.1 V across them at the top of the range, so the source leaves saturation
while the sink, copied from a separate source branch, keeps its current.

**Fix.** The sink's gate line comes from a quarter-size replica of the
source, its switch and the sink, whose middle node an amplifier holds at
vctl through a 1 ns filter. The sink then follows the source at vctl's
level. The static ratio at ss is 0.94 at 0.52 V and 0.87 at 0.55 V, and
1.00 to 1.04 from 0.20 to 0.42 V.

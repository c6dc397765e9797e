.. ---------------------------------------------------------------------------
.. 16_settling_overshoot.rst: settling run overshooting and not locking
.. ---------------------------------------------------------------------------

Settling run overshooting and not locking
=========================================

**Seen.** In the CI run of 2026-12-21 at tt the settling run (fitted ring
and divider, 64 cycles from a 113 ps error) fell through zero at about
cycle 14, overshot to -43 ps and was still at about -20 ps after 64 cycles,
with -37.2 ps and -196 ppm as the worst over its last 32 cycles, so the
loop bench printed ``locked = 0``. The transistor run of the same bench held
its lock band and passed both reference steps. At ss the bench ran out of
its 75 minutes inside the settling run, and at ff the settling run stopped
with "timestep too small" at 115 ns.

**Cause.** The acquisition gain of the integral path pushes the frequency up
for every cycle that fb is late, so a 100 ps start moves the frequency by
about 1.25 MHz a cycle for some 14 cycles and the phase overshoots. The run
was cut from 100 to 64 cycles to fit CI, and the switch to the tracking gain
moved from cycle 40 to cycle 24 with it, so only a few acquisition cycles
were left to pull the overshoot back; the tracking gain then removes the
remaining offset at about 0.16 MHz a cycle. The kick at the preset code was
+579 and -799 MHz at gain 1, which also leaves the proportional path slower
than planned.

**Fix.** The loop runs at the highest proportional gain, 1.5 times Ip, the
gain at which the ring bench checks the kick ratio, so the kick is about
0.86 GHz up and 1.25 GHz down for the loop bench's 1.5 ns steps at tt and
the proportional path removes about a sixth of the error a cycle. A z-domain
estimate with this gain and the acquisition gain kept to cycle 24 keeps the
overshoot near -20 ps. The proportional current at ss also rose from a third
to the planned value once the leakage on its bias line was removed (see the
note on the proportional current at ss). In the loop bench of 2026-12-21 at
tt the settling run fell from +112 ps through zero at cycle 11, reached
-26 ps at cycle 19 and held within -7.8 ps and 14 ppm over its last 32
cycles, so ``locked`` is 1. The ss and ff corners have not been rerun.

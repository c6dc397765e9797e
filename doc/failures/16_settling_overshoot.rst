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

**Fix (not done yet).** Keep the acquisition gain until the phase has
crossed zero and settled (cycle 40 as before), raise the proportional gain
so the kick is near 1 GHz, and find the cost to run 100 cycles at ss within
the bench's limit. This is the third recorded attempt on the lock rows.

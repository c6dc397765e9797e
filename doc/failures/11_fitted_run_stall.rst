.. ---------------------------------------------------------------------------
.. 11_fitted_run_stall.rst: settling run stalls at its first reference edge
.. ---------------------------------------------------------------------------

Settling run stalls at the first reference edge
===============================================

**Seen.** The settling run (detectors, proportional path, DAC and bias on
transistors, the ring and divider replaced by the fitted oscillator) stopped
with "timestep too small, cause unrecorded" at the first reference edge at
tt and ff, with gear or trapezoidal integration at 4 ps. With steps of 2 ps
and 1 ps it had not passed that edge after ten minutes. At ss it ran on.

**Cause.** Not found yet. The first reference edge is also the first clock
of the co-simulated logic, and the fitted oscillator's phase integrator and
the kit cells then share one step control. The deck with the ring on
transistors runs through the same edge.

**Fix (not done yet).** The bench tries gear and then the trapezoidal rule
at 4 ps and stops with the simulator's message, so the loop rows stay open.

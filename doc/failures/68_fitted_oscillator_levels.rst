.. ---------------------------------------------------------------------------
.. 68_fitted_oscillator_levels.rst: fitted oscillator off the ring for down pulses
.. ---------------------------------------------------------------------------

Fitted oscillator off the ring for down pulses
==============================================

**Seen.** With the proportional path at 1.3 times its current, the loop
bench at tt lost ``locked`` on ``fitted_ok`` alone
(``signoff sim signoff/ustrel.toml loop --corner tt`` on 2026-12-23,
commit 8be9927, transistors and fitted oscillator). The settling run locked
and settled at cycle 26, the transistor run passed its count, band, drift
and both steps, but the fitted oscillator moved the 40 and 100 ps down
pulses by 0.82 and 0.79 of the transistor ring's phase, against 0.8 to
1.25. The same check had given 0.89 and 0.84 with the former current
(commit e826bfe).

**Cause.** The fit is a quadratic in vctl through the short pulses' kicks,
and it placed each kick at the vctl level of the 1.5 ns step of the same
direction. The long down step drives vctl 206 mV below its idle level, where
the sink runs short of headroom, while the down pulses reach 118 to 129 mV
(their vctl area against width gives 128 mV). The quadratic through the
step's level therefore put too little rate change at the pulses' level, with
a curvature of 12.1 GHz/V^2 and a slope of 7.97 GHz/V against 8.71 GHz/V
from the ring bench.

**Fix.** Each kick is now placed at the vctl level that the pulses
themselves reach, the slope of their vctl area against width
(``pulse_level``), as the kick is the slope of their phase against width.
On the saved waves of the same run the fit becomes 8.92 GHz/V with a
curvature of 2.45 GHz/V^2. The lag still comes from the long steps.

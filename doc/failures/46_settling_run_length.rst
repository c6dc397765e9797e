.. ---------------------------------------------------------------------------
.. 46_settling_run_length.rst: settling run too short for a preset error at ff
.. ---------------------------------------------------------------------------

Settling run too short for a preset error at ff
===============================================

**Seen.** With the gain schedule in the logic, the settling run lasted for
the model's settle at the preset plus 24 cycles. At ff
(``signoff sim signoff/ustrel.toml loop --corner ff``, 2026-12-22) the model
settled at cycle 11 and the run was 35 cycles long. The run's phase fell
from 119.5 ps to about 70 ps by cycle 7 and stayed between 46 and 63 ps to
cycle 26, and the last 16 cycles gave 58.5 ps and 810 ppm, so
``settling_locked`` was 0.

**Cause.** The fitted ring's preset code (4.11) was about 1.5 codes from
the run's lock code, so a frequency error was left that the proportional
path held as a phase offset near 70 ps. The schedule starts each
acquisition at the tracking KI and raises it only after 24 cycles of one
sign, so the slew began at cycle 24 and was not done by cycle 35. The
model, which starts at its own lock code, could not see this. In a model
run with the preset 1.5 codes off the phase settles at cycles 64 to 73.

**Fix.** The run now lasts for the slowest model settle over presets at
the lock code and 1.5 codes either side, plus 8 cycles and the judged 16,
at most 96 cycles. The preset's own error is not fixed here. The rerun at
ff (95 cycles, same command and date) settled within 13.3 ps at cycle 47
with an overshoot of 15.5 ps, and gave 6.0 ps and 8.4 ppm over its last 16
cycles, so ``settling_locked`` was 1. The longer run costs about 1070 s of
CPU at ff against 370 s before.

**Open.** At ss the run locked (margin 8.5 ps) but did not settle within
13.3 ps by cycle 32, because the BBPD flips about 6.5 ps early there and a
one-code step of the modulator moves the phase by about 7 ps.

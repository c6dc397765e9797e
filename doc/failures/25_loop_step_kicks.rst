.. ---------------------------------------------------------------------------
.. 25_loop_step_kicks.rst: loop bench kicks from long steps
.. ---------------------------------------------------------------------------

Loop bench kicks from long steps
================================

**Seen.** With the twin of the transistor run removed, the loop bench at tt
(signoff sim, 2026-12-21) judged the +30 ps reference step against a
correction of 0.218 of the error a cycle and the -30 ps step against 0.145.
The run itself corrected the +30 ps step (fb early, down pulses) by about
0.14 a cycle and the -30 ps step by about 0.16, so both steps missed their
factor of two, and the model, fitted with the same kicks, missed the run by
28 % of a step. The kicks came from 1.5 ns forced up and down steps on the
transistor ring: +872 and -1311 MHz at tt, +1108 and -1408 MHz at ff. The
ring bench's settled kicks at the same gain were 892 to 993 MHz in both
directions at tt.

**Cause.** The loop's proportional pulses are 20 to 100 ps long, and a
1.5 ns forced down step does not move the ring as short down pulses do (the
settled rate of the long step also differs from the ring bench's settled
kick). Up and down pulses of 20, 40 and 100 ps on the same transistor ring
move its phase as kicks of +918 and -893 MHz at tt, +646 and -703 MHz at ss
and +1149 and -1024 MHz at ff would (slope of the moved phase against the
pulse width). The twin run had hidden the gap, because the difference of two
runs with the same codes needs no baseline and the factor of two of the
step check left room for it.

**Fix.** The pulse check drives up and down pulses of 20, 40 and 100 ps,
and the model, the expected step rates and the fitted oscillator take the
kicks from the slope of the moved phase against the width. The fitted
oscillator keeps the vctl levels of the long steps for its quadratic, and
must move the phase within 20 % of the transistor ring for every pulse in
both directions (``fitted_ok``). With the step kicks the fit moved 20 ps
down pulses at ff by 1.27 times the ring's phase; with the pulse kicks by
1.16 times. The held modulator codes of the single transistor run move the
phase by a few ps a cycle (code 5 and 6 in turn at ss), which the model
follows only in part, so each step is judged by its mean rate over four
cycles, within a factor of two of the kick's, with every error keeping the
step's sign, and the cycle rates are printed for the record. In the
14-cycle runs at tt, ss and ff every single cycle's rate lay within 0.58 to
1.57 times the kick's.

**A shorter run.** To save CPU the transistor run was cut to 12 cycles,
four a step, each judged by its mean rate over three cycles. At tt (2 ps)
and ff (1 ps) both steps passed, but at ss (2 ps, ``signoff sim`` of
2026-12-22) the -30 ps step read single-cycle rates of 0.010, 0.150 and
-0.010 against 0.108 expected, a mean of 0.053 against the 0.054 that a
factor of two allows, so ``locked`` read 0. The held codes sat 0.63 codes
off the fitted lock code and moved the raw error by about 4 ps a cycle,
which the model's baseline removes only as well as it fits the four
cycles before the first step; the shorter window began 13 ps off zero
instead of 17 ps, so the same few ps of residual weigh more. The run went
back to 14 cycles and four-cycle means. At ss and 2 ps the 14-cycle run
then passed (``signoff sim`` of 2026-12-22): the -30 ps step's mean rate was
0.080 against 0.108 expected, but its single cycles alternated between
0.14 to 0.15 and 0.00 to 0.02 as the held codes alternated, where the
1 ps run at ss had read 0.070 to 0.080 in every cycle. The residual of the
baseline is therefore larger at 2 ps at ss, and the four-cycle mean is
what keeps the check steady.

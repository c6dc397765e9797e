.. ---------------------------------------------------------------------------
.. 100_retried_transistor_run_step.rst: the retried transistor run's rate runs
.. ---------------------------------------------------------------------------

The retried transistor run against rate runs at another step
============================================================

**Seen.** With the bias core, its kick and the DAC's replica at four times,
the ring's base at 1792 fins and the centred detectors, the loop bench's
transistor run at tt stopped at 13.6 ns at 2 ps, ran again at 1 ps and
drifted -2.58 ps a reference cycle against the model (failure note on the
loop at tt with the bias core and the replica at four times). The same
design run again with the fix below (``signoff sim`` of the loop bench at
tt in a clean copy, 2026-12-24, schematic) locked: drift -0.21 ps a cycle,
both reference steps within the model's rates, model error 10.5 % against
20, spur -48.0 dBc, power 5.56 mW. signoff still judged that run's rows as
not measured, because the bench's line about the retry quoted ngspice's
own words for the stopped run, which read as a failed run.

**Cause.** The bench, not the circuit. The transistor run takes its preset
and the drift check's rates from rate runs at the run's own step, and the
retry changed the step of the transistor run alone. A ring runs faster at
a shorter step: the loop deck's rate runs at tt read 5.9909 and
6.0100 GHz at codes 6 and 7 at 2 ps, and 5.9980 GHz at code 6 and
6.0174 GHz at code 7 at 1 ps, 0.12 % more, which is 3.2 ps of phase a
reference cycle at 375 MHz; a ring run of the corrector bench at ss moved
by 0.11 % from 2 ps to 1 ps (6.0247 against 6.0314 GHz).

**Fix.** A transistor run that stops on a step too small now makes its rate
runs and its open run again at 1 ps, takes its preset and plan from them and
only then runs again at 1 ps (``benches/loop.py``); the first runs'
figures are printed with ``_at_2p`` after their names, and the stopped run's
log and CPU are kept. The line that tells of the retry says where the run
stopped in the bench's own words and names the kept log. The design itself
stays taken back: with it the ring bench at ff needs the DC start at most
settings and its cost exceeds its time-out on this machine (see the CPU
table and the design review's R48).

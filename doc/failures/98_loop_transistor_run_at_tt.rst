.. ---------------------------------------------------------------------------
.. 98_loop_transistor_run_at_tt.rst: the transistor run's step at tt
.. ---------------------------------------------------------------------------

The loop's transistor run stopped at tt
=======================================

**Seen.** With the bias core at four times its current, the DAC's replica
at four times, the ring's base at 1792 fins and the BBPD of hand-sized
devices, the loop bench's transistor run at tt stopped at 13.6 ns of its
41.3 ns: "Timestep too small", after a singular matrix at the BBPD's
``fbp`` node, at its largest step of 2 ps (CI run of commit 88b59be on a
clean clone, 2026-12-24). The bench gave no figure at tt. The same design
ran through at ss at 2 ps and at ff at 1 ps.

**Cause.** The BBPD's numerical collapse while its fb inputs switch, which
holds ff at 1 ps (failure note on the BBPD's numerical collapse), here at
one moment of the tt run. Not traced further.

**Fix.** A transistor run that stops on a step too small runs once more at
1 ps, and the bench prints the step that it used (``benches/loop.py``). A
run that stops at 1 ps, or on another error, still fails the bench. The
retry costs the stopped part of the first run and twice the CPU of the run
at 2 ps.

.. ---------------------------------------------------------------------------
.. 70_drift_model_code_step.rst: drift check's model on the rate runs' code step
.. ---------------------------------------------------------------------------

Drift check's model took the rate runs' code step
=================================================

**Seen.** The transistor run's drift before the first step against the
model was -0.17, -0.53 and -1.28 ps a cycle at tt, ss and ff
(``signoff sim signoff/ustrel.toml loop --corner tt``, ``ss`` and ``ff`` on
2026-12-22, commit cce38df, transistors) and -1.28 ps a cycle in the tt run
of commit 7e69b54, so the check was printed without gating the lock flag.
In every run the gap jumped at a cycle whose code differed from its
neighbours, and kept near zero over cycles at one code.

**Cause.** The code's timing is not the cause. The logic's new code
reaches the DAC's code lines 11 to 17 ps after the reference edge, vctl
reaches its new level about 0.1 ns after the edge (after a glitch of up to
3 mV while the code lines cross), and the PFD's pulses start about 0.12 ns
after the edge. The ring's rate follows within about three output periods,
and the fitted oscillator's control pole (the mean lag of the ring behind
vctl in the proportional up and down steps) is 61 to 88 ps at tt and ff.
At ss the down step gives a negative lag (-36 ps), so the pole there is
6 ps. A code lag of 0.1 ns costs a one-code blip only 0.25 to 0.5 ps.

The cause is the size of the ring's step between codes. The model took the
step between the two rate runs, and each of them starts from the operating
point of its own code. The transistor run starts from the operating point
of one code (its start code) and keeps the filtered lines there, so a code
change inside the run moves the ring further. In the tt run of commit
7e69b54 the ring ran at 5.9935 to 5.9943 GHz in the cycles at its start
code 9, where the rate run at code 9 gave 5.9940 GHz, but at 6.0164 to
6.0172 GHz in the cycles at code 10, where the rate run at code 10 gave
6.0110 GHz. vctl moved by 2.70 mV from code 9 to 10 in the run and by
2.23 mV between the two rate runs, and vmid moves by a further 0.22 mV a
code between the operating points but is held in the run. A one-code blip
therefore moves the phase about 10 ps where the model moved 7.5 ps, so the
ring answers it harder than the model, not softer. The next table gives the
step at each run, from the quiet part of each reference cycle (0.8 ns
after the edge to 50 ps before the next).

==================  ==========================  =======================
Run                 Step within the run (MHz)   Rate runs' step (MHz)
==================  ==========================  =======================
tt, cce38df         22.9                        19.7
ss, cce38df         14.8                        13.6
ff, cce38df         31.7                        25.2
tt, 7e69b54         22.9                        16.9
==================  ==========================  =======================

A second part of the gap comes from the PFD. The phase that the
proportional path moves in a cycle, read against the ring's quiet rate in
the same cycle, is that of an ideal PFD offset by 5.2, 8.9, 4.0 and 4.6 ps
in the four runs, while the pulse widths give an offset of only 3.0, 5.0,
1.4 and 2.9 ps. The path also moves the ring while up and dn are both high,
which the widths do not show.

**Fix.** The drift check's model meets the target at the rate run of the
start code and takes the step between codes from the transistor run's own
quiet rates (``run_code_step_mhz``). Each code takes over at the instant it
reaches the DAC's code lines in the run (``code_arrival_ps``, a new
``code_delay_s`` of the model), and the ring follows through the bench's
control pole. The PFD's offset comes from the phase that the pulses move
beyond the quiet rate (``pfd_phase_offset_ps``), with the model's own code
lag taken out. A rate error of the run leaves all three figures alone, and
moving the rate run's rate by 0.3 of a code in the rejudged tt and ff runs
moved the drift by 2.3 to 3.0 ps a cycle. The limit of 1 ps a cycle is
unchanged. The previous figure is still printed, as
``transistor_drift_rate_step_ps_per_cycle``, and gates nothing.

The next table gives the drift with both methods, rejudged on the saved
waves of the same runs by ``python3 benches/loop.py --rejudge FOLDER``
(nothing simulated again).

==================  =======================  ====================
Run                 Previous (ps a cycle)    Now (ps a cycle)
==================  =======================  ====================
tt, cce38df         -0.17                    +0.02
ss, cce38df         -0.53                    -0.42
ff, cce38df         -1.28                    +0.07
tt, 7e69b54         -1.28                    -0.22
==================  =======================  ====================

The ss and ff runs of commit 7e69b54, rejudged the same way, gave -0.45 and
+1.49 ps a cycle before and -0.09 and +0.23 now.

**Window.** The judged window holds the three cycles from the settle cycle
to the first step. The model's gap still changes by up to about 1 ps from
one cycle to the next, so a slope over three cycles carries a few tenths of
a ps a cycle of that scatter. The run's cycles after the second step
(comparisons 10 to 14, integral path held) gave -0.19, -0.29, -0.17 and
-0.21 ps a cycle in the four runs with the same model, close to the window
before the first step, so the window was not changed.

**Loop bench.** With the check gating the lock flag, the loop bench gave
-0.55, -0.65 and -0.01 ps a cycle at tt, ss and ff and locked at every
corner (``signoff sim signoff/ustrel.toml loop`` on 2026-12-23, commit
93595ff, transistors).

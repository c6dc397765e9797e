.. ---------------------------------------------------------------------------
.. cpu_time.rst: CPU budgets and measured cost of the benches
.. ---------------------------------------------------------------------------

==================
Bench CPU time
==================

1. Budgets and measured cost
============================

signoff runs up to eight bench corners at once on the eight cores and
counts a command bench as one core, so every command bench runs one ngspice
process at a time, except the loop bench, which runs two so that its
settling run and transistor run overlap. The next table gives each bench's
planned CPU budget a corner (on an idle machine) against its measured cost.
The measured CPU comes from ``signoff sim`` of each bench on 2026-12-21 on
the schematic, with one to eight other single-threaded runs sharing the
machine (load 3 to 8), so an idle machine would give somewhat less; the
BBPD skew deck's and the loop bench's figures are from 2026-12-22, as
noted. The last column is each bench corner's wall time in the CI run of
section 3, where eight bench corners and the loop bench's second process
shared the eight cores for most of the run; a one-process bench's CPU is
at most its wall time there. Where one figure is given it holds at every
corner within the range shown.

.. list-table::
   :header-rows: 1
   :widths: 14 28 7 9 24 18

   * - Bench
     - Runs a corner
     - At once
     - Plan (CPU min)
     - Measured CPU (tt / ss / ff)
     - Wall in CI (tt / ss / ff)
   * - ``loop``
     - 5 to 7 ring settings, 3 or 4 operating points with their kick runs,
       2 rate runs of 8 to 20 ns, 4 pulse decks, open run, settling run,
       transistor run
     - 2
     - 30 (20 wall)
     - about 33 min at ss alone on the machine (19 min wall, 2026-12-22);
       about 33 min at ff with the rate runs, which took 4.6 min of it
       (18.2 min wall, 2026-12-22, load from other benches); in CI about
       55 / 51 / 67 min before the rate runs; with the gain schedule's
       longer settling run 23 to 25 min of wall time a corner beside the other loop
       benches (signoff sim, commit cce38df)
     - 25.2 / 26.9 / 27.1 min in the CI run of commit ae9678f, with the PFD
       of hand-sized devices, whose runs take fewer steps; 29 to 34 min of
       CPU over its two processes in the runs of ``make wire-doubled`` at
       the same design. 31.7 / 31.4 / 39.0 min in the CI run of commit
       15034bd, with 42 / 41 / 52 min of CPU. A transistor run that
       stops at 2 ps and runs again at 1 ps also makes its two rate runs
       and open run again at 1 ps; with the bias core at four times (taken
       back) such a bench at tt took 4939 s of wall time beside eight to
       ten other runs, its transistor run at 1 ps 1307 CPU s (signoff sim
       in a clean copy, 2026-12-24)
   * - ``ring``
     - 40 to 44 ring settings
     - 1
     - 12
     - 27.5 / 27.6 / 28.3 min; in CI 25.1 / 24.3 / 25.1; in the CI run of
       commit 15034bd the bench's own count gave 13.0 / 13.0 / 14.9 min. A
       driven setting that no solver setting starts adds a held transient
       of 6 ns, about 80 s (hand runs at ff, commit 34a86f1); the present
       design needs none at tt, ss and ff. With the bias core and the
       DAC's replica at four times (taken back, design review R48) the
       bench at ff, beside eight to ten other runs, had done 22 settings
       after 40 minutes when it was stopped, most settings starting from
       the DC point (signoff sim in a clean copy, 2026-12-24); with KLU at
       a 10 uV voltage tolerance tried second it took 27.2 / 25.7 / 39.3 min
       of wall time in CI (section 3)
     - 32.9 / 31.4 / 32.9 min (commit 566542f)
   * - ``ring_mismatch``
     - 5 nominal ring transients for the current-to-rate curve, then DC
       operating points of 16 seeds at the bands that touch 4 to 6 GHz and
       the range ends
     - 1
     - 10
     - 2.8 / 2.9 / 4.6 min (signoff sim of 2026-12-22, commit cce38df,
       beside three loop benches); in CI 3.6 / 3.4 / 5.7 min (commit
       566542f) and 2.4 / 2.7 / 4.4 min (commit 15034bd). With the bias
       core and the DAC's replica at four times and the base at 1792 fins
       (signoff sim in clean copies, 2026-12-23 and 24, beside five to nine
       other runs): 10.5 min at tt (base 1856), 6.8 min at ss and 13.0 min at ff, where
       every calibration transient needs a second solver setting at about a
       minute a failed try; that design was taken back. 5.4 / 6.1 / 9.8 min
       in the CI run of commit 9341f7c
     - 2.5 / 2.8 / 4.5 min (CI run of commit 15034bd); 5.4 / 6.2 / 9.8 min
       (CI run of commit 9341f7c)
   * - ``model``
     - 10 ring settings, ISF transient, 16 ``.noise`` bias points, control
       ``.noise``, modulator and Icarus lock runs
     - 1
     - 8
     - 5.4 / 6.0 / 7.7 min; in CI 6.0 / 5.6 / 6.0; 4.1 / 4.3 / 5.6 min in
       the CI run of commit 15034bd
     - 8.1 / 7.4 / 8.4 min; 5.5 / 5.2 / 6.1 min (commit 15034bd)
   * - ``pfd``
     - DC sweep of held paths, one transient of the pulse cases
     - 1
     - 3
     - 1.2 / 1.1 / 1.2 min with the PFD of hand-sized devices at a 1 ps
       step (signoff sim of 2026-12-23, commit 4ada98d); 3.1 / 2.9 / 3.9 min
       with the kit-cell PFD
     - 1.3 / 1.3 / 1.3 min (CI run of commit ae9678f)
   * - ``bias``
     - Operating points, AC, one start-up transient
     - 1
     - 5
     - 3.4 / 3.8 / 3.9 min
     - 2.8 / 3.0 / 2.9 min
   * - ``bbpd_skew``
     - Two sweeps of 81 edges (2 ps, 1 ps at ff, and 5 ps with chgtol
       1e-16), the PFD's flip-flops as its input load
     - 1
     - 2
     - 4.3 / 4.1 / 5.8 min (by hand, 2026-12-22, load 7 to 10)
     - 1.6 / 1.6 / 2.0 min (CI run of commit 2062c4f)
   * - ``bbpd``
     - One transient of six offsets
     - 1
     - 2
     - 1.6 / 1.6 / 1.7 min
     - 2.6 / 2.1 / 2.0 min
   * - ``div16``
     - Transients at 2 to 12 GHz
     - 1
     - 2
     - 2.1 / 2.1 / 2.2 min
     - 1.1 / 0.8 / 1.1 min (CI run of commit 2062c4f)
   * - ``dcc_trim``
     - One transient of the trim codes
     - 1
     - 2
     - 1.8 / 1.7 / 1.8 min
     - 1.4 / 1.5 / 1.5 min
   * - ``duty_det``
     - One transient, both chopper states
     - 1
     - 2
     - 1.6 / 1.7 / 1.8 min
     - 1.4 / 1.4 / 1.3 min
   * - ``clkbuf``
     - One transient at 4 and 6 GHz
     - 1
     - 2
     - 0.7 / 0.8 / 0.8 min
     - 0.6 / 0.7 / 0.7 min
   * - ``refbuf``
     - One transient
     - 1
     - 2
     - 0.3 / 0.3 / 0.2 min
     - 0.3 / 0.2 / 0.3 min
   * - ``logic``
     - 28 cocotb cases and the Icarus reset test, no corners
     - 1
     - 3
     - 0.3 min
     - 0.3 min
   * - ``detector``
     - 16 mismatch seeds and the nominal circuit: BBPD threshold and sign
       at +-20 ps, PFD and proportional charge at each settled phase
     - 1
     - 25
     - 6.7 / 6.1 / 7.3 min with q4 driven by the divider's own stages,
       which the charge runs clock through nine edges (signoff sim of
       2026-12-25 beside the loop benches); a seed that needs the settled
       start adds a settle run of about 6 s and a charge run of about 10 s
       (signoff sim on seeds 24 and 113 at ss and 126 and 127 at tt,
       commit 3d51b0a, 2.5 and 2.2 min for the two seeds and the nominal)
     - 5.2 / 4.7 / 6.0 min (CI run of commit 2062c4f)
   * - ``dcc``
     - 16 seeds of trim weights and detector offsets, RTL search, chosen code
       at 4 and 6 GHz, unreachable case
     - 1
     - 35
     - 29.2 / 26.4 / 31.3 min (signoff sim of 2026-12-23, commit 4ac2487,
       the three corners at once); in the CI run of commit 9341f7c the
       bench's own count gave - (no end) / 49.4 / 53.6 min, of which 27.4 and
       30.1 min went to the 32 ring runs, 17.2 and 15.6 min to the trim
       curves and 3.6 and 6.5 min to the probes, at ss and ff. One ring run
       at ss cost 50 CPU seconds by hand on that machine alone (2214 steps of
       1.5 ps, 4632 equations)
     - 34.9 / 29.1 / 26.7 min (CI run of commit ae9678f; its own CPU count
       30.1 / 26.0 / 26.2 min); more than 59.4 / 55.3 / 54.5 min (CI run of
       commit 9341f7c, where tt met its former 60-minute time-out)
   * - ``flow`` (not built)
     - The stock OpenROAD flow on ``ustrel_ctrl``, no corners
     - 1
     - 15
     - 
     - 
   * - Four faults (not built)
     - A model row, a transistor deck row, the logic bench, the flow
     - 1
     - about 50 in all
     - 
     - 

The plan sums to about 400 CPU minutes over the three corners, 50 minutes
of the eight cores. In the CI run of commit ae9678f (section 3) the benches
built so far took at most about 385 CPU minutes, and the whole CI 49.6
minutes. The ring bench, the skew deck and the loop bench stay over their
budgets (section 2), and the corrector bench at tt took 34.9 of its 35
minutes in wall time.
The flow and the four faults, about 65 CPU minutes planned, are still to
be added, so the 60 minutes of CI leave little room until the ring bench
and the loop bench come down further.

The CI run of commit 9341f7c ran every deck of the same circuits about
1.7 to 2 times slower than the runs of 2026-12-23: the ring bench took 31 /
30 / 35 CPU minutes against 13.0 / 13.0 / 14.9 in the run of commit
15034bd, the detector bench 7.4 / 6.8 / 8.2 against 3.3 to 3.8, and a
single ring run of the corrector bench, timed by hand on the idle machine
the next day, cost the same 50 CPU seconds as in that run. On that machine
the corrector bench needs 50 to 54 CPU minutes a corner, over its 35-minute
budget, and the ring mismatch bench at ff 9.8 of its former 10 minutes, so
their time-outs were raised to 90 and 20 minutes from those measurements
(the architecture's rule that a bench's time-out follows its timed deck);
their budgets and every row stay as they were. The corrector bench's runs
are already one a seed and target (see its settings), so its cost falls
only with a cheaper ring run.

The second mismatch draw (seeds 101 to 132, ``doc/mismatch_draw.rst``) is
not part of CI. Its runs took the CPU below, each one ngspice process, with
two to three of them sharing the machine with other work.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench, 32 seeds
     - CPU (tt / ss / ff, min)
     - Against 16 seeds in CI
   * - ``dcc``
     - 52.3 / 49.4 / 55.5
     - about twice
   * - ``detector``
     - 6.9 (stopped at seed 126) / 3.5 (stopped at seed 113) / 8.2
     - about twice at ff
   * - ``model``
     - 7.7 / 7.7 / 7.3 (at ff the run of commit 74d1c68)
     - about the same, since only the DAC sweep draws
   * - ``ring_mismatch``
     - 6.6 / 5.2 / 7.7
     - about twice

The block decks after the detector paths were redrawn, since taken back,
took 0.1 (reference buffer), 0.5 to 0.6 (BBPD), 0.8 (divider) and 1.3 to
1.4 (PFD) CPU minutes a corner (signoff sim of 2026-12-23, commit bedeb52),
and the loop bench 21 to 29 CPU minutes a corner over its two processes.

2. Benches over budget
======================

The ring bench reads every band that touches 4 to 6 GHz from its own
operating point at a 1.5 ps largest step, about 39 CPU seconds a setting,
and needs 40 to 44 settings (see the failure note on the ring bench's CPU).
The BBPD skew deck runs 81 edges twice. With the whole PFD as a load and a
600 ps period it took 17 to 19 CPU minutes a corner; loading the inputs
with the PFD's two flip-flops alone at a 300 ps period brought it to 4 to
6 (see the failure note on the BBPD's numerical collapse), still two to
three times its budget. With the kit-cell PFD the PFD deck exceeded its
budget by up to 30 % at ff. The divider deck exceeds its budget by up to
10 %, measured on a loaded machine.

The loop bench's settling and transistor runs are its largest parts. With
ngspice's default charge tolerance the transistor run's step is pinned at
its largest value everywhere, so its cost falls with that step, and the
BBPD needs 1 ps at ff (2 ps at tt and ss) to hold; a tolerance that lets
the error set the step costs it four times as much (see the failure note on
the BBPD's numerical collapse). At 2 ps at ss the transistor run cost
671 CPU seconds alone on the machine, against 1289 at 1 ps in an earlier
run beside other work. The settling run at 5 ps with the tighter tolerance
took 835 s at ss alone. A transistor run of 12 cycles in place of 14 would
have saved about a seventh of its cost but failed its step check at ss
(see the failure note on the loop's step kicks). The next table splits the
loop bench's cost by run, from the CI run of section 3 and from one
``signoff sim`` at ss alone on the machine on 2026-12-22. The ff bench
ends last in CI: its transistor run at 1 ps starts after the sweep, the
open run and the two fitted pulse decks, about 490 s into the bench.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Loop bench run (CPU s)
     - tt, CI
     - ss, CI
     - ff, CI
     - ss, alone
   * - Ring sweep: probe and two bands, two at once (wall)
     - 223 (7 settings)
     - 130 (5 settings)
     - 184 (5 settings)
     - 130 (5 settings)
   * - Operating points and their kick runs (wall)
     - 14
     - 13
     - 9
     - 9
   * - Pulse check: two transistor ring decks, two fitted decks
     - 288
     - 304
     - 300
     - 210
   * - Open run (2 ps; at ff 1 ps)
     - 110
     - 118
     - 218
     - 90
   * - Settling run, 48 cycles, 5 ps, chgtol 1e-16
     - 1384
     - 1321
     - 1485
     - 835
   * - Transistor run, 14 cycles (2 ps; at ff 1 ps)
     - 1166
     - 1086
     - 1776
     - 671
   * - Whole bench, wall
     - 1863
     - 1708
     - 2293
     - 1149

The sweep's CPU is up to twice its wall time, as it runs two settings at
once.

3. CI run
=========

``.ci/run`` ran on 2026-12-25 on a clean clone of commit 2062c4f, with the
equal reference and fb paths and the divider's delay pair, with an empty
HOME on this eight-core machine with nothing else running. It passed 694
tests and exited 0 after 2757 s, 46.0 minutes, of which ``signoff run``
took 2733 s, and ended in SIGNOFF OPEN with 42 of 45 spec items passed and
the flow's three rows open. Its wall times a bench corner (tt / ss / ff,
minutes, from each folder's first and last file): loop 16.6 / 17.4 /
17.8, dcc 28.8 / 25.9 / 29.3, ring 17.4 / 16.2 / 20.4, model 5.2 / 4.0 /
5.2, ring mismatch 3.2 / 3.3 / 4.6, detector 5.2 / 4.7 / 6.0 (305, 279
and 354 CPU seconds by the bench's own count), block decks 0.1 to 2.0
each.

``.ci/run`` ran on 2026-12-24 on a clean clone of commit b2ebf36, whose
circuits are those of commit e1dab5f, with an empty HOME on this
eight-core machine with nothing else running. It passed 687 tests and
exited 0 after 3150 s, 52.5 minutes, of which ``signoff run`` took
3109 s, over the 50-minute aim, and ended in SIGNOFF OPEN with 42 of 45
spec items passed, the flow's three rows open and every figure as in the
run of commit e1dab5f below, except the ring's worst creep at ff, 0.518
against 0.519 MHz/ns, where a setting took KLU at a 10 uV voltage
tolerance. Every deck ran 10 to 25 % slower than in that run, the benches
that did not change too (detector bench 4.2 / 3.7 / 4.2 against 3.4 / 2.8
/ 3.4 minutes), so the difference is the machine's. Its wall times a
bench corner (tt / ss / ff, minutes): loop 23.5 / 26.0 / 25.4, dcc 33.7 /
29.2 / 31.6, ring 20.2 / 20.8 / 22.6, model 6.6 / 4.8 / 6.6, ring
mismatch 3.4 / 3.5 / 5.2, block decks 0.1 to 2.3 each.

``.ci/run`` ran on 2026-12-24 on a clean clone of commit e1dab5f with an
empty HOME on this eight-core machine, with nothing else running but one
test run of about a minute. It passed 682 tests and exited 0 after 2696 s,
44.9 minutes, of which ``signoff run`` took 2655 s, and ended in SIGNOFF
OPEN with 42 of 45 spec items passed and the flow's three rows open. Every
deck ran at about the speed of the runs of 2026-12-23 again. The wall time
of each bench corner, from its folder's first and last file, is in the next
table beside that of a CI run of the bias core at four times (commit
0f93696, not on main, section 1's ring row), which ended in SIGNOFF FAIL
after 3750 s, 62.5 minutes, with its hand runs of ngspice beside it for
about 20 of its minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench, wall (min, tt / ss / ff)
     - Commit e1dab5f
     - Commit 0f93696 (bias core at four times)
   * - ``loop``
     - 20.7 / 22.5 / 22.1
     - 33.6 / 31.4 / 25.2
   * - ``dcc``
     - 29.6 / 24.6 / 25.4
     - 40.8 / 33.3 / 36.4
   * - ``ring``
     - 18.8 / 18.8 / 20.7
     - 27.2 / 25.7 / 39.3
   * - ``model``
     - 6.4 / 4.1 / 5.4
     - 11.3 / 7.4 / 3.1 (stopped on its first ring setting)
   * - ``ring_mismatch``
     - 2.3 / 2.7 / 4.2
     - 5.1 / 5.1 / 7.1
   * - ``detector``
     - 3.4 / 2.8 / 3.4
     - 2.9 / 2.4 / 2.9
   * - block decks, each
     - 0.1 to 1.9
     - 0.1 to 2.1

``.ci/run`` ran on 2026-12-24 on a clean clone of commit 9341f7c with an
empty HOME on this eight-core machine with nothing else running. It passed
669 tests and ended in SIGNOFF FAIL with exit 1 after 5574 s, 92.9 minutes,
with 37 of 45 spec items passed: the corrector bench at tt did not finish
within its 60-minute time-out (its measured cost in earlier CI runs was 49
to 56 minutes a corner, and a full test run shared the machine for 11
minutes), so its five rows gave no value.

``.ci/run`` ran on 2026-12-23 on a clean clone of commit 74d1c68 with an
empty HOME. It passed 640 tests and exited 0 after 3057 s, 51.0 minutes,
of which ``signoff run`` took 3022 s, and ended in SIGNOFF OPEN with 42 of
45 spec items passed and every figure as in the run of commit ae9678f,
whose circuits it shares. Three detector runs of the second mismatch draw
and one model run shared the machine during parts of its first 30
minutes, so it is
not a measure of the idle machine, and it ran over the 50-minute aim.

``.ci/run`` ran on 2026-12-23 on a clean clone of commit ae9678f with an
empty HOME on this eight-core machine with nothing else running. It passed
574 tests and exited 0 after 2973 s, 49.6 minutes, of which ``signoff run``
took 2936 s, and ended in SIGNOFF OPEN with 42 of 45 spec items passed and
the flow's three rows open. It is the first run with the corrector bench
through at every corner. The loop bench took 25 to 27 minutes a corner,
and the corrector bench at ff, started after the long benches, ended last.
The wall times in the table are from each bench folder's first and last
file. Their sum, with the loop bench's two processes counted twice, is
about 385 minutes, an upper bound on the CPU.

``.ci/run`` ran on 2026-12-23 on a clean clone of commit 15034bd with an
empty HOME on this eight-core machine with nothing else running. It passed
(exit 0) in 2364 s, 39.4 minutes, of which ``signoff run`` took 2341 s, and
ended in SIGNOFF OPEN with 36 of 45 spec items passed. The loop bench at ff
set the wall time with 2340 s. A second run on a clean clone of commit
acd70c5 the same day gave the same figures but took 2958 s, 49.3 minutes
(signoff run 2931 s, the loop bench at ff 2930 s), with every deck about a
quarter slower, so the loop bench's wall time sits close to the 50-minute
aim. The earlier run below is kept for the comparison of the block decks.

``.ci/run`` ran on 2026-12-22 on a clean clone of commit 1340341 with an
empty HOME, on this eight-core machine with nothing else running. It
passed (exit 0) in 2309 s, 38.5 minutes, of which ``signoff run`` took
2296 s; it ended in SIGNOFF OPEN with 28 of 37 spec items passed and every
failing item on the pending list. signoff started the three loop benches,
the three ring benches and two model benches first, and ran the block decks
in the slots that the model benches left. The loop bench at ff, the last to
end, set the wall time: 2293 s from the start of the sign-off, against
1973 s for the slowest ring bench and 2116 s for the last block deck.


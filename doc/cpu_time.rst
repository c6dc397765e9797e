.. ---------------------------------------------------------------------------
.. cpu_time.rst: recorded CPU time of the benches
.. ---------------------------------------------------------------------------

==================
Bench CPU time
==================

1. Runs
=======

Every figure below is the time of single-threaded ngspice runs on this
machine (eight cores), measured while other runs shared it, so a figure
taken on an idle machine will be lower. The loop figures come from the loop
bench's own run records at tt on the schematic; the PFD and proportional path
in those runs were the earlier exclusive-pulse version. The next table lists
the recorded times.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Run
     - Recorded time
   * - Ring bench, one setting
     - About 7 s for its operating point and 15 to 17 s of CPU per simulated
       ns; 35 s for a setting of 1.7 ns.
   * - Ring bench, whole
     - 4 coarse and about 34 fine settings, three runs side by side: 11 min
       at tt, 12 min at ss and 12 min at ff.
   * - Loop bench, ring sweep for the preset
     - About 4 min (216 s at tt on 2026-12-21).
   * - Loop bench, operating points and open run
     - About 30 s for the operating points, 72 to 85 s for the open run.
   * - Loop bench, pulse check
     - About 60 s for each transistor ring deck, 12 to 14 s for each fitted
       oscillator deck.
   * - Loop bench, transistor run and twin
     - 57.6 ns each, 1151 s and 1180 s at tt on 2026-12-21 (1235 s and
       1574 s in the earlier CI run), about 20 to 27 s of CPU per simulated
       ns at 3.8 Newton iterations a time point.
   * - Loop bench, settling run
     - 173 ns at 2 ps in 2124 s at tt on 2026-12-21, 12.3 s per simulated ns
       at 3.1 iterations a time point. Larger steps were tried: with a
       largest step of 5, 10 or 20 ps, gear or trapezoidal, the run stopped
       with "timestep too small" at the first or second reference edge, and
       the steps it did take needed 12 to 24 iterations each.
   * - Loop bench, whole
     - 2480 s at tt on 2026-12-21, with the ring, model and trim benches
       and two helpers' runs sharing the machine.
   * - Model bench
     - 411 to 508 s a corner with two runs at once on a loaded machine.
   * - Logic bench
     - 18 s for 28 cases with two Icarus runs at once.
   * - Bias deck
     - 525 to 552 s a corner, three corners side by side, and 10 min at ff
       beside the ring bench through ``signoff sim``. Its start-up run
       needs a largest step of 10 ps: with 50 ps it stopped at ff in the
       first 0.1 ns.
   * - PFD deck
     - 16 to 17 min a corner.
   * - Trim deck
     - About 3.5 min a corner.
   * - Buffer and duty detector decks
     - About 3.5 min each at tt; the buffer deck took 1.2 min at tt with the
       segmented trim.
   * - Reference buffer, BBPD and divider decks
     - 1 to 2 min each.

2. Bench limits
===============

In the CI run of 2026-12-21, with every bench running at once, the ring
bench took 26 minutes and the PFD deck ran out of its 30 minutes at two
corners, so the ring bench has 45 minutes and the PFD deck 60. The loop
bench took 72 of its 75 minutes at tt in that run and ran out of time at
ss, inside its 64-cycle settling run. Its settling run alone takes 35
minutes at tt on a shared machine, and nothing can run beside it that it
waits for, so the loop bench now has 100 minutes. The CI aim of 30 minutes
is therefore missed by the loop bench alone, and CI stays inside its
120-minute limit only because the loop bench bounds it. The bias deck has
60 minutes and the model bench 30.

In the CI run of the next design, stopped after 74 minutes (see the
README), the loop bench at tt took 4112 s in all: 644 s for its ring sweep,
2346 and 2397 s for the transistor run and its twin, and 3124 s for the
settling run, so the settling run bounds it. The PFD deck took about 28
minutes a corner, the ring bench about 30 minutes at tt and ss, and the
model bench ran out of its 15 minutes at tt. The CI wall time of this
submission is given in the README.

3. Runs of the control-path change
==================================

The runs below were made through ``signoff sim`` on 2026-12-21 after the
ring's control path was scaled up, with eight to fourteen single-threaded
ngspice runs sharing the eight cores, so each is slower than on an idle
machine. The control path's larger devices add no devices, so the cost per
time point is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Run
     - Recorded time
   * - Loop bench at tt
     - 3019 s in all: 242 s for the ring sweep, 183 s for the open run,
       1740 and 1734 s for the transistor run and its twin, 2573 s for the
       settling run at 2 ps.
   * - Loop bench at ss
     - 4868 s in all (81 of its 100 minutes): 249 s for the ring sweep,
       1630 and 1640 s for the transistor runs, 4412 s for the settling run.
   * - Loop bench at ff
     - Stopped after about 55 minutes: the transistor runs collapsed at
       2 ps and passed at 1.9 ps (1276 s of CPU each), and the settling run
       collapsed at 2 ps and again at 1.9 ps at 77.9 ns.
   * - Model bench
     - 431 s at tt, 496 s at ss and 1399 s at ff, where the noise fixture
       needed its third solver setting; a first run at ff ran out of the
       former 30 minutes, so the limit is 60.
   * - Ring bench
     - About 25 minutes a corner at the former 2 ps step beside three loop
       benches; about 10 minutes at ff at the 1.5 ps step with fewer runs
       beside it. Its limit is 60 minutes for the finer step.

4. CI run of the control-path change
====================================

``.ci/run`` on a clean clone of commit 788b33c on 2026-12-21 took 6017 s
and ended in SIGNOFF OPEN. signoff started the loop, ring and model benches
first, so the load stood at 20 to 21 for the first 35 minutes and fell to
9 to 14 after that. Recorded in that run: the loop bench at tt 4122 s in
all (452 s for the ring sweep, 2475 s for the twin, 3427 s for the settling
run), at ss out of its 100 minutes with the settling run at about 149 of
175 ns, at ff stopped in its settling run (2 ps, then 1.9 ps at 72.7 ns);
the model bench 1122, 994 and 1195 s at tt, ss and ff; the ring bench about
30 minutes a corner at its 1.5 ps step.

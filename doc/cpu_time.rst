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
     - About 4 min.
   * - Loop bench, operating points and open run
     - About 30 s for the operating points, 72 to 85 s for the open run.
   * - Loop bench, pulse check
     - About 60 s for each transistor ring deck, 12 to 14 s for each fitted
       oscillator deck.
   * - Loop bench, transistor run and twin
     - 57.6 ns each, 1235 s and 1574 s, about 21 to 27 s of CPU per simulated
       ns at 3.84 Newton iterations a time point.
   * - Loop bench, settling run
     - 120 ns at 2 ps in 1765 s, 14.7 s per simulated ns at 2.97 iterations a
       time point. At 4 ps it stalled at 11.3 ns on a reference edge.
   * - PFD deck
     - 16 to 17 min a corner.
   * - Trim, buffer and duty detector decks
     - About 3.5 min each at tt.
   * - Reference buffer, BBPD and divider decks
     - 1 to 2 min each.

2. Bench limits
===============

In the CI run, with every bench running at once, the ring bench took 26
minutes and the PFD deck ran out of its 30 minutes at two corners, so the
ring bench now has 45 minutes and the PFD deck 60. The loop bench's one complete attempt at tt ran to
its former 45-minute limit inside its 100-cycle settling run, so the settling
run was cut to 64 cycles (at the kick measured at tt, a tenth of the error
a cycle, the proportional path alone takes a 100 ps error under 4 ps in 32
cycles, and the last 32 are judged) and the limit raised to
75 minutes. At the recorded rates the bench then needs about 45 minutes a
corner with three runs side by side, which is over the 35 minutes aimed at.
The CI wall time of this submission is given in the README.

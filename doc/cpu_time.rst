.. ---------------------------------------------------------------------------
.. cpu_time.rst: recorded CPU time of the benches
.. ---------------------------------------------------------------------------

==================
Bench CPU time
==================

1. Slices and whole runs
========================

Every figure below is the wall time of one single-threaded ngspice run on
this machine, measured while other runs shared its eight cores. The slice
times are transient time only, from the ngspice statistics or the run logs.
The next table lists the recorded times.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Deck
     - 2 ns slice at tt
     - Whole run
   * - Loop, every block on transistors
     - about 36 s
     - 3.5 ns in 63 s of transient time, 52 s of it device evaluation; the
       ten-cycle in-lock run took 13.7 min at tt
   * - Loop, fitted ring and divider
     - about 6 s at 4 ps steps
     - stalls at the first reference edge at tt and ff (see the failure notes)
   * - Ring tuning (128 settings, one transient)
     - about 13 s
     - 10.5 min at tt with the trim as a placeholder, 19.8 min at ss and
       19.9 min at ff with every block built
   * - Ring band sweep of the loop bench (32 settings)
     - about 13 s
     - 4.8 min at tt
   * - Divider deck (2 to 12 GHz)
     - not sliced
     - 109 s at tt, 125 s at ss, 109 s at ff
   * - Reference buffer deck
     - not sliced
     - 13 s at tt

2. Bench limits
===============

The ``minutes`` of each bench in the sign-off configuration follow these
records. The ring bench has 30 minutes against its 20-minute runs at ss and
ff. The loop bench has 45 minutes: its sweep, open-loop run and in-lock run
take about 23 minutes at tt, and the settling run would add about
15 minutes at 4 ps steps. A transistor loop of 100 cycles would take over
an hour a corner, so the two-run route is used (see the design review).

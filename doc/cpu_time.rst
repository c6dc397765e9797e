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
The measured figures come from ``signoff sim`` of each bench on 2026-12-21
on the schematic, with one to eight other single-threaded runs sharing the
machine (load 3 to 8), so an idle machine would give somewhat less. Where
one figure is given it holds at every corner within the range shown.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 10 22 14

   * - Bench
     - Runs a corner
     - At once
     - Plan (CPU min)
     - Measured CPU (tt / ss / ff)
     - Wall
   * - ``loop``
     - 5 to 7 ring settings, 2 operating points with 6 kick runs, 4 pulse
       decks, open run, settling run, transistor run
     - 2
     - 30 (20 wall)
     - about 55 / 45 / 54 min
     - 27 to 31 min
   * - ``ring``
     - 40 to 44 ring settings
     - 1
     - 12
     - 27.5 / 27.6 / 28.3 min
     - same
   * - ``model``
     - 10 ring settings, ISF transient, 16 ``.noise`` bias points, control
       ``.noise``, modulator and Icarus lock runs
     - 1
     - 8
     - 5.4 / 6.0 / 7.7 min
     - same
   * - ``pfd``
     - DC sweep of held paths, one transient of the pulse cases
     - 1
     - 3
     - 3.1 / 2.9 / 3.9 min
     - same
   * - ``bias``
     - Operating points, AC, one start-up transient
     - 1
     - 5
     - 3.4 / 3.8 / 3.9 min
     - same
   * - ``bbpd_skew``
     - Two sweeps of 81 edges (2 ps, 1 ps at ff, and 5 ps with chgtol
       1e-16), the PFD's flip-flops as its input load
     - 1
     - 2
     - 4.3 / 4.1 / 5.8 min
     - same
   * - ``bbpd``
     - One transient of six offsets
     - 1
     - 2
     - 1.6 / 1.6 / 1.7 min
     - same
   * - ``div16``
     - Transients at 2 to 12 GHz
     - 1
     - 2
     - 2.1 / 2.1 / 2.2 min
     - same
   * - ``dcc_trim``
     - One transient of the trim codes
     - 1
     - 2
     - 1.8 / 1.7 / 1.8 min
     - same
   * - ``duty_det``
     - One transient, both chopper states
     - 1
     - 2
     - 1.6 / 1.7 / 1.8 min
     - same
   * - ``clkbuf``
     - One transient at 4 and 6 GHz
     - 1
     - 2
     - 0.7 / 0.8 / 0.8 min
     - same
   * - ``refbuf``
     - One transient
     - 1
     - 2
     - 0.3 / 0.3 / 0.2 min
     - same
   * - ``logic``
     - 28 cocotb cases and the Icarus reset test, no corners
     - 1
     - 3
     - 0.3 min
     - same
   * - ``detector`` (not built)
     - 16 mismatch seeds of the detector and proportional decks
     - 1
     - 25
     - 
     - 
   * - ``dcc`` (not built)
     - 16 seeds of trim weights and detector offsets, RTL search, chosen code
       at 4 and 6 GHz, unreachable case
     - 1
     - 35
     - 
     - 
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
of the eight cores. The benches built so far measure about 357 CPU minutes
over the three corners, against 225 planned for them, so the detector and
corrector benches, the flow and the faults cannot be added without
exceeding the 60-minute aim until the ring bench, the skew deck and the
loop bench come down.

2. Benches over budget
======================

The ring bench reads every band that touches 4 to 6 GHz from its own
operating point at a 1.5 ps largest step, about 39 CPU seconds a setting,
and needs 40 to 44 settings (see the failure note on the ring bench's CPU).
The BBPD skew deck runs 81 edges twice. With the whole PFD as a load and a
600 ps period it took 17 to 19 CPU minutes a corner; loading the inputs
with the PFD's two flip-flops alone at a 300 ps period brought it to 4 to
6, of which the sweep at the transistor deck's step takes about two
thirds (see the failure note on the BBPD's numerical collapse). The PFD deck is within 30 % of its budget at ff and
the divider deck within 10 %, both on a loaded machine.

The loop bench's transistor run is its largest part. With ngspice's default
charge tolerance its step is pinned at its largest value everywhere, so its
cost is inversely proportional to that step, and the BBPD needs 1 ps at ff
(2 ps at tt and ss) to hold; a tolerance that lets the error set the step
costs it four times as much (see the failure note on the BBPD's numerical
collapse). The settling run at 5 ps with that tolerance takes about
1130 CPU seconds a corner. The next table splits the loop bench's cost by
run, from the ``signoff sim`` runs named in section 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Loop bench run (CPU s)
     - tt
     - ss
     - ff
   * - Ring sweep: probe and two bands, two at once (wall)
     - 212 (7 settings)
     - 81 (5 settings)
     - 90 (5 settings)
   * - Operating points and their kick runs (wall)
     - 15
     - 9
     - 7
   * - Pulse check: two transistor ring decks, two fitted decks
     - 253
     - 188
     - 244
   * - Open run (1 ps; at tt 2 ps)
     - 99
     - 135
     - 170
   * - Settling run, 48 cycles, 5 ps, chgtol 1e-16
     - 1129
     - 939
     - 1141
   * - Transistor run, 14 cycles (1 ps; at tt 2 ps)
     - 886
     - 1289
     - 1494
   * - Whole bench, wall
     - 1592
     - 1581
     - 1849

The ss and ff figures are those of the committed bench. The tt run was made
before the transistor deck's step fell from 2 to 1 ps, which cost the
transistor run 1.5 to 1.6 times as much at ss and ff. The sweep's CPU is
about twice its wall time.

3. CI run
=========

CIRUN

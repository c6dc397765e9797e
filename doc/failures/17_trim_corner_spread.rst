.. ---------------------------------------------------------------------------
.. 17_trim_corner_spread.rst: duty trim missing its step at ss and range at ff
.. ---------------------------------------------------------------------------

Duty trim missing its step at ss and its range at ff
====================================================

**Seen.** The first trim (two binary switched-capacitor banks, 1.2 fF unit,
code 32 neutral) gave the figures below in the trim deck at 6 GHz. The step
at code 32 missed 0.667 ps at ss and the range from code 0 to 63 missed 16 %
at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step_ps
     - trim_range_pct
   * - tt
     - 0.58
     - 18.6
   * - ss
     - 0.88
     - 27.8
   * - ff
     - 0.31
     - 10.5

**Cause.** The delay that one capacitor unit adds follows the current of the
stage that charges it, and the metal capacitors follow ``cfac`` on top, so
a unit adds about 2.8 times more delay at ss than at ff. With a linear code law
the range at ff needs at least 40 steps of the ss step in 63 codes, which
holds only for a spread of 1.57 or less. No sizing of a linear trim meets
both rows.

**Fix.** The code law was made segmented and stays monotonic, so the logic's
binary search and its 6-bit code are unchanged. The bank load D(code) rises
by one unit a code from code 16 to 47 and by five units a code on the outer
sixteen codes at each end, so the range is 191 units for a step of one unit
at code 32. Each bank holds the fine bits, a copy of them at four times the
weight that is switched in on the outer segments, and three segment
capacitors. Every capacitor has a single switch with one fin for each unit
of weight, and every switch gate is driven by a kit gate inside the trim. An
inverter drives a fine bit or the capacitor of code 32, a NOR gate of the
inner-segment decode and the code bit drives an outer copy, and a NAND or
NOR gate of the two top bits drives the capacitors of codes 16 and 48. Each
capacitor is sized so that closing its switch adds exactly its weight of
0.44 fF units, counting the open plate's load through the capacitor in
series with 0.15 fF of wire and 0.011 fF for each fin of its own switch.

Two faults were found on the way. A series pair with the code bit on the
plate side changed the open load of every outer bit at code 32, which made
the step from code 31 to 32 negative, so the segment switch was moved to the
plate side. The floating-plate allowance of 0.4 fF carried over from the
first trim was too large for these plates, which load about 0.15 fF when
open, as the step errors showed. It also changed the step from code 31 to
32 in the same direction.

**Attempts.** Four attempts were run, as listed below. Figures marked deck
copy come from the same deck and netlists run outside the sign-off tool, and
the others from ``signoff sim``. The fourth attempt was read in a changed
deck (see Trim deck below), so its figures compare with the others only
roughly.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - trim_step_ps
     - trim_range_pct
     - trim_monotonic
   * - 1 (0.7 fF unit, 0.4 fF allowance, four units outside)
     - ss
     - 0.439
     - 65.4
     - 0
   * - 1
     - ff (deck copy)
     - 0.140
     - 21.2
     - 0
   * - 2 (0.6 fF unit, 0.12 fF allowance, four units outside)
     - ff
     - 0.222
     - 18.3
     - 1
   * - 2
     - ss (deck copy)
     - 0.716
     - 60.2
     - 1
   * - 3 (0.49 fF unit, 0.16 fF allowance, six units outside, series pairs)
     - ss
     - 0.584
     - 65.0
     - 1
   * - 3
     - ff
     - 0.175
     - 20.8
     - 1
   * - 4 (0.44 fF unit, allowance from each switch, five units outside,
       single switches)
     - ss
     - 0.546
     - 58.7
     - 1
   * - 4
     - ff
     - 0.173
     - 18.1
     - 1

In the third attempt the steps from code 15 to 16 and from 47 to 48 came out
at 1.5 to 1.6 % of a period at ff, 2.4 to 2.6 % at tt and 4.5 to 4.8 % (up
to 8 ps) at ss, against about 0.5 %, 0.9 % and 1.1 to 2.2 % for the other
outer steps, and at ss the duty cycle crossed 50 % on one of them. The cause
was the series pair of each outer bit. With the segment switch closed and
the bit switch open, the open plate saw the middle node and the channel of
the closed switch, about 0.065 fF a fin against 0.011 fF a fin for an open
single switch, so about 4 fF of open load came and went at the segment ends.

The fourth attempt gave each outer bit its own gate and one switch. A first
run of it at ss, with kit AND gates, the 0.49 fF unit and five units a code
outside, brought the step from code 15 to 16 down to 1.7 %, but the other
steps of the lower outer segment rose to 1.7 to 2.0 %, probably because a
single switch of one fin a unit loses less of its capacitor to its
resistance than the pair did. The unit
was then cut to 0.44 fF. NOR gates of four transistors took the place of the
AND gates of eight, because the static decode holds over half of the
transistors of a chain and sets the deck's run time. The fine bits of bank a
and the code-32 capacitor, whose switches had hung on the code ports, got
inverters of their own.

**Trim deck.** The trim deck was changed with the fourth attempt in the ways
listed below.

* It runs 27 codes: both ends of every segment, the first and last step,
  every carry into bit 2 or 3 on the outer segments and the carries into
  bit 3 on the inner ones. It prints ``trim_worst_step_pct``, the largest
  step between neighbouring codes among them, in percent of the period.
* The duty detectors are left off. Their 20 kOhm input averages over tens of
  ns, and read 2 ns in, the charging current took about 1 % off the duty
  cycle at ss.
* The code levels come from ideal sources. One pair of kit buffers shared by
  every chain coupled the chains, so that with 27 chains the duty cycle at
  ss moved by up to 0.3 % against a chain on its own. With ideal levels a
  deck of 17 chains gave the deck's figures to within 0.001 %.
* The duty cycle is read over the first whole cycle after 0.7 ns, by which
  the chains have settled to within 0.03 %, and the run stops at 1.05 ns.

A deck of 64 chains was not used, because the run time per chain grows with
the number of chains (about 9 s of CPU per chain and simulated ns for 13 to
17 chains, 14 to 16 s for 27 and 15 to 17 s for 41).

**Results.** The fourth attempt was run at every corner with ``signoff sim``,
at ss and ff beside one other ngspice run on a loaded machine and at tt on
its own. Its figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step_ps
     - trim_range_pct
     - trim_monotonic
     - trim_worst_step_pct
     - Duty at code 32 (%)
     - Run time (min)
   * - tt
     - 0.307
     - 33.3
     - 1
     - 0.95 (codes 55 to 56)
     - 49.9
     - 7.8
   * - ss
     - 0.546
     - 58.7
     - 1
     - 1.77 (codes 3 to 4)
     - 52.5
     - 6.7
   * - ff
     - 0.173
     - 18.1
     - 1
     - 0.52 (codes 55 to 56)
     - 49.6
     - 7.0

Every code from 0 to 16 and from 47 to 63 was also run at ss in two decks of
the same kind. The largest step there was the one the deck reports (1.77 %
from code 3 to 4), and the smallest 1.34 %. The duty cycle at ss now crosses
50 % between codes 23 and 24, inside the fine segment, probably because the
lighter bank load at code 32 (42 fF against 55 fF) leaves less raw error.

The steps that trade several plates for few come out larger than the
others. The step from code 31 to 32 is 0.39 % against 0.26 % from 32 to 33
at ss and 0.21 % against 0.16 % at tt, and at ss the steps at the segment
ends and carries are 5 to 10 % above their neighbours. The pattern fits an
open plate that loads about 0.05 fF (ss) and 0.03 fF (tt) more than its
allowance. The cause was not found. The switch gates, which the open plates
kick on every edge through small kit drivers, are one candidate. It was
left, because every row is met and a correction sized for ss would make the
same steps small at ff.

**Open.** The worst step at ss (1.77 %) is 0.23 % under the 2 % that a
landing within 1.5 % of 50 % allows. The deck runs 27 of the 64 codes, and
the other codes were run at ss only. It takes 7 to 8 minutes a corner, about
half as long again as the deck of the third attempt. The duty-cycle bench
with seeded offsets and the loop, which both hold the trim, were not rerun
with the fourth attempt, and neither was the run with doubled wire loads.

**Withdrawn.** In the CI run of 2026-12-21 the ring bench at ff found no
operating point for its first setting with any of its three solver settings
(trouble at the kit inverter that drives the static high line), because the
ring's fixture loads the ring with the trim and its new kit gates. The same
setting solved with the first trim in place, with KLU and with the default
solver. The first trim, with its missed step at ss and range at ff, is
therefore the committed one again, the third and fourth attempts stay in
the history, and the rows are back on the pending list. A segmented trim
must also solve in the ring bench's fixture at ff before it returns.

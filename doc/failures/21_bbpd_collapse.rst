.. ---------------------------------------------------------------------------
.. 21_bbpd_collapse.rst: the BBPD's numerical collapse
.. ---------------------------------------------------------------------------

The BBPD's numerical collapse
=============================

**Seen.** The closed-loop decks stopped with "timestep too small" at ff, at a
2 ps largest step (30.04 ns) and at 1.9 ps (72.71 ns), 16.2 to 16.6 ps after
a reference edge on which fb led by 5 to 7 ps. The instant did not move with
the iteration limit, gmin, the linear solver or the integration method. The
BBPD skew deck reproduces it with the loop's options (``klu method=gear``).
At ff and a 2 ps step it stopped at 23.76 ns, on its 40th edge with fb
6.6 ps early, 16.4 ps after the ref_clk crossing, after 197 CPU seconds. At
a 5 ps step it stopped on its second edge at tt.

**Cause.** ngspice bounds the charge error of a step by about
trtol x reltol x max(q, chgtol). Its default chgtol of 1e-14 C is a hundred
times the charge on a StrongARM node (0.15 fF of wire at 0.7 V holds
0.1 fC) and larger than the charge on any node of the design, so the
truncation error never limits the step. The following runs show it.

- In a stopping run at ff every step within 60 ps of each of the 28
  reference edges was exactly 2.00 ps. The same deck with chgtol = 1e-17
  took steps of 0.20 to 0.27 ps at the shortest through each decision and
  passed the edge.
- The StrongARM's nodes move faster than the step. In the resolved run
  the tail fell from 0.62 to 0.25 V in 2.2 ps and x1 from 0.79 to 0.29 V in
  1.7 ps. The 2 ps run crossed each of these swings in one or two steps.
- The last accepted point before the stop agreed with the resolved run
  within 50 mV on every StrongARM node and input. The next step then failed
  at every length down to 2.5e-24 s and used 42,700 Newton iterations. At
  the stop the circuit matrix held NaN in 1191 of its 4552 rows, and every
  transistor's current read NaN. A Newton iteration across the decision
  went non-finite. ngspice evaluates its OSDI devices at the previous
  iterate, and a rejected step does not restore the last accepted
  solution, so every shorter retry started from NaN. That is why no Newton
  setting moved the instant.

The same bound explains why reltol = 1e-4 or chgtol = 1e-16 removed the
stop before. The StrongARM is where the fastest swing meets the smallest
nodes: the ASAP7 cards carry no junction or fringe capacitance, so its inner
nodes hold their 0.15 fF of wire and little else. It is not the only place.
The kit's drawn cells carry about 0.02 fF per source or drain fin from
extraction (0.016 to 0.032 fF on the outputs of INVx1 to INVx4 and on the
stack node of NAND2x2). With that estimate added to the StrongARM (0.4 fF on
tail, 0.25 fF on x1 and x2, 0.15 fF on outn and outp) the 2 ps sweep passed
at tt and ff, but the 5 ps sweep still stopped on the first edge at ff and
on the third at tt. The stop at tt came before the StrongARM fired, while
ref and fb switched the PFD's flops and the detector's input inverters, and
the same deck passed 12 edges with either detector removed. Without the
capacitance the BBPD alone stopped at 5 ps on the second edge at tt. Any
fast edge can diverge once the step goes unchecked, so the fault lies in
the tolerance, not in one node of the circuit.

**Fix.** The BBPD's circuit is unchanged. The capacitance estimate above is
not added, because it moved the decision threshold 2.0 ps later at tt (from
3.28 to 1.27 ps early, 5 ps step, chgtol = 1e-16), against the 0.5 ps
allowed. The fix lies in the decks' numerics, and each loop deck takes the
cheaper of two settings that the skew deck shows to hold.

- The settling deck sets chgtol = 1e-16 C, the charge on one 0.15 fF local
  wire at 0.7 V, so the truncation error follows every node of the front
  end and the deck runs at a 5 ps largest step. At tt it took 49,666 time
  points (2.6 ps on average) and 1129 CPU seconds for its 48 cycles, where
  2 ps without the tolerance would take about 1590 s at the 12.2 s a
  simulated ns that the earlier runs recorded. ``benches/loop_step_check.py``
  (``make loop-step-check`` at tt) reran each corner's settling deck over
  its first 8 cycles at a 2 ps largest step with the same tolerance, from
  the ``signoff sim`` runs of 2026-12-22: the fb edges agreed with the 5 ps
  runs' within 0.40, 0.55 and 0.41 ps at tt, ss and ff, and the phase
  errors within 0.43, 0.53 and 0.37 ps.
- The transistor deck keeps the default tolerance. With the tolerance its
  open run at tt took 9178 time points and 294 CPU seconds against 2161 and
  78 without it (the ring's nodes then set the step), and 1e-15 C took
  148 s but did not cure the stop. Without the tolerance the skew deck at
  ff stopped at 2 ps (edge 40) and at 1.5 ps (36.9 ns) and passed at 1 ps;
  at tt and ss it passed at 2 ps. The deck's largest step is therefore
  2 ps, and 1 ps where the supply lies above its nominal 0.7 V, which of
  the three corners is ff alone. The rule follows the supply because the
  edges, and with them the StrongARM's swings, are fastest there; the skew
  deck applies the same rule, so at any corner it sweeps the step that the
  transistor deck takes there.
- The BBPD deck sets chgtol = 1e-16 at a 2 ps largest step instead of
  1 ps, and with a shorter stop time costs 95 CPU seconds at tt instead of
  186.

The skew deck runs its 81 edges twice, as each loop deck runs: at the
transistor deck's step with the default tolerance, and at 5 ps with
1e-16 C. The tolerance moved one decision next to the threshold at tt in a
2 ps sweep (3.24 against 3.51 ps early, 3.42 ps with chgtol = 1e-17) and
none at ss.

The first skew deck carried the whole PFD at a 600 ps period and cost 17 to
19 CPU minutes a corner, against the 2 minutes planned for a block deck:
the PFD's 200 transistors carried about five sixths of it (2.5 ns at ff
took 17.4 CPU seconds with the PFD and 3.0 without), and the period was as
short as the PFD's reset allows at ss. Neither input net sees the PFD's
reset path or output stages, only the clock pins of its two flip-flops, so
the deck now loads ref_clk and fb_clk with two copies of the same kit
flip-flop, with D, set and reset tied high, and runs at a 300 ps period, in
which the BBPD precharges and its SR latch holds the decision until it is
read 270 ps after the edge. The first version read each edge's skew within
a quarter period of the reference source's edge, which at 300 ps missed the
last fb edges at ss (every sweep then reports "not decided"); the window now
runs from 0.1 to 0.45 of a period after it.

With the 2 ps sweep's step and the default tolerance this deck still stops
at ff, at 14.46 ns on edge 47, after 206 CPU seconds, so it reproduces the
collapse in a few minutes. The next table lists the thresholds as fb minus
ref at the detector's pins (negative when fb is early) from the present
deck, run by hand with the corner's models and cells on 2026-12-22 with
seven to ten other runs on the eight cores (ss also by ``signoff sim``,
same figures), with the first deck's thresholds at 1 ps beside them.
Without the PFD's reset path the thresholds moved by 0.24 ps at tt and ss
and not at ff.

======  ==========  ==========  ==========  =================  ===========  ========
Corner  1 ps        2 ps        5 ps        First deck, 1 ps   Range swept  CPU
======  ==========  ==========  ==========  =================  ===========  ========
tt      -3.49 ps    -3.24 ps    -3.55 ps    -3.25 ps           -15 to 5 ps  256 s
ss      -6.50 ps    -6.46 ps    -6.47 ps    -6.26 ps           -11 to 9 ps  244 s
ff      -1.69 ps    stops       -1.82 ps    -1.69 ps           -16 to 4 ps  348 s
======  ==========  ==========  ==========  =================  ===========  ========

The CPU column is the deck as configured at each corner: 2 and 5 ps at tt
and ss, 1 and 5 ps at ff. The 1 ps sweeps at tt and ss ran in a separate
deck (335 and 342 CPU seconds with the 5 ps sweep).

The edges next to the threshold, where the loop sits in lock, were run
apart from the first deck. At 5 ps with the tolerance, 81 edges 0.025 ps
apart across the threshold passed at tt, ss and ff (347 to 515 CPU seconds
each). A 10 ps largest step passed the 81 edges at ff, but at tt it stopped
at 29.21 ns on an edge 3.4 ps early, at the threshold; it was not run at ss.
Of the steps tried, 5 ps is the largest that passed at every corner.

.. ---------------------------------------------------------------------------
.. 78_pfd_deck_step.rst: PFD deck stopped at ff at a 3 ps step
.. ---------------------------------------------------------------------------

PFD deck stopped at ff at a 3 ps step
=====================================

**Seen.** With the PFD of hand-sized devices the PFD deck stopped at ff at
0.18 ns, as the first fb edge switched, with "timestep too small" (trouble
at a node of the proportional path, ``signoff sim`` of 2026-12-23, commit
5a45687). Hand runs of the deck's own netlist stopped at the same point
with the PFD of commits 757806d and ccde51f. At tt the deck read 0.820 of
the skew for fb 20 ps early, against a bound of 0.8.

**Cause.** The largest step of 3 ps is too coarse for the new PFD's edges.
A deck of the 20 ps late case alone stopped at 0.16 ns as qd rose, so the
stop is no interaction of the cases. Trapezoidal integration and output
stages of two thirds the fins stopped there too, while a largest step of
1 ps ran through at every corner.

**Fix.** The deck's largest step is 1 ps. It then reads 0.872, 0.878 and
0.868 of the skew for fb 20 ps early at tt, ss and ff and meets both rows
at every corner (commit 4ada98d), for 66 to 75 s of CPU a corner against
about 40 s before. The loop decks run at 2 ps (1 ps above the nominal
supply), finer than the 3 ps at which this deck ran through at tt and ss.

.. ---------------------------------------------------------------------------
.. 28_static_phase_offset.rst: settled phase offset from unequal edge paths
.. ---------------------------------------------------------------------------

Settled phase offset from unequal edge paths
============================================

**Seen.** The detector bench missed the static phase error row at tt and ss
(8.77 and 9.05 ps against 8, 7.79 ps at ff), with the offset of fb against
ref at q4 and ref_in at +4.81, +2.90 and +5.31 ps in the mean over the 16
seeds (see the note on the net pulse with mismatch).

**Cause.** The two cells of the reference buffer take about 9 ps more than
the divider's fb buffer, and the BBPD decides 1.7 to 6.5 ps early at its
pins. The difference between the two leaves the settled phase 3 to 5 ps
late at the edge sources, and the seeds add 0.8 to 2.1 ps of sigma on top.
Matching the two paths outright would move the mean to the BBPD's own
threshold, -6.5 ps at ss, which is worse there.

**Fix.** The divider's fb buffer and its wire became their own subcircuit,
``div16_fb`` in ``spice/div16.sp``, with a 0.55 fF pad on fb. The fitted
ring of the settling run and the detector bench instantiate the same
stage, so all three see one fb edge. A first try with 2 fF showed the pad's
weight (3.6, 6.3 and 2.0 ps a fF at tt, ss and ff, because the buffer's
drive follows the corner) and overshot at ss (-9.6 ps in the mean, 16.0 ps
of static phase error). 0.55 fF was chosen from those slopes to balance the
three corners. The detector bench then gave the figures below
(``signoff sim signoff/ustrel.toml detector`` at each corner on
2026-12-22, commit 8e74875, transistors).

======  ===================  ======================  ============
Corner  Static phase error   Offset mean / sigma     Worst seed
======  ===================  ======================  ============
tt      6.84 ps              +2.72 / 1.37 ps         +4.93 ps
ss      6.82 ps              -0.71 / 2.04 ps         -4.58 ps
ff      6.74 ps              +4.17 / 0.86 ps         +5.47 ps
======  ===================  ======================  ============

The net pulse is unchanged (53.5, 57.0 and 48.8 ps), because the pad moves
fb for the PFD and the BBPD alike. The pad adds 0.55 fF to the fb net of
the loop, which the loop bench in CI runs with.

.. ---------------------------------------------------------------------------
.. 76_pfd_operating_point.rst: PFD of hand-sized devices without an operating point
.. ---------------------------------------------------------------------------

PFD of hand-sized devices without an operating point
====================================================

**Seen.** With the PFD of hand-sized devices the detector bench stopped
at its first charge run at ss and at seed 14 at tt ("Transient op
failed", gmin and source stepping both failed, commit 757806d). With the
master feedback inverters at two fins it stopped at seed 14 at ss (commit
ccde51f). Both used ``signoff sim`` of 2026-12-23.

**Cause.** The two masters, the two slaves and the BBPD's latch each hold
either state at DC, and the solver's continuation reached none of the
solutions for these draws. It is not one device. With the draws of seed 14
at ss kept on the PFD alone, on the proportional path alone, or on the PFD
with the BBPD or with the buffers, the same deck solved, and it failed
only with the PFD, the BBPD and the buffers drawn together.

**Fix.** nwu3 and nwd3, which hold the slaves' inner nodes low while they
are set, have three fins, and the master feedback inverters keep two.
Every sizing was first screened by solving the bench's own charge decks
(the nominal first, then each seed from its nodeset, as the bench does, run
for 20 ps) at tt, ss and ff, a screen that gave the bench's own outcome
for commit ccde51f. Only this one solved all 51 decks. Three fins on nqu2
and nqd2, three on the feedback inverters, six on nqu1 and nqd1, three on
nmu3 and nmd3, and an input inverter of 5 and 3 fins each left one to five
decks unsolved at some corner. The detector bench then solved every run at
every corner (commit 5a45687). Because the outcome follows the draws and
not one device, any later change of the PFD's sizes must be screened
again.

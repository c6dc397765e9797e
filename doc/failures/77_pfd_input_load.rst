.. ---------------------------------------------------------------------------
.. 77_pfd_input_load.rst: PFD inputs lighter than the kit clock pin
.. ---------------------------------------------------------------------------

PFD inputs lighter than the kit clock pin
=========================================

**Seen.** With the PFD of hand-sized devices the static phase error rose
to 7.95 ps at tt and 7.29 ps at ff (row 8 ps, 6.84 and 6.74 ps with the
kit cells) in the detector bench (``signoff sim`` of 2026-12-23, commit
ccde51f).

**Cause.** The input inverter (4 and 1 fins) loads its net less than the
kit flip-flop's clock pin, whose extracted net adds to its 4 fins. Hand
runs of one BUFx2 into each input gave the new input 0.56 ps less delay
at ss (4.1 ps a fF) and 0.28 ps less at ff (2.0 ps a fF), so 0.14 fF less
load at both. The divider's fb buffer is weaker than the reference
buffer, so fb reached the pins earlier than before and the loop settles
with fb later at its source.

**Fix.** Each input has a capacitor of 0.14 fF (scaled by cfac). The same
hand runs then gave the new input within 0.005 fF of the kit pin at ss and
0.04 fF at ff. An input inverter of 5 and 3 fins matched the load too, but
left operating points unsolved (failure note on the PFD of hand-sized
devices without an operating point). The static phase error is 7.67, 7.38
and 7.13 ps at tt, ss and ff (commit 5a45687).

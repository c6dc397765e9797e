.. ---------------------------------------------------------------------------
.. 12_fixture_operating_point.rst: ring fixture without an operating point
.. ---------------------------------------------------------------------------

Ring fixture without an operating point
=======================================

**Seen.** A transient of the whole ring fixture (bias, DAC, proportional
path, ring, trim, divider and kit inverters) started from its operating
point failed at tt with "Transient op failed, timestep too small". The same
deck without the divider and the trim solved at once.

**Cause.** With the ring stopped, the TSPC divider's clock is static and its
dynamic nodes have no unique DC state, so the operating point search does
not converge.

**Fix.** The divider is held in reset while the ring is stopped (its reset
is the complement of the ring enable in the fixture), and both are released
40 ps into the transient.

Even so, the operating point failed at a few settings, with KLU at some and
with the default sparse solver at others (band 4 at code 8 at tt failed
with the sparse solver and solved with KLU or with reltol=1e-4). Each setting
therefore runs in its own ngspice run and tries KLU, then the sparse solver,
then the sparse solver with reltol=1e-4, and fails only when all three fail.

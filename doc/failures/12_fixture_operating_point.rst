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
40 ps into the transient. The fixture then solves its operating point at
every setting.

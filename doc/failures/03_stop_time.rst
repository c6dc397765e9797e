.. ---------------------------------------------------------------------------
.. 03_stop_time.rst: transient ending in a collapsed time step
.. ---------------------------------------------------------------------------

Time step collapse at the end of a stepped transient
====================================================

**Seen.** The ring tuning run, which steps the band and code lines through
one transient, ended with "timestep too small" at its stop time, named at an
internal node of a kit tie cell.

**Cause.** The stop time was written with four digits, which put it a
fraction of a picosecond away from the last source breakpoint.

**Fix.** The stop time is the end of the last segment plus 100 ps, and the
source breakpoints are written to 0.1 ps.

.. ---------------------------------------------------------------------------
.. 83_ring_kick_operating_point.rst: ring kick run without an operating point
.. ---------------------------------------------------------------------------

Ring kick run without an operating point at ff
==============================================

**Seen.** With every wire load doubled the ring bench at ff stopped at its
setting ``ring_39`` (band 14, code 15, dn held on for the down kick):
no operating point with any of the bench's four solver settings, with
"timestep too small" and the trouble at the drain node inside the kit
inverter that drives the ``high`` line (``make wire-doubled-runs`` at
commit 486e0a0, 2026-12-23, transistors). The run at ff with single wires
places its kicks in band 13 and printed every figure.

**Cause.** Not the wire load. The same deck with ``wire = 1`` has no
operating point either, and with dn off it has one (hand ngspice runs of
the saved deck, ``op`` alone, 2026-12-23). The solve ends in NaN node
voltages at vctl. Gmin and source stepping, a shunt conductance, a smaller
gmin, tighter pivoting and the pseudo-transient start (``.optran``) all
stopped in the same way, and the last warned of a singular matrix at the
ring's output inverter. Which device first gives NaN was not traced. The
setting is reached only when the bands move up by one, as the doubled
wires move them at ff.

**Fix.** None yet. The run stands as failed in the report of the
doubled-wire runs, and the open item is kept in ``signoff/pending``.

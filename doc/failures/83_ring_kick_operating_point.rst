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

**Cause, traced.** The held state exists and is quiet. A transient of the
same fixture at ff, solved with the drive idle and dn turned on after the
operating point, settles vctl at 0.259 V within 5 ns with the ring stopped,
and the proportional path's replica loop settles with it. Newton's method
alone does not reach that state from any of the bench's starting guesses.
The failure is the operating point's, not the circuit's (hand runs of the
ring fixture at ff, single wires, 2026-12-23, schematic).

**Fix.** A driven setting that no solver setting starts now runs that
transient first, for 6 ns with the ring stopped, and gives its last node
voltages to the operating point as nodesets (``benches/ring.py``). The point
then solves to the held state itself. At ff, band 13 code 15 held down in
the settle state read 4.66921 GHz with the solver setting that starts it and
4.66921 GHz from the nodesets, and band 14 code 15, which no solver setting
starts, read 4.859 GHz with a creep of 0.02 MHz/ns. A setting that solves
runs exactly as before, so no figure of the present design moves.

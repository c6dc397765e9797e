.. ---------------------------------------------------------------------------
.. 40_divider_window_doubled_wires.rst: divider deck window at ss, doubled wires
.. ---------------------------------------------------------------------------

Divider deck window too short with doubled wires
================================================

**Seen.** With every wire load doubled, the divider deck at ss printed
``ratio_10g = 0``, ``ratio_12g = 0`` and ``div_ok = 0`` (signoff sim of
div16 at ss with ``--at wire=2``, 2026-12-22), so the divider_toggles row
was missed. The deck passed at tt and ff with doubled wires and at every
corner with single wires.

**Cause.** The divider divides correctly. A transient of the same deck at
ss with doubled wires showed every stage toggling and the first fb edge
0.463 ns after reset release at 10 GHz and 0.466 ns at 12 GHz. The deck
counts fb edges from release to two spare ck cycles and 250 ps past two fb
periods, which is 0.45 ns at 10 GHz and 0.417 ns at 12 GHz, so the third fb
edge fell 7.6 ps (10 GHz) and 34 ps (12 GHz) past the end of the run and
the count came out one short.

**Fix.** The run ends 400 ps past the two spare cycles, which leaves about
0.1 ns for the first fb edge at 12 GHz. The ratio is still counted over
exactly two fb periods (one at 2 GHz) and must be exactly 16.

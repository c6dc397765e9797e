.. ---------------------------------------------------------------------------
.. 41_buffer_edges_doubled_wires.rst: buffer edges at ss with doubled wires
.. ---------------------------------------------------------------------------

Buffer edges too slow at ss with doubled wires
==============================================

**Seen.** With every wire load doubled, the buffer deck at ss gave a 6 GHz
rising edge of 18.32 ps and a falling edge of 16.57 ps at the sampling
switch, against 15 ps (signoff sim of clkbuf at ss with ``--at wire=2``,
2026-12-22). With single wires the same deck gave 11.88 and 10.57 ps at ss
and 6.97 and 6.40 ps at tt.

**Cause.** The buffer was a 4-fin inverter into a 12-fin inverter. The slow
edge was that of the internal node mid, which carries its own 1 fF wire and
the 24 fins of the output pair, and the output edge follows it. Widening
the output pair alone, to 16 and 20 fins, left the rising edge at 16.1 and
12.5 ps with the 4-fin and 6-fin first stage, while a wider first stage
gave 15.9 ps at 6 fins and 12.4 ps at 8 fins with 16 output fins (ngspice
runs of the buffer deck at ss with doubled wires).

**Fix.** The buffer is an 8-fin inverter into a 16-fin inverter, a fan-out
of one on the trim's 8-fin output stage. At ss with doubled wires the edges
are 12.42 and 10.55 ps, and with single wires 8.27 and 7.02 ps at ss, 5.03
and 4.43 ps at tt and 3.38 and 3.10 ps at ff. The buffer deck's power at tt
rose from 301.7 to 305.6 uW. The trim deck, which loads every trim with the
buffer, gave the same trim step and range with both buffers at ss and ff
(0.873 and 0.325 ps, 27.72 and 10.54 %) and a step of 0.575 ps in place of
0.580 ps at tt (signoff sim of dcc_trim, single wires, 2026-12-22).

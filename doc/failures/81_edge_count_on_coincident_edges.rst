.. ---------------------------------------------------------------------------
.. 81_edge_count_on_coincident_edges.rst: loop edge count at ss, doubled wires
.. ---------------------------------------------------------------------------

Loop edge count lost at ss with doubled wires
=============================================

**Seen.** With every wire load doubled, the loop bench at ss gave
``locked = 0``, so ``lock_corners`` was missed (signoff sim of loop at ss
with ``--at wire=2``, 2026-12-23, commit 91a337f). The settling run locked,
the transistor run stayed in the lock band (worst error 9.5 ps), its drift
and both reference steps passed, and the model agreed within 3.7 %. The one
flag that failed was ``transistor_count_ok``. The clk_out edges counted in
the 15 fb cycles of the transistor run were 16, 17, 15, 17, 16, 16, 15, 17
and then 16 seven times.

**Cause.** The count, not the divider. The bench counts the rising clk_out
edges after each rising fb edge up to and including the next one. In this
run a clk_out edge crossed vdd/2 within 0.04 to 0.75 ps of every fb edge
after the first two, on one side or the other, so an edge that moved by a
fraction of a picosecond between cycles fell into the cycle before or the
one after. The counts add up to 241, which is 15 times 16 and the one edge
that moved from 6.3 ps after the first fb edge to 0.7 ps before the last.
The same saved waves, counted over windows moved by half a clk_out period
(83.6 ps) from the fb edges, give 16 in each of 14 cycles.

**Fix.** Not made, because the loop bench would then have to be rerun at
every corner. The count should take its window edges half an output
period away from the fb edges, where no clk_out edge can sit. Until then
the ``lock_corners`` miss at ss with doubled wires stands in the report of
the doubled-wire runs with this cause.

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

**Fix.** Every window edge of the count now sits at one offset from its fb
edge, half a clk_out period from the mean phase of the clk_out edges nearest
the fb edges. Where clk_out edges sit on the fb edges, as in this run, each
window begins half a period before its fb edge. A clk_out edge within a
quarter period of a window edge stops the count with an error instead of
landing in either cycle, and a cycle of 15 or 17 edges still fails
``transistor_count_ok``. The bench also prints the lowest and highest count
and the window offset (``transistor_count_offset_ps``).

**Run.** The loop bench was run again at ss with doubled wires (``signoff
sim signoff/ustrel.toml loop --corner ss --at wire=2`` from a copy of the
tree at commit 9d52d59, 2026-12-23, 41.8 CPU minutes). Its transistor run
gave the same edges as before, and the count read 16 in each of its 14 fb
cycles with the windows 83.67 ps before the fb edges. The bench gave
``locked = 1``, so every loop row was met at this corner and load, as the
next table shows. All figures come from the transistor schematic, except
that the settling run uses the fitted oscillator in place of the ring. The
loop was not rerun at tt or ff, or at ss with single wires.

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
   * - lock_typical
     - 1
     - at least 1
   * - lock_corners
     - 1
     - at least 1
   * - ref_spur
     - -38.01 dBc
     - at most -33 dBc
   * - power
     - 4.584 mW
     - at most 13 mW
   * - power_stretch
     - 4.584 mW
     - at most 10 mW
   * - model_agreement
     - 3.74 %
     - at most 20 %

The transistor run stayed within 9.50 ps of the reference (17.16 ps inside
the lock band), drifted by -0.89 ps a cycle against the model, and passed
both reference steps. The settling run locked and settled at cycle 56.

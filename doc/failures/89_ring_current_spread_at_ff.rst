.. ---------------------------------------------------------------------------
.. 89_ring_current_spread_at_ff.rst: control current spread left at ff
.. ---------------------------------------------------------------------------

Control current spread left at ff
=================================

**Seen.** With the reworked ring line the control current at mid-code
spread 3.48 % at tt and 2.60 % at ss in one sigma over seeds 1 to 16, but
5.14 % at ff, and 6.38 % at ff over seeds 17 to 32 (ring mismatch bench,
schematic, 2026-12-23, base at 1728 fins, commit 29a8334).

**Cause.** The DAC's mid-code replica. The script of the failure note on the
ring control current spread, run at ff on band 15 over seeds 17 to 32 with
the draw limited to one block, gave 4.26 % for the DAC, 3.45 % for the bias
block and 2.54 % for the ring. One sigma on the replica Nrep (55 fins,
3.4 mV) moves vmid against vctl, and through the tuning transconductor it
moved the current at mid-code by -3.8 % at ff and -2.5 % at tt. At -40 C
every device sits deeper in weak inversion, so every term grows.

**Fix.** Not made here. A replica of four times the fins into a quarter of
the resistor (Nrep 220 fins, Rrep 1 kOhm) would halve that term for about
0.27 mA more at tt, and belongs with the DAC. The ring line itself was
later taken back (failure note on the ring control current spread), so this
term matters again only once the new line returns.

.. ---------------------------------------------------------------------------
.. 97_ring_plain_setting_without_a_point.rst: a plain ring setting at ff
.. ---------------------------------------------------------------------------

A plain ring setting without an operating point at ff
=====================================================

**Seen.** With the bias core at four times its current and the ring's base
at 1792 fins, the ring bench at ff stopped at ``ring_04``, band 0 code 15
with no drive: no operating point with any of its four solver settings, the
trouble in the kit inverter of the ``high`` line (CI run of commit 88b59be
on a clean clone, 2026-12-24, stopped by hand after the ring bench failed).
The ring mismatch bench's nominal calibration transients at ff and the loop
bench's sweep at ff showed the same: each of them needed a second solver
setting at most settings, and band 16 code 0 of the calibration and one
sweep setting of the loop bench solved with none (failure note on the ring
line and the bias core at four times their current).

**Cause.** The start of the operating point at -40 C, not the circuit. The
fixture's bias, DAC and proportional path alone, with each logic line an
ideal inversion of its source in place of its kit inverter and without the
ring and the next stages, solved in 3 s with ngspice's own solver. With
that point's node voltages as nodesets the full fixture of ``ring_04``
solved by gmin stepping with KLU and with KLU at the stricter pivot, and
its transient ran to the end (by hand, 2026-12-24).

**Fix.** A setting that no solver setting starts, and for a driven setting
not the held transient either, now takes nodesets from that DC point and
tries KLU and then ngspice's own solver (``benches/ring.py``). A setting that
solves runs as before, and one that solves with none of these fails the
bench. In the ring bench at ff ``ring_04`` then ran on with KLU from the DC
point (``signoff sim`` in a clean copy, stopped at ``ring_07`` for the CI
run).

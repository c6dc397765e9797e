.. ---------------------------------------------------------------------------
.. 57_ring_bench_operating_point.rst: operating points with the self-biased DAC reference
.. ---------------------------------------------------------------------------

Operating points with the self-biased DAC reference
===================================================

**Seen.** The ring bench at tt (``signoff sim signoff/ustrel.toml ring
--corner tt`` of 2026-12-22) with the reworked DAC line and the ring stages
at twice their width stopped at its setting of band 18, code 15 and an up
kick at the highest gain. Every solver setting reported "timestep too
small" at the initial time point, with trouble at the fixture's high-level
tie inverter, as in the failure note on the DAC line reference's operating
point.

The bias deck at ff (``signoff sim signoff/ustrel.toml bias --corner ff``
of 2026-12-22, stages at three times their width) found every line near
0 V in its settle-state operating point, so bias_settle missed at 406 mV,
although the power-up transient brought the lines to 0.298 V (ring) and
0.368 V (DAC) within the wait. The bias deck met its rows at tt and ss
(26.1 and 28.9 dB, 0.0034 and 0.085 mV, 0.76 and 2.05 mV).
 The model bench at ff on the same design stopped at its node noise deck,
whose operating point no solver setting found.

**Cause.** Not settled. The same deck, run by hand with KLU at a pivot
threshold of 1e-2, solved with the stages at three times their width, and
also with twice the width and the DAC reference's core share at 12 fins in
place of 6. The self-biased loop of the DAC line reference is the likely
cause.

**Fix.** A start-up device for the DAC line reference (failure note on its
start-up) solved the bias deck's settle state at ff, and the model bench
then ran to its end at ff. With the stages back at their former width the
ring bench ran at tt, ss and ff without a stop (commit cce38df).

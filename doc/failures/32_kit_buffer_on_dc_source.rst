.. ---------------------------------------------------------------------------
.. 32_kit_buffer_on_dc_source.rst: ring runs that stalled or did not solve
.. ---------------------------------------------------------------------------

Ring runs that stalled or found no operating point
==================================================

**Seen.** The corrector bench's ring run (bias, DAC, proportional path,
ring, divider, trim, buffer, detector and ADC switch) took femtosecond steps
from its first time point and reached 28 fs in three CPU minutes. The same
fixture had run at about 700 points a nanosecond before two changes: the
trim code lines came from ideal DC sources through kit buffers, so that they
could be altered mid-run, and the detector's latch was preset with ``.ic``.

**Cause.** A 0.1 ns run with the code lines on ideal sources and no kit
buffers took 81 points, and with the buffers but without the proportional
path it did not finish within two minutes, so the kit buffers held by ideal
DC sources set the stall. The latch preset alone also stalled the deck.
Neither was traced further inside the kit cells.

At ff the first ring run of the 16 seeds then found no operating point
("timestep too small" at the initial time point, trouble at the internal
gate node of the TIEHI cell that held the static high line), which is how
the ring bench's fixture failed at ff with the segmented trim (see the
failure note on the trim's corner spread).

**Fix.** The trim code lines come from ideal levels, as in the trim deck,
and the detector's latch is left to the operating point in the ring run,
where its sclk stays low. The static band, DAC and enable lines come from
two kit inverters on DC sources, as in the ring bench, and the same deck at
ff then solved with dynamic gmin stepping. Seed 5 at 4 GHz still found no
operating point at ff (trouble at the drain of the inverter that holds the
high line) with ngspice's default solver, and solved with KLU, so the ring
runs try KLU, the default solver and reltol = 1e-4 in turn, as the ring
bench does. The tt run of 2026-12-22 was made with the tie cells and the
default solver, the ss and ff runs with the inverters and KLU.

The trim chains of the bench start from zero (``uic``), because their
operating point failed with every stepping method, and a chain's duties then
moved by at most 0.13 % against a chain started from a forced operating
point.

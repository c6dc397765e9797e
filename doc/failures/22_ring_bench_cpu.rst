.. ---------------------------------------------------------------------------
.. 22_ring_bench_cpu.rst: ring bench over its CPU budget
.. ---------------------------------------------------------------------------

Ring bench over its CPU budget
==============================

**Seen.** With one ngspice run at a time, as a command bench's share of one
core allows, the ring bench took 2231 s of CPU at tt for 4 coarse and 40
fine settings, against a budget of 12 minutes a corner. Three runs side by
side had kept its wall time near 30 minutes but loaded the machine beyond
its share.

**Cause.** Every setting is its own run from its own operating point (see
the notes on the sweep creep and on the fixture's operating point). A run
costs about 3.5 s for its operating point and 14 s of CPU per simulated ns
at the 1.5 ps step, and needs about 0.5 ns for the ring to start and 1.5 to
2 ns to read enough edges for a creep under 1 MHz/ns, so about 35 s. The
bands that touch 4 to 6 GHz take 26 to 30 settings, the range ends 2 and the
kicks from both starting states of the bias 12. Reading a setting over
fewer edges raises its creep: within the 1.5 ps runs at tt, any 7 edges in a
row read up to 0.96 MHz/ns near 6 GHz.

**Fix.** The coarse pass is gone. The bench walks out from the band nearest
5 GHz on a nominal line and stops on the first band whose highest code lies
below 4 GHz and the first whose lowest code lies above 6 GHz, so every band
that touches the range is measured at both codes. Each run's stop time comes
from the rate predicted by the settings before it and holds 7 to 10 edges,
more at higher rates, and the kick runs are no longer read over twice the
window. The bench then ran 40, 44 and 40 settings in 1641 to 1668, 1653 and
1696 s of CPU at tt, ss and ff, with the machine's load between 3 and 8 on
its 8 cores, and the worst creep rose from 0.33 to 0.53 MHz/ns.

That is still about twice the budget. The following were tried and not
adopted:

- Codes 0 and 15 of a band in one run. Switching the code at 1.2 ns moved
  the DAC line by 0.08 mV and vmid by 0.04 mV, and the rate after it sat
  2.8 MHz above that of the code's own run while creeping by 2 MHz/ns.
- All static band lines from one kit inverter per level. It saved about
  20 % of the CPU but read rates 1.6 MHz higher, because the shared line
  carries the ripple of every band switch back into their gates. Shared DAC
  code and proportional lines gave the same rates to five digits but save
  only about 4 %.
- Node presets or other Newton options for the operating point, which did
  not shorten it.

Twelve minutes would need a step above 1.5 ps, which drifted at ff, or
fewer settings, which would leave bands that touch 4 to 6 GHz unjudged.

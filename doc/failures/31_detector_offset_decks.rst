.. ---------------------------------------------------------------------------
.. 31_detector_offset_decks.rst: detector offset decks that did not converge
.. ---------------------------------------------------------------------------

Detector offset decks that did not converge
===========================================

**Seen.** The corrector bench measures each seed's detector threshold with
DC levels on clk_out, one decision a deck, bisecting between -40 and +40 mV.
Five things stopped or slowed the first versions.

- The operating point of the detector needs gmin stepping, because its
  NAND latch balances between its two states while sclk is low. With the
  latch left there, the transient took femtosecond steps from 61 ps on.
- A deck of 32 detectors (16 seeds, both chopper states) found no operating
  point with dynamic gmin, true gmin or source stepping, and ran for 11
  minutes before it was stopped.
- With one transient per seed and an ideal integrator that bisected the
  level every 30 ns, a 20 ps and a 5 ps largest step stopped with
  "timestep too small" at the first decision (1.03 ns). A charge tolerance
  of 1e-16 C passed, at 1880 time points for 35 ns.
- With nodesets, the deck of 32 detectors solved but took about 0.5 s an
  iteration (151 s for 295 iterations), against about 4 ms for a deck of
  four.
- With one solved pair's node voltages as nodesets, the decks of two seeds
  solved directly at tt, but at ff every deck still went through gmin
  stepping, about 14 CPU seconds a deck.

**Cause.** The latch and the StrongARM's decision need steps of a few
picoseconds, and a bisection through the detector's own 24 and 65 MHz
average needs tens of nanoseconds a step, so the transient route spends most
of its time waiting. The cost a device grew with the size of the deck for a
reason that was not found.

**Fix.** Each decision is a deck of two seeds (four detectors) with the DC
levels applied, read 0.13 ns after sclk rises at a 2 ps largest step. One
seed's pair is solved once from its operating point (gmin stepping, latch
preset by ``.ic``), and every deck starts from that state (``uic``) with each
detector's input, average and comparator input moved to its own level, so
the average needs no settling. The sixteen seeds take about 1.5 CPU minutes
a corner on a loaded machine. Against decks that each solved their own
operating point, the thresholds of seeds 1 and 2 at tt moved by 0.04 to
0.14 % of duty (about 1 mV), in opposite directions in the two chopper
states, so the mean of a seed's two thresholds moved by less than 0.03 %.
The start leaves nodes such as the comparator's tail at their level-0
values, and the kick that this gives the average may be the cause.

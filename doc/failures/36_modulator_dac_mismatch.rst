.. ---------------------------------------------------------------------------
.. 36_modulator_dac_mismatch.rst: jitter over its limit with measured DAC steps
.. ---------------------------------------------------------------------------

Jitter over its limit with measured DAC steps
=============================================

**Seen.** The model bench's modulator term used an ideal DAC. With the DAC
step scaled to the worst step over 16 mismatch seeds around the operating
code, the jitter estimate at tt is 5.15 ps against the specification's
5 ps (``signoff sim signoff/ustrel.toml model --corner tt`` of 2026-12-22,
thermometer DAC of 20-fin units). Its terms are ring stages 3.10 ps, modulator
3.05, ring control current 1.94, bias lines 1.58, DAC on vctl 1.05 and
bang-bang wander 0.50. The step figure is 1.51 nominal steps, and the
modulator term with the ideal DAC would be 2.02 ps on the same 17.3 MHz
step.

**Cause.** The step figure follows two spreads, measured by DC sweeps of the
bias block and DAC at tt over seeds 1 to 16:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices with mismatch
     - Unit sigma within a seed
     - DAC gain sigma over seeds
     - Step figure around code 8.4
   * - DAC only
     - 8.9 %
     - 2.7 %
     - 1.29
   * - Bias block and DAC
     - 9.3 %
     - 14.8 %
     - 1.51

The gain of the whole DAC moves with the DAC line of the bias block, whose
current comes from a 10-fin diode, a 7-fin follower and a 1-fin PTAT
mirror (about 30 % of the line from a single fin). The binary DAC's
6-fin units had about 19 % unit sigma, so the thermometer decode alone
would leave the figure higher still. The DC step of 17.3 MHz also carries
the 10 % reach loss of the units' gate leakage (see the failure note on that
loss), which the modulator's fast code changes do not see, so the term
at the loop's own rate is about 10 % larger than the estimate.

**Attempts.** The units went from 6 fins at 60 nm (about 19 % current
sigma) to 20 fins at 240 nm, which is the only change made for this
figure. Without the modulator the random part is 4.12 ps and the wander
0.50 ps, so 4.5 ps would need the modulator term at 1.7 ps, below the
ideal DAC's 2.02 ps, and cannot be reached by the DAC alone. The ring
mismatch run also shows the ring's tuning gain moving far more than the
DAC's over the seeds (see the failure note on band overlap over the
mismatch seeds), which the model bench's figure does not include.

**Fix.** Not made. The levers in order of cost: a DAC line that matches
(the PTAT mirror and follower of several fins at longer length, a larger
diode), then impedance scaling of the ring and its bias line to bring the
random part down, which costs ring power against 3.3 mW drawn and 13 mW
allowed.

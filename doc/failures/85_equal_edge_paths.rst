.. ---------------------------------------------------------------------------
.. 85_equal_edge_paths.rst: settled phase with equal edge paths
.. ---------------------------------------------------------------------------

Settled phase with equal edge paths
===================================

**Seen.** The reference buffer (two kit buffers) and the divider's fb
buffer (one kit buffer and a 0.55 fF pad) left the settled phase 3.1 and
4.4 ps late at tt and ff and 0.4 ps early at ss in the mean over the CI
seeds, and the net pulse 1.6 to 6.3 ps negative (failure notes on the net
pulse with mismatch and on the settled phase offset). Both were replaced by
two stages of hand-sized lvt devices with equal output stages (12 and 12
fins), so that ref and fb reach the detectors with equal edges. The two
steps below each missed the aim of a mean within about 1 ps at every
corner. The table gives the nominal run of the detector bench at each step
(``USTREL_SEEDS=1-2 signoff sim signoff/ustrel.toml detector --corner C``
on 2026-12-23, schematic, working tree after commit 0d3ab05), with the
offset of fb against ref at q4 and ref_in and the net pulse in ps of the
gain-1 current.

==============================================  ================  ================  ================
Step                                            tt                ss                ff
==============================================  ================  ================  ================
Equal first stages (4 and 4 fins), offset       -2.43 ps          -5.12 ps          -1.00 ps
Same, ref and fb paths                          10.72 / 13.09 ps  14.89 / 18.76 ps  8.22 / 9.55 ps
fb first stage at 6 and 2 fins, offset          +0.05 ps          -0.94 ps          +0.89 ps
BBPD of hand-sized devices, offset              +0.54 ps          +0.35 ps          +1.10 ps
Same, net pulse                                 +2.59 ps          +3.80 ps          +1.71 ps
==============================================  ================  ================  ================

**Cause.** The divider's last stage is a one-fin inverter on a 1 fF route,
far weaker than the reference source's driver, so q4 rises more slowly than
ref_in and an fb stage equal to the reference buffer's first stage switches
later. The gap follows the slow edge, so it is largest at ss. The BBPD of
hand-sized devices, at twice the fins of the kit cells it replaced, flips
with fb 0.5 to 0.7 ps late at its pins, while the PFD and the proportional
path balance with fb 0.4 to 2.0 ps early there, so the net pulse's mean
moved positive.

**Fix.** The fb stage's input inverter is skewed to seven NMOS fins and one
PMOS fin, which switches lower on the slow q4 edge and loads q4 with eight
fins as before. The BBPD's clock inverter went to eight fins, and its dummy
to four, so that ref keeps 24 fins of load. Both changes move with gate
delay, not with a fixed capacitance. The detector bench on the CI seeds
then gave the figures below (``signoff sim signoff/ustrel.toml detector
--corner C`` at commit ea29467, 2026-12-23, schematic).

==================================  ==============  ==============  ==============
Figure                              tt              ss              ff
==================================  ==============  ==============  ==============
Static phase error                  2.08 ps         3.43 ps         1.74 ps
Offset mean / sigma (ps)            -0.20 / 0.63    -0.49 / 0.98    +0.46 / 0.43
Net pulse                           13.49 ps        14.48 ps        13.50 ps
Net pulse mean / sigma (ps)         -1.15 / 4.11    -1.23 / 4.42    -1.39 / 4.04
Nominal net pulse                   -0.41 ps        -0.66 ps        -0.71 ps
Detector bench CPU                  171 s           143 s           182 s
==================================  ==============  ==============  ==============

**Taken back.** With this design the loop bench at ff missed the model
agreement row, and the reference buffer, the divider fb stage and the BBPD
went back to their kit-cell versions (failure note on the centred
detectors and the model agreement at ff).

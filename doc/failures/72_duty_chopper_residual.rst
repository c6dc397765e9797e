.. ---------------------------------------------------------------------------
.. 72_duty_chopper_residual.rst: duty error left by the detector's chopper
.. ---------------------------------------------------------------------------

Duty error left by the detector's chopper
=========================================

**Seen.** In the CI run of commit acd70c5 (``signoff run`` on a clean
clone, 2026-12-23) the corrector bench stopped at tt and ss with "1 whole
periods in the window, 2 needed". At ff it ran to the end with a duty error
of 1.387 % at 4 GHz and 1.420 % at 6 GHz against 1.5, a trim margin at
4 GHz of -0.18 % and a detector offset of 1.06 % of duty in one sigma. The
ring ran at 4.58 and 6.49 GHz in that run. The mean of each seed's two chopper
thresholds spread by 0.40 % in one sigma over the 16 seeds, against 0.45 %
for the final duty at either rate, so most of the duty error was detector
offset that the chopper did not cancel. This is the second
attempt at the duty row after the segmented trim (failure note on the
trim's corner spread).

**Bench causes.** Three faults in the bench hid or moved the figures.

* A read of two periods was judged with a minimum of one whole period,
  while the duty measurement needs two. The window came from the last
  rising edges of ``clk_out`` and a quarter of the target's period, and the
  duty of ``ck`` was read in the same window. At tt ``ck`` leads
  ``clk_out`` by more than a quarter period, so ``ck`` held only one whole
  period there.
* The band and DAC code came from committed ring fits made before the
  ring's control path was doubled, so the ring ran 12 to 15 % fast. The
  trim adds a delay and not a duty, so its range and the raw error move
  with the rate.
* The static lines of the ring runs were shared kit tie and inverter
  cells, not the drivers of the ring bench's fixture.

**Bench fixes.** Every read window is found from its own signal's last
rising edges and holds at least the two whole periods that the duty
measurement needs, and the periods are measured from those edges. The ring
runs are the ring bench's fixture, with its DC sources and kit inverters
for every static line, and the seed's ring, trim, buffer and detector in
place of its ring and trim. Before the ring runs the bench probes the rate
with short runs of the first seed, starting from the committed fit and
scaling it by each measured rate, until the ring is within 1 % of its
target. The ring runs' stop times come from the probe's period. The bench
prints the rate of every ring run and fails if any is more than 3 % off
its target.

**Design cause.** The chopper swaps ``avg`` and ``half`` between the
comparator's gates, so the offset of the StrongARM changes sign with the
swap and cancels in the mean of the two searches. The switches themselves
are not cancelled. The StrongARM kicks its gates while it decides, and the
kick reaches ``avg`` and ``half`` through switches of two fins whose
resistance differs by seed and by swap state. Runs of the bench's detector
decks were made by hand against the netlist of the CI run of commit
acd70c5 (transistors, 16 seeds, 2026-12-23), with the draws of some
devices set to zero and the detector edited as listed. The next table
gives the spread of the mean of each seed's two thresholds (the part that
chopping leaves) and of half their difference (the part it cancels).

==========================================  ======  ===================  ===================
Detector and draws                          Corner  Left, sigma (%)      Cancelled, sigma (%)
==========================================  ======  ===================  ===================
As committed, every draw                    ff      0.401                0.982
As committed, chopper switches only         ff      0.396                0.305
As committed, input pair only               ff      0.005                0.736
As committed, every draw                    ss      0.428                1.208
Switches at 8 fins                          ff      0.084                0.903
10 fF on each gate                          ff      0.048                0.874
8-fin switches and 10 fF                    ff      0.022                0.887
8-fin switches and 10 fF                    ss      0.021                1.046
8-fin switches and 10 fF                    tt      0.016                0.929
128-fin pair and 10 fF                      ff      0.243                0.499
64-fin pair, 8-fin switches and 20 fF       ff      0.009                0.621
128-fin pair, 8-fin switches and 40 fF      ff      0.011                0.470
128-fin pair, 8-fin switches and 40 fF      ss      0.019                0.651
128-fin pair, 8-fin switches and 40 fF      tt      0.024                0.517
==========================================  ======  ===================  ===================

**Attempt 2.** The chopper switches were widened to 8 fins and a 10 fF
capacitor was placed on each comparator gate. The load on ``clk_out`` is
the detector's 20 kOhm input, as before. The bench was run with
``signoff sim signoff/ustrel.toml dcc --corner C`` at commit a940d5e on
2026-12-23 (transistors, 16 seeds). Every row was met, with the figures in
the next table.

==============================================  ======  ======  ======
Figure                                          tt      ss      ff
==============================================  ======  ======  ======
Duty error at 4 GHz (%)                         1.018   0.353   0.557
Duty error at 6 GHz (%)                         0.643   0.598   0.780
Trim margin at 4 GHz (%)                        5.40    14.16   0.53
Worst raw duty error at 4 GHz (%)               2.55    1.95    2.51
Detector offset, one sigma (%)                  0.938   1.053   0.898
Searches at a code limit                        0       0       0
Unreachable case flagged                        1       1       1
Ring rate at 4 GHz (GHz)                        4.003   4.002   4.034
                                                to      to      to
                                                4.009   4.007   4.041
Ring rate at 6 GHz (GHz)                        6.031   6.031   5.984
                                                to      to      to
                                                6.039   6.037   5.994
Runs that needed a later solver setting         4       0       12
CPU (s)                                         1432    1287    1683
==============================================  ======  ======  ======

The detector deck was met at every corner with this detector
(``signoff sim signoff/ustrel.toml duty_det --corner C``, same commit and
date).

Two weaknesses were left. At ff the trim covers the worst raw error and
three sigma of offset at 4 GHz with only 0.53 % to spare. At tt the worst
seeds at 4 GHz (3 and 13) ended 0.86 and 0.71 % below 50 % although the
plant predicted their final duty within 0.05 %. Their thresholds lay
about 1.5 % on either side of 50 %, so their two searches ended at codes
51 and 41 (seed 3), on both sides of the step in the code law at code 48,
and the mean code does not give the mean duty where the slope changes.
Both weaknesses shrink with the detector's offset.

**Attempt 3.** The input pair was made four times wider (128 fins), and
the gate capacitors were raised to 40 fF, because 10 fF held the wider
pair's kick only to 0.24 % of duty (table above). The trim and the load on
``clk_out`` are unchanged. The bench was run with ``signoff sim
signoff/ustrel.toml dcc --corner C`` at commit 4ac2487, which holds the
detector of commit 3476974, on 2026-12-23 (transistors, 16 seeds). Every
row was met, with the figures in the next table. CPU is the bench's own
count of its ngspice and Icarus runs.

==============================================  ======  ======  ======
Figure                                          tt      ss      ff
==============================================  ======  ======  ======
Duty error at 4 GHz (%)                         0.325   0.295   0.305
Duty error at 6 GHz (%)                         0.333   0.555   0.428
Trim margin at 4 GHz (%)                        6.64    15.34   1.80
Worst raw duty error at 4 GHz (%)               2.55    1.95    2.51
Detector offset, one sigma (%)                  0.528   0.663   0.479
Searches at a code limit                        0       0       0
Unreachable case flagged                        1       1       1
Ring rate at 4 GHz (GHz)                        4.003   4.002   4.034
                                                to      to      to
                                                4.009   4.007   4.041
Ring rate at 6 GHz (GHz)                        6.031   6.031   5.984
                                                to      to      to
                                                6.039   6.037   5.994
Runs that needed a later solver setting         5       0       9
CPU (s)                                         1752    1583    1879
==============================================  ======  ======  ======

The detector deck was met at every corner with this detector
(``signoff sim signoff/ustrel.toml duty_det --corner C``, same commit and
date). At tt the seeds 3 and 13 now end at 49.72 and 49.99 % at 4 GHz.

**Kept design.** Attempt 3 is kept. It meets every duty row and the
detector deck at every corner, and it raises the trim margin at ff and
4 GHz from 0.53 to 1.80 %, because the offset that each search must reach
fell from 0.90 to 0.48 % in one sigma.

**Settling of the average.** The detector decks of the bench start in the
DC state of their inputs, so they do not see the slower average that the
larger gate capacitors give. Hand runs of the detector alone (ngspice,
transistors, nominal devices, 2026-12-23) gave the times in the next table
for a DC step on ``clk_out`` worth 8 % of duty. They used the detector
netlist of commit 4ac2487, set back to 32 fins and 10 fF for attempt 2.
The search waits 32 reference cycles, 85 ns at 375 MHz. At ss this leaves
0.3 % of a code change unsettled, under a fifth of one code for the
largest change.

=================  ======  ===========  =============
Detector           Corner  To 1 % (ns)  To 0.1 % (ns)
=================  ======  ===========  =============
Attempt 2          ss      51.9         75.8
Attempt 3          tt      49.2         71.3
Attempt 3          ss      68.2         100.5
=================  ======  ===========  =============

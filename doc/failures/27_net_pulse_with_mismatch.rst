.. ---------------------------------------------------------------------------
.. 27_net_pulse_with_mismatch.rst: net pulse and static phase error with mismatch
.. ---------------------------------------------------------------------------

Net pulse and static phase error with mismatch
==============================================

**Seen.** The detector bench (``signoff sim`` of 2026-12-22, transistors,
16 seeds) missed the net pulse row at every corner and the static phase
error row at tt and ss. The sign check held at every seed. The table gives
the figures, with the offset of fb against ref at q4 and ref_in and the net
pulse in ps of the gain-1 current.

======  ===================  ======================  ==================  =======================
Corner  Static phase error   Offset mean / sigma     Net pulse           Net pulse mean / sigma
======  ===================  ======================  ==================  =======================
tt      8.77 ps              +4.81 / 1.32 ps         53.5 ps             +6.7 / 15.6 ps
ss      9.05 ps              +2.90 / 2.05 ps         57.0 ps             +3.5 / 17.8 ps
ff      7.79 ps              +5.31 / 0.83 ps         48.6 ps             +6.7 / 14.0 ps
======  ===================  ======================  ==================  =======================

**Cause.** In lock the loop sits where the BBPD flips, and the PFD then
sees whatever offset separates its own zero from the BBPD's threshold. The
PFD's flip-flops, reset gates and output chains were kit cells of one to
three fins, 14 to 25 mV of threshold sigma a device, so the up and dn edges
move against each other by several ps from seed to seed. At the loop's gain
of 1.5 every ps of that offset is 1.5 ps of net pulse. Runs at ss with the
first six seeds, each drawing mismatch on one part alone, split the spread
as follows.

- Mismatch on the proportional path alone gave a net pulse sigma of
  4.2 ps (|mean| + 3 sigma 15.8 ps), so the source and sink mirrors and the
  replica are not the main part.
- Mismatch on the PFD alone gave 9.6 ps (33.1 ps).
- The same six seeds with every block drawn gave 21.0 ps of sigma.

A draw limited to one part takes other values from the generator, so these
runs share seed numbers but not draws, and six seeds give sigma within
about 30 %.

The static phase error carries the paths' delays. The reference buffer's
two cells take 36.2 ps at tt and the divider's output buffer 27.3 ps, so
the BBPD's nominal threshold of -3.4 ps at its pins sits at +5.5 ps at the
edges' sources (+4.0 ps at ss, +5.6 ps at ff). The mismatch sigma of 0.8 to
2.1 ps is then added to that mean.

**Attempts.** Both parts of the planned fix were tried at ss on the first
six seeds, against +6.3, +2.2, -9.3, +29.4, +33.7 and -19.4 ps for the
committed design. Neither was kept.

- A full-size replica (200, 64, 48 and 200 fins, with 1.2 pF in place of
  300 fF to keep its pole) gave +4.4, +2.8, -9.3, +25.5, +23.7 and -9.8 ps,
  a sigma of 15.4 ps. The two largest seeds stayed above the 22 ps row. The
  PFD deck still met both its rows at ss (21.5 ps of charge for fb 20 ps
  late, -19.2 ps for 20 ps early).
- The full-size replica with the window-closing buffer removed, so that
  close is both_n itself, gave a sigma of 20.7 ps over the six seeds. The
  draw order changed with the removed cell, so its seeds differ from the
  others. The PFD deck missed its linearity row at ss with it (37.2 ps of
  charge for fb 20 ps late, 118.96 ps for 100 ps), so the shorter window
  does not pass the output stages.

**Attempt 3.** The kit cells of the PFD were replaced by devices sized by
hand: master-slave flip-flops of their own, a common close gate that ends
both windows together, a reset three stages after it, and output chains.
Every device on an edge that reaches up or dn has four times or more the
fins of the kit cell it replaces (12 to 36 fins), and the devices that only
hold a state or time the reset stay small. The runs below needed three more
changes before every row held. The master feedback inverters went to two
fins and nwu3 and nwd3 to three, so that every charge run has an operating
point (failure note on the PFD of hand-sized devices without an operating
point). Each input got 0.14 fF, so that ref and fb are loaded as the kit
clock pin loaded them (failure note on the PFD inputs lighter than the kit
clock pin). The PFD deck's largest step went to 1 ps (failure note on the
PFD deck stopped at ff at a 3 ps step).

The detector bench was run as ``signoff sim signoff/ustrel.toml detector
--corner C`` at tt, ss and ff on 2026-12-23 at commit 5a45687 (transistors,
16 seeds), and the PFD deck as ``signoff sim signoff/ustrel.toml pfd
--corner C`` at commit 4ada98d, which has the same PFD. The table gives
the figures, with the offset of fb against ref at q4 and ref_in and the net
pulse in ps of the gain-1 current.

===========================  =============  =============  =============
Figure                       tt             ss             ff
===========================  =============  =============  =============
Net pulse                    15.83 ps       19.99 ps       14.29 ps
Net pulse mean / sigma (ps)  -2.67 / 4.39   -6.28 / 4.57   -1.63 / 4.22
Worst seed (seed 4)          -12.25 ps      -14.50 ps      -12.42 ps
Nominal net pulse            -2.81 ps       -6.75 ps       -1.49 ps
Static phase error           7.67 ps        7.38 ps        7.13 ps
Offset mean / sigma (ps)     +3.09 / 1.53   -0.38 / 2.33   +4.38 / 0.92
Sign check, 16 seeds         1              1              1
PFD deck, linear             met            met            met
PFD deck, kick balance       met            met            met
Detector bench CPU           213 s          195 s          230 s
PFD deck CPU                 75 s           66 s           71 s
===========================  =============  =============  =============

The net pulse row is met at every corner, with 2.0 ps of margin at ss. The
seed-to-seed sigma fell from 14 to 18 ps to 4.2 to 4.6 ps. At ss a third of
the figure is the nominal offset. There the BBPD flips with fb 8.0 ps early
at the pins, while the PFD and the proportional path balance with fb about
3.5 ps early (-6.75 ps of net pulse at the gain of 1.5). The PFD deck's
lowest gain is for fb 40 ps early, 0.854, 0.865 and 0.850 of the skew
against the bound of 0.8.

The sigma at ss was split by part in hand runs of the bench's own charge
decks (commit 4ada98d, whose detector bench at ss gave the same figures as
above). Each seed ran at its own settled offset with its draws kept on one
part and set to zero elsewhere, so the parts share the seed's draws, and
the parts add up to within 0.1 ps of the full sigma. The proportional path
is now the largest part, as the table below shows.

==========================  =========  ==================
Part drawn at ss            Sigma      Worst seed
==========================  =========  ==================
Proportional path           4.62 ps    -12.66 ps (seed 4)
BBPD and the two buffers    1.92 ps    +3.91 ps
PFD                         1.08 ps    +3.25 ps (seed 9)
Every part (the bench)      4.57 ps    -14.50 ps (seed 4)
==========================  =========  ==================

At one sigma the PFD's share is 0.7 ps of edge offset, within the 3.3 ps
that the Ustrel architecture budgets for it (section 4, Budgets). Seed 4,
the worst seed at every corner, owes -12.66 ps of its -14.50 ps at ss to
its proportional path. The split was not run at tt and ff.

The static phase error is still met, but is 0.4 to 0.8 ps above the
figures of the note on the settled phase offset (6.84, 6.82 and 6.74 ps).
The offset means moved by +0.37, +0.33 and +0.21 ps, within the mean's
sampling error over 16 seeds (0.2 to 0.6 ps). Every seed now draws other
values for the BBPD and the proportional path, because the PFD holds more
devices and the draws are taken in netlist order.

Earlier runs of the same bench on that day stopped on an unsolved
operating point. At commit 757806d (the PFD as first sized) they stopped
at tt and ss and gave 14.40 ps at ff. At commit ccde51f (the feedback
inverters at two fins) they stopped at ss and gave 15.79 ps at tt, with
7.95 ps of static phase error, and 14.39 ps at ff.

In lock at ss the nominal charge run of the bench (commit 5a45687, a hand
rerun of the bench's own deck with the pulses saved, 5 ps step) gives a
reset pulse of 58 ps, and up and dn pulses of 22 and 31 ps at vdd/2.

**Fix.** The PFD of hand-sized devices (attempt 3) is committed. The
largest parts left are the proportional path's mismatch and, at ss, the
nominal offset between the PFD's zero and the BBPD's threshold. The static
phase error is the subject of the note on the settled phase offset.

**Loop with this PFD.** The loop bench was run at tt, ss and ff with
single and doubled wires (``make wire-doubled-runs`` at commit ab28df5,
2026-12-23, transistors). At first the model agreement at ff read 22.83 %
against 20, because the step checks' model took the sweep's average code
step (failure note on the model's code step). With that mended every loop
row was met at both wire loads. The model agreement reads 16.27, 12.06 and
15.08 % at tt, ss and ff with single wires, against 9.3, 10.2 and 13.9 %
with the kit-cell PFD, because this PFD's net width exceeds the skew by 10
to 20 % for skews of 10 to 30 ps, which the model does not hold. The
reference spur reads -44.85, -48.26 and -45.28 dBc and the power 5.31,
4.40 and 6.71 mW.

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
PFD's flip-flops, reset gates and output chains are kit cells of one to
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

**Fix.** None is committed. The net pulse needs the PFD's zero and the
BBPD's threshold to move together, for example with larger devices in the
PFD's output chains and flip-flop path, or a common pulse with its up and
dn edges taken from one gate. The static phase error needs the reference
buffer and the divider's output buffer to match in delay, which would put
the mean near the BBPD's own threshold at the pins.

.. ---------------------------------------------------------------------------
.. 14_pfd_dead_zone.rst: dead zone of the exclusive PFD pulses
.. ---------------------------------------------------------------------------

Dead zone of the exclusive PFD pulses
=====================================

**Seen.** With up gated as up and not dn (and dn likewise), so that the kit
flops' reset overlap never reached vctl, the PFD deck gave no charge at all
for fb 20 ps late or early at tt, ss and ff, and only 25 ps of Ip at tt and
11 ps at ss for a 40 ps skew. The loss was about 12 ps at tt, 30 ps at ss
and 10 ps at ff, against a lock band of 26.7 ps.

**Cause.** A pulse as short as the phase error had to pass a NAND, two
inverters and the gates of the 48- and 64-fin steering switches. Each stage
narrowed it, so short pulses never reached full swing at the switches.

**Fix.** Both windows now open on their own flop and close together one
buffer after the later flop is set, ahead of the reset. up is the phase
error plus a short common pulse and dn the common pulse alone, so both pass
the output stages at full swing. The charge is linear within 5 % from 20 to
100 ps at tt, ss and ff. Source and sink conduct together for the common
pulse only, 32 to 68 ps (ff to ss) instead of the 129 to 259 ps reset
overlap; the aim of 15 ps is missed, because a shorter common pulse does
not pass the output chain into the switch gates. The sink follows the
source through a replica held at vctl, so the common pulse costs 0.06 ps of
net charge at tt and 0.22 ps at ss without mismatch.

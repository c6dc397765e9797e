.. ---------------------------------------------------------------------------
.. 09_loop_drift.rst: transistor loop drifting out of lock at tt
.. ---------------------------------------------------------------------------

Transistor loop drifts out of the lock band
===========================================

**Seen.** In the in-lock run of the loop bench at tt (every block on
transistors, ten reference cycles), the phase error went from +43 ps to
-125 ps, about 18 ps a cycle at first and slowing, so the output ran about
28 MHz fast while the DAC code had been set from the open-loop rate. At ff
it fell from +106 ps to +15 ps over the same ten cycles. vctl dipped to
0.21 V on every dn pulse.

**Cause.** The proportional kick Ip*R is 0.28 V, but vctl sits only about
0.15 V above the tuning device's gate-source voltage, so a dn pulse cuts the
tuning current off and its correction is clipped, while an up pulse is not.
The steering switches also dump the proportional current to the rails, so
the dump nodes share charge with vctl at every pulse, and the PFD's reset
keeps up and dn on together for 129 to 259 ps (ff to ss) every cycle, so any
difference between the source and sink currents lands on vctl for that long. Both leave a net push
that the slow tracking gain cannot remove in ten cycles. The first
comparison did not come 15 ps late as planned either, because the divider
starts on the first ring edge after its reset, so the start phase is only
known to within one ring period.

**Fix (not done yet).** Keep Ip*R inside the tuning device's linear range
(a smaller Ip with a larger tuning gain, or vctl moved up), dump the
proportional current into a replica of vctl, and take the start phase from
the first fb edge rather than from the divider release. This is the first
recorded attempt on the lock rows.

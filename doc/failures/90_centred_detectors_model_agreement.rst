.. ---------------------------------------------------------------------------
.. 90_centred_detectors_model_agreement.rst: centred detectors and the loop at ff
.. ---------------------------------------------------------------------------

Centred detectors and the model agreement at ff
===============================================

**Seen.** The reference buffer and divider fb stage of hand-sized devices
and the BBPD of hand-sized devices (failure note on the settled phase with
equal edge paths) met the detector bench's aims on seeds 1 to 16, but the
loop bench at ff missed the model agreement row, a row once met. The loop
runs were ``signoff sim signoff/ustrel.toml loop --corner C`` on
2026-12-23, schematic, in clean clones.

=================================  ==========  ==========  ==========
Design, loop figure                tt          ss          ff
=================================  ==========  ==========  ==========
Commit ea29467, model agreement    10.89 %     9.42 %      23.12 %
Commit ea29467, reference spur     -44.0 dBc   -50.8 dBc   -47.1 dBc
Commit cd28991 circuits, agreement not run     9.19 %      23.40 %
Detector bench, ea29467            2.08 ps     3.43 ps     1.74 ps
  (static phase error / net pulse) 13.49 ps    14.48 ps    13.50 ps
Detector bench, cd28991 circuits   2.89 ps     3.77 ps     2.51 ps
  (static phase error / net pulse) 14.05 ps    16.18 ps    12.57 ps
=================================  ==========  ==========  ==========

Lock, lock at every corner, spur and power were met in every run. Before
the change the CI run of commit ae9678f gave 16.3, 12.1 and 15.1 % of
model agreement.

**Cause.** At ff the transistor run corrects the +30 ps step (fb early,
dn pulses) at 0.12 of the step a cycle in the mean against 0.22 from the
dn kick that the model takes, and the -30 ps step at 0.30 against 0.24.
The former design showed the same asymmetry (0.15 and 0.28). In both new
runs a modulator code change falls inside the +30 ps step's window at its
fourth cycle. The run moves 11.5 ps there against the model's 9.9 ps, and
with the weaker dn correction after it the gap grows to 6.9 ps, 23 % of
the step. The agreement at ff rests on the PFD and proportional path's dn
correction at 20 to 30 ps, which the model holds as linear, and not on the
detectors' centring, which improved the agreement at tt and ss.

**Fix.** None kept. The reference buffer, the divider fb stage and the
BBPD went back to their kit-cell versions, and the detector bench keeps
its start fix (failure note on the detector bench's unsolved starts). The
centred detectors can come back once the model holds the dn path's gain
at ff, or the dn correction is brought to the up path's.

**Returned.** With the bias core at four times its current, the DAC's
mid-code replica at four times and the ring's base at 1792 fins (failure
note on the ring line and the bias core at four times their current), the
centred detectors came back, and the loop bench met every row at ss and ff:
model agreement 5.07 and 8.49 %, drift within 1 ps a cycle, spur -57.0
and -69.2 dBc (``signoff sim signoff/ustrel.toml loop --corner ss`` and
``--corner ff`` in a clean copy of the circuits of commit 635953e,
schematic, 2026-12-24). With the core alone at four times and the centred
detectors the agreement at ff was 17.2 %. Why the new bias moves the
agreement at ff this much was not traced; the step windows' modulator code
changes, which set the former miss, depend on the lock code, which the
bias moves. With the same design the loop bench at tt then lost lock, so
the centred detectors went back to their kit-cell versions once more
(failure note on the loop at tt with the bias core and the replica at four
times).

.. ---------------------------------------------------------------------------
.. 13_sweep_creep.rst: ring rate creeping after a change of band
.. ---------------------------------------------------------------------------

Ring rate creeping after a change of band
=========================================

**Seen.** With every setting stepped in one transient (0.4 ns to settle,
then the edges read), the rate at code 8 still moved by -0.7 MHz per ns at
band 8 and by -4.0 MHz per ns at band 31 at tt, although the first setting,
read straight after the operating point, showed none.

**Cause.** A band switch swings the drain of its unit source and couples
charge into the ring's bias line through the unit's gate capacitance. The
line sits behind its filter (and, with the bypass, behind a small
transmission gate), so it recovers slowly and the ring's current drifts
with it.

**Fix.** The ring bench runs every setting as its own transient from its own
operating point, so no switching precedes the read. The rate then moved by
0.001 to 0.015 MHz per ns at tt in the mid bands. The bench prints the worst
creep of all settings, held at 1 MHz per ns by a row of the project's own
configuration. Each setting runs in its own folder, one at a time, since a
command bench counts as one core (see the note on the ring bench's CPU).

The edge times of a run carry a numerical wobble of about 0.015 ps with a
period of some ten cycles. Over a 1.2 ns window at 8.2 GHz it read as a creep
of 2.6 MHz per ns although the mean rate did not move, so the read window
grows as the square of the rate above 6 GHz.

.. ---------------------------------------------------------------------------
.. 26_detector_operating_point.rst: mismatch seeds without a clean start
.. ---------------------------------------------------------------------------

Mismatch seeds without a clean start
====================================

**Seen.** In the first runs of the detector bench (``signoff sim`` of
2026-12-22) the charge run of seed 6 at tt stopped before its first time
point ("Transient op failed, timestep too small", trouble at a tie cell's
gate). At ss every seed ran, but seed 10 printed a net pulse of +359 ps of
Ip with vctl idle at 0.5295 V against 0.4561 V for every other seed.

**Cause.** Each charge run solves its own operating point with the sources
idle, ref and fb low. The PFD's flip-flops then hold either state at DC, so
the solver is free to settle with one of them set. Seed 10 at ss started
with up held high, which sourced Ip into vctl from the start of the window
until the fb edge reset the PFD. With the drawn offsets the solver also
failed to find any point for seed 6 at tt.

**Fix.** The nominal charge run writes its operating point, and every seed
starts from it as a ``.nodeset``, so its solution is sought next to the
idle state. The same seed 6 at tt then solved. Each
charge run also prints up and dn at its first point and fails when either
is above a tenth of the supply, so a held PFD output can never pass as a
net charge.

.. ---------------------------------------------------------------------------
.. 37_tuning_reach_mismatch.rst: band overlap lost over the mismatch seeds
.. ---------------------------------------------------------------------------

Band overlap lost over the mismatch seeds
=========================================

**Seen.** The ring mismatch run at tt (``make ring-mismatch``, the
``ring_mismatch`` bench through ``signoff sim`` on 2026-12-22, DC operating
points of the stopped ring) gives a least band overlap of 43.6 % without
mismatch, within 0.2 % of the ring bench's 43.8 %, but below the 15 % row
for 7 of the 16 seeds and below zero for 6 (worst seed -64 %), so those
parts have gaps between bands at 4 to 6 GHz. At ss the nominal overlap is
25.8 % (ring bench 25.8 %), 10 seeds fall below 15 % and the worst seed
reaches -37 %. The ff run stopped at seed 7, whose bands had all moved out
of the 4 to 6 GHz window of the bands that it swept, so ff has no figures
yet and the bench now sweeps every band. The tt and ss figures come from
the bands within 0.2 GHz of 4 to 6 GHz on the committed fit, so a seed whose
bands moved further may hide a pair that overlaps less. The same seeds show the DAC's reach in the ring's control
current at 0.31 to 0.85 of nominal, with each seed's steps spread around
its own reduced value (0.26 to 0.39 nominal steps at seed 7), so the whole
tuning gain moves with the seed. At
seed 7 the control current at band 19 code 0 is 1075 uA against 851 uA
nominal, the band step 27.1 uA against 24.5 uA, and the DAC's reach
10.9 uA against 35.4 uA (0.40 band steps against 1.44). At seed 16 the
current is 575 uA and the reach 2.03 band steps.

**Cause.** Not found. The DC sweeps of the bias block and DAC alone give the
DAC's gain on vctl within 14.8 % (one sigma) over the same seeds, so most of
the loss lies in the ring's tuning transconductor or in its bias line,
which sets the base, the band units and the tails together and moves the
control current by about 30 % between seeds. The mid-code replica is a
likely part: its 118 fins into 4 kOhm give vmid about 16 mV of offset in
one sigma against Imin's 899 fins, half the DAC's 34 mV span, and a
transconductor that leaves its linear region at that offset loses its gain
over the span.

**Fix.** Not made. The tuning path needs a DC sweep of vctl against vmid for
the worst seeds, then a replica and a ring bias line that match to a few
mV (larger devices at longer length, as for the DAC's units).

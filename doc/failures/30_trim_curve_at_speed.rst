.. ---------------------------------------------------------------------------
.. 30_trim_curve_at_speed.rst: bit weights that missed the trim's own curve
.. ---------------------------------------------------------------------------

Bit weights that missed the trim's own curve
============================================

**Seen.** The first corrector bench measured six bit weights per seed, each
bit set on top of code 32 (and code 32 against code 0 for bit 5), and gave
the logic's search a plant of raw duty plus those weights. In its run of two
seeds at tt on 2026-12-22 every chosen code landed 0.75 to 0.85 % of a
period below the plant's prediction, at 4 and 6 GHz alike, so the bench
printed 2.36 % of duty error for a search that had worked as designed. A
trim chain of seed 1 at 6 GHz then gave 48.45 % at code 26 against 50.40 %
at code 32, a change of -1.95 %, where the weights predicted -1.16 %.

**Cause.** The delay that a code step adds is not constant over the range.
At 6 GHz the steps near code 0 are 15 to 20 % smaller than the steps near
code 32 (code 2 against code 0 gave 0.51 % where bit 1 at code 32 gave
0.63 %), because the bank and its reset do not settle within a half
period. Weights taken at code 32 therefore add up wrongly for codes that
clear bit 5. The same chains driven at 1 GHz gave a range 17 % larger than
at 6 GHz, so weights from slow inputs would have missed by more.

**Fix.** The bench measures each seed's trim chain at speed at seven codes
(0, 11, 22, 32, 42, 53, 63) at 4 and at 6 GHz and interpolates linearly in
code between them. At code 26 the interpolation from codes 16 and 32 was
within 0.06 % of the chain. The largest step of this trim between
neighbouring codes (the carry into bit 5) is about 0.08 % away from the
steps around it, so the interpolation leaves out no step that matters to
the search.

**Settling.** A bit that is open leaves its bottom plate floating. From the
operating point the plates of bank b sit at 0 V while their top plate is
high, so they are pumped up over several nanoseconds and the duty at
code 32 falls from 51.7 % in the first cycle to 50.13 % after 4 ns and
50.12 % after 60 ns (trim and buffer at 6 GHz, tt). The read windows of the
ring runs fall in that tail, as described in the bench. The trim chains
start from zero (``uic``), where every plate and its top plate start low, so
their code differences settle within two cycles.

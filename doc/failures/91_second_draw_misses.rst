.. ---------------------------------------------------------------------------
.. 91_second_draw_misses.rst: misses on the second mismatch draw
.. ---------------------------------------------------------------------------

Misses on the second mismatch draw
==================================

**Seen.** On seeds 101 to 132 (``doc/mismatch_draw.rst``, runs of ``make
mismatch-draw-runs SEEDS=101-132`` on 2026-12-23, schematic) three runs
gave no figure or missed a row that CI meets on seeds 1 to 16.

- The corrector bench at ss (commit 1a70f3b) missed the detector decision
  row. 116 of its comparator decisions were still unresolved at the end of
  their window, against none at tt and ff. Some of them are the decks at
  40 mV of input, below and above the threshold, where the row expects a
  clear decision.
- The detector bench at tt and ss (commit 74d1c68) stopped on seeds 126
  and 113, whose charge runs have no operating point with either of the
  bench's settings ("trouble with node xtie_high.n_m0_g"), the stop first
  seen on seed 24 at ss (failure note on the detector bench's unsolved
  starts).
- The model bench at ff at commit bedeb52, with the detectors of
  hand-sized devices since taken back, stopped in its nominal node-noise
  deck ("Transient op failed"). Run again at commit 74d1c68 it gave every
  figure (jitter 4.81 ps at ff, bandwidth 14.45 to 14.86 MHz).

**Cause.** Not traced for the corrector bench. The comparator's decision
time at ss with the 128-fin input pair was never measured again after that
pair went in, and a slow regeneration at ss would leave decisions near the
threshold unresolved first. The detector bench's stops are its start, as
before.

**Fix.** None yet. Each stays recorded here and in the draw's report, and
none of the three is a CI row's figure.

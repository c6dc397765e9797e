.. ---------------------------------------------------------------------------
.. 95_ring_line_and_core_four_times.rst: ring line and core at four times
.. ---------------------------------------------------------------------------

The ring line and the bias core at four times their current
===========================================================

**Seen.** The ring line at four times its current on its own follower
(failure note on the ring line at four times its current, alone), with the
bias core and the Vgs reference device also at four times their current
and fins (Nn1 16, Nn2 128, Np1 and Np2 32 fins, Rcore a quarter, Nvp 32
and Nvr 64 fins), met the range aims where it finished but lost lock at ss.
Each bench ran by ``signoff sim signoff/ustrel.toml BENCH --corner C`` in a
clean copy of commit 7e39141 with the changes applied, schematic,
2026-12-23, beside up to seven other runs.

- Ring mismatch bench, seeds 1 to 16: a control current sigma of 4.89 %
  at tt and 3.94 % at ss (against 7.8 and 7.5 %); band 0 code 1 at most
  3.399 GHz at tt and 2.971 GHz at ss, band 31 code 14 at least 7.724 GHz
  at tt and 6.897 GHz at ss, above the 6.18 GHz aim. At ff it did not
  finish within its 10 minutes: each of the five nominal calibration
  transients found no operating point with the first solver setting at
  -40 C, and band 16 code 0 found none with any, at about a minute a try.
- Ring bench at ss: every row met (band 0 code 1 at 2.714 GHz, band 31
  code 14 at 7.457 GHz, overlap 36.4 %, kick ratio 0.851 to 0.998, creep
  0.18 MHz/ns).
- Loop bench at ff: locked, model agreement 14.0 %, transistor drift
  -0.28 ps a cycle, spur -45.5 dBc, power 7.52 mW.
- Loop bench at ss: the transistor run drifted -1.15 ps a cycle against the
  model, past the 1 ps limit, so ``lock_typical`` and ``lock_corners``,
  rows once met, read 0; the settling run locked and the model agreement
  was 13.8 %. The present design drifts -0.65 ps a cycle there.

**Cause.** Not traced. The ring line on the DAC line's loop at four times
its current drifted -1.26 ps a cycle at ss in the same way (failure note on
the new ring line and the loop's drift at ss), so the drift goes with the
ring line's larger current and devices rather than with the line's
reference. By hand at ff, -40 C, the calibration deck of band 16 code 0
solved its operating point in 8 s with the default solver once the bias
lines had nodesets from the bench's own DC deck, and took 3.5 minutes to
fail without them; with KLU it failed in the divider's and trim's kit cells
either way.

**Fix.** The ring line was not kept. The core at four times alone held
the loop at ss (locked, drift -0.43 ps a cycle, model agreement 12.0 %)
and took band 31 code 14 at ss to at least 6.645 GHz, but at ff the spread
fell only from 8.56 to 8.02 % and band 0 code 1 rose to 4.091 GHz, because
there the DAC's mid-code replica is the larger term (failure note on the
control current spread left at ff). The next candidate took the core, its
start-up kick (failure note on the bias core's start-up kick at four times
its current) and the Vgs reference device at four times, the replica at
four times its current and fins (Nrep 220 fins into 1 kOhm), which took
the sigma at ff to 7.40 % and band 0 code 1 to 3.949 GHz, and the ring's
base at 1792 fins, which took it to 3.730 GHz with band 31 code 14 at
least 6.604 GHz at ss. That candidate lost lock at tt and was taken back
(failure note on the loop at tt with the bias core and the replica at four
times). Each figure is from ``signoff sim`` in a clean copy
on 2026-12-23 and 2026-12-24, schematic.

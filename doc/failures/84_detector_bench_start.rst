.. ---------------------------------------------------------------------------
.. 84_detector_bench_start.rst: detector bench charge runs without a start
.. ---------------------------------------------------------------------------

Detector bench charge runs without a start
==========================================

**Seen.** With the second draw of seeds (17 to 32) the detector bench at ss
stopped at seed 24 with no operating point for its charge run, "trouble with
node xtie_high.n_m0_g", with every fallback setting, so the corner gave no
figure. Three more stops of the same kind came while the detector's edge
paths were redrawn on 2026-12-23, each on the schematic and each ending the
whole bench:

- tt and ff, seed 1, with the reference buffer and divider fb stage of
  hand-sized devices: Newton's method, gmin and source stepping and the
  transient start all ended in NaN, "trouble with node xihigh.n_m0_d".
- ss, nominal, with the BBPD of hand-sized devices: no operating point
  with or without a nodeset, at both numerics of the bench.

**Cause.** Three separate ones. The kit tie cells hold a feedback pair of
their own, and with a seed's nodesets the solve could settle on neither
side. The nodesets taken from the nominal run also covered the nodes inside
the bench's own kit cells (the static lines, drivers and logic loads), and
a hand run of the seed 1 deck at tt solved once those were left out, with
nothing else changed. At ff seed 1 solved only without any nodeset. The
nominal at ss has no solution that Newton's method reaches from the
default start, for reasons not traced, while a transient of 20 ns from
the supplies switched on settles it, with vctl within 0.1 mV of a 10 ns
run and up and dn idle at 0.07 mV.

**Fix.** In ``benches/detector.py``:

- The high and low lines come from DC sources through kit inverters, as
  in the ring bench, in place of the tie cells.
- Nodesets are placed only on top-level nets and on the nodes of the
  detector front and the DAC.
- A charge run that collapses is run again, in turn, from the nominal
  nodesets, from its own operating point, and from the settled start of
  20 ns, first at the bench's numerics and then at the fallback numerics.
  A seed that none of these solves still fails the bench.

With the old detector blocks and the tie cells replaced, the bench at ss
finished every seed from 17 to 32 (``USTREL_SEEDS=17-32 signoff sim
signoff/ustrel.toml detector --corner ss`` at commit 35e3993 with the
change to the bench, 2026-12-23, schematic). The settled start costs about
25 s of CPU a run, and it was needed once for the nominal at ss.

**Taken back.** With the kit-cell detectors back in place (failure note on
the centred detectors and the model agreement at ff), the bench with this
start stopped at ss on seed 5 of the CI seeds, whose charge run started
with dn held high (``signoff sim signoff/ustrel.toml detector --corner ss``
at commit 36e7227, 2026-12-23, schematic), so the bench went back to its
former start, which CI passes on seeds 1 to 16. The stop on seed 24 of the
second draw at ss stays open.

**Mended.** A seed whose charge run finds no operating point from the
nominal nodesets, at both numerics, now runs the same circuit once from a
supply ramp of 40 ps, with one aligned ref and fb edge pair that clears a
PFD flip-flop the ramp left set, for half a reference cycle past the
edges, and takes that run's last node voltages as the charge run's
nodesets. Only that failure starts it; a seed that solves runs exactly as
before, so the CI seeds' figures do not move, and a seed that the settled
start does not solve either still fails the bench. The bench prints how
many seeds needed it (``settled_seeds``). With it the seeds that had
stopped the bench solve: 24 and 113 at ss
(``USTREL_SEEDS=24,113 signoff sim signoff/ustrel.toml detector --corner
ss``) and 126 at tt (``USTREL_SEEDS=126,127``, the same command at tt),
each on the schematic with the bench of commit 3d51b0a on 2026-12-23. The settle
run costs about 6 s of CPU.

.. ---------------------------------------------------------------------------
.. 45_trim_operating_point.rst: segmented trim without an operating point at ff
.. ---------------------------------------------------------------------------

Segmented trim without an operating point at ff
===============================================

**Seen.** The segmented trim of the fourth attempt (see the failure note on
the trim's corner spread) was put back and the ring bench run at ff
(``signoff sim signoff/ustrel.toml ring --corner ff``, 2026-12-22). Its first
setting (band 14, code 0) found no operating point with any of the three
solver settings, as in the CI run of 2026-12-21. ngspice reported "Transient
op failed, timestep too small" with trouble at the kit inverter of the
static high line, and every node voltage of the last iteration was NaN. A
deck of that setting's fixture with only ``op`` failed in 74 s of CPU with
KLU. With the first trim in its place it solved in 4 s, by dynamic gmin
stepping.

**Cause.** The operating point failed in the solve, not for want of a DC
state. At ff the Newton iteration, dynamic and true gmin stepping, source
stepping and the transient start all diverged to NaN. With ``rshunt`` at
1e10 or 1e11 Ohm in place of the project's 1e12 the trim solved. For the new
decode described under Fix, which also fails when alone with its input held
high, the solutions at these two values differed by at most 7.5 uV at any
node, so no node is left without a DC level. What tipped the fixture
over was the decode of the fourth attempt. Its kit NOR2xp33, NAND2xp5 and
XOR2xp5 gates hold series stacks whose inner node sits between two off
devices, or between an off device and a device whose gate and drain are at
the same level, so that node is held by leakage alone. Together with the
banks' floating plates these nodes left no path to a solution from the
zero start.

The runs that point at the gates are listed below. Most were an ``op`` of
the trim alone at ff with its input held high and code 32 on kit-inverter
lines, which fails as the fixture does. Those marked fixture used the
fixture of the ring bench's first setting.

* The trim solved with all plates removed, and with the decode gates
  replaced by 1 kOhm resistors to their levels. It failed with only the
  NOR gates kept, and with only the eight NOR gates of the outer copies.
* Plain four-device NOR gates in place of the kit cells failed as well
  (fixture), so the extracted parasitics of the cells are not the cause.
* Leakers of 10 GOhm on every plate, or on every decode output, did not help.
  ``rshunt`` also reaches the stack nodes inside the gates, which those
  leakers do not.
* ``itl1=1000`` failed, and so did KLU at ``pivrel=1e-2``, ``gmin=1e-10`` and a
  run at 27 C (fixture).

Which subsets failed was erratic. The four NOR gates of either bank alone
solved where all eight failed, and feeding four NOR inputs from a separate
source at the same level made the trim solve. The failure is therefore a
matter of margin in the solver and not a single faulty device, and the first
trim, with six plain inverters, stayed on the good side of it.

**Fix.** Every decoded line is now a pass-gate mux of the buffered code
levels, with one pull device for its other state, so no decode node is left
between two off devices. The outer copies' switch gates (``sela``,
``selb``) pass the code bit or its complement on the outer segments and are
pulled low on the inner ones. ``inner`` is a two-way mux of ``code4`` on
``code5``, and ``from16``, ``to47``, ``from48`` and ``to15`` are each a pass
pair with a pull device. The decode needs 66 devices against 80 in the
kit gates. The banks, the switches and the code law are those of the fourth
attempt.

The fixture's operating point at ff was then solved with KLU at 12
settings: band 14 code 0, bands 0, 10, 12, 18, 20 and 31 at codes 0, 1, 14
or 15, band 16 with an up kick from the operating state and with a down kick
and idle drive from the settle state, and two settings with doubled wire
loads. The fourth attempt's trim failed at each of the three settings tried
(band 14 code 0, band 18 code 0 and band 16 with an up kick).

**Attempts.** The attempts of this round are listed below. The trim deck is
the one described under Trim deck, run with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Fourth attempt put back unchanged
     - Ring bench at ff stops at its first setting with all three solver
       settings.
   * - Pass-gate decode, pass devices of 32 fins and p1 stage of 16 fins
     - The trim alone solved at 20 of 20 operating points (codes 0 to 63,
       input high and low, tt, ss and ff), but the range at ff fell to
       14.36 %, so it was not kept. At ss the step was 0.467 ps and the range
       48.7 %.
   * - Pass-gate decode with the fourth attempt's sizes
     - Kept. The rows are met at every corner (next table).

**Trim deck.** The deck runs 13 codes (0, 3, 4, 15, 16, 31, 32, 33, 47, 48,
55, 56 and 63) in one transient of 1.05 ns with ideal code levels and no duty
detectors, as the fourth attempt's deck did with 27 codes. The codes hold
both ends of every segment, the steps around code 32 and the carries at
which the fourth attempt's worst steps lay (codes 3 to 4 at ss, 55 to 56 at
tt and ff). Besides the rows' figures it prints ``trim_worst_step_pct`` over
the neighbouring pairs it runs, and ``trim_down_ps`` and ``trim_up_ps``, the
reach from code 32 down to code 0 and up to code 63 in ps.

**Results.** The committed trim was run with
``signoff sim signoff/ustrel.toml dcc_trim --corner C`` on 2026-12-22, on
the schematic (transistors). Its figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step_ps
     - trim_range_pct
     - trim_monotonic
     - trim_worst_step_pct
     - Duty at code 32 (%)
     - Reach down / up (ps)
     - CPU (s)
   * - tt
     - 0.299
     - 33.29
     - 1
     - 0.96 (codes 15 to 16)
     - 49.91
     - 27.7 / 27.7
     - 96
   * - ss
     - 0.545
     - 58.76
     - 1
     - 1.77 (codes 3 to 4)
     - 52.47
     - 51.2 / 46.8
     - 85
   * - ff
     - 0.166
     - 18.14
     - 1
     - 0.52 (codes 15 to 16)
     - 49.64
     - 15.2 / 15.1
     - 96

A copy of the trim deck with a 250 ps period and a stop time of 1.3 ns was
run by hand at each corner against the same netlists (2026-12-22). It gave
the reach in the next table. It lies within 0.3 ps of the 6 GHz figures at
tt and ff, so the trim adds a delay in ps that hardly depends on the period.
At ss the reach is 1.2 ps smaller down and 3.4 ps larger up at 4 GHz. The
larger reach up is probably the reset clearing the large bank of code 63
more fully in the longer half period (not checked).

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty at code 32 (%)
     - Reach down / up (ps)
     - Reach down / up (% of 250 ps)
     - trim_step_ps
   * - tt
     - 50.04
     - 28.0 / 28.0
     - 11.2 / 11.2
     - 0.304
   * - ss
     - 50.43
     - 50.0 / 50.2
     - 20.0 / 20.1
     - 0.580
   * - ff
     - 49.87
     - 15.2 / 15.1
     - 6.07 / 6.02
     - 0.166

At ff the trim thus covers 6.0 % of a 4 GHz period each way from code 32,
against the 4.7 % that the worst raw duty error and three sigma of detector
offset need. The corrector bench, which judges this with seeded offsets,
is not built yet.

**Ring bench.** The ring bench was run with the new trim at each corner
(``signoff sim signoff/ustrel.toml ring --corner C``, 2026-12-22). Every row
was met except the kick ratio at ss (0.7716), which is open for its own
reason (the proportional source's headroom) and read the same with the
first trim. The figures match those of the first trim within the last digit
quoted elsewhere, because the trim's input stage, and with it the load on
the ring output, is unchanged. They are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest and highest rate (GHz)
     - 2.498 / 8.228
     - 2.240 / 7.212
     - 2.830 / 9.222
   * - Least band overlap (%)
     - 59.03
     - 40.10
     - 65.75
   * - Kick ratio, codes 0 and 15, both starting states
     - 0.889 to 0.983
     - 0.772 to 0.892
     - 0.951 to 1.041
   * - Worst creep (MHz/ns)
     - 0.508
     - 0.180
     - 0.532
   * - Settings, and those that needed a later solver setting
     - 40, 3
     - 44, 0
     - 40, 3
   * - CPU (min)
     - 30.5
     - 28.0
     - 32.4

At tt, band 12 code 0 solved only with the third solver setting, and two
other settings with the second. At ff three settings solved with the
second. The fixture already fell back at a few settings with the first trim
(see the failure note on the fixture's operating point).

**Other benches.** The buffer deck, which drives its buffer from the trim at
code 32, gave rising and falling edges of 7.07 and 6.34 ps at tt, 11.89 and
10.58 ps at ss and 4.54 and 4.03 ps at ff (``signoff sim``, 2026-12-22). The
model bench at ff, whose ring settings use the same fixture, ran through
with a loop bandwidth of 11.4 to 11.7 MHz, a jitter estimate of 4.82 ps and
a lock time of 4.08 us (``signoff sim``, 2026-12-22). Both agree with their
runs with the first trim.

**Open.** The trim alone at ff with its input held high by an ideal source
still failed its operating point at four of five codes tried, although it
solved with ``rshunt`` at 1e11 Ohm and every fixture setting solved. The
margin of the solve is therefore not understood in full, and a deck that
takes the operating point of the trim in a new setting should be checked at
ff. The loop bench and the run with doubled wire loads were not rerun with
this trim.

.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=======================
Ustrel design review
=======================

1. Findings
===========

The plan was reviewed by reading and hand calculation before any circuit was
drawn, a second review of the plan added R13 to R16, the review of the
first closed loop added R17 to R31, the review of the corners work added
R32 to R37, the review of the mismatch work added R38 to R45, and the
review of the release candidate added R46 to R52, and the detector
bench with the divider's own last stage added R53. Each finding below was worked through a
concrete case. The table gives the failing case, its
severity, the fix that is now in the design, and the test or run that covers
it. A finding whose cover is "not built yet" has its open part listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Codes 0 to 15 reached 1.10 band steps, a 10.5 % overlap against the
       15 % row.
     - high
     - Bands of about 200 MHz and a DAC reach of about 1.4 steps. The tuning
       resistor and the DAC resistor are of one type, so the ratio does not
       follow the resistor corner.
     - ``ring`` bench, ``band_overlap`` at tt, ss and ff: 59.0, 40.1 and
       65.7 % (signoff sim of 2026-12-21). The crossing runs are not built
       yet.
   * - R2
     - With 4.0 GHz only at band 0 code 0 at ff, band search held at mid-code
       reports failure at 250 MHz.
     - high
     - Typical range well beyond 4 to 6 GHz. The range rows are judged at
       band 0 code 1 and band 31 code 14.
     - ``ring`` bench, ``range_low`` and ``range_high`` at tt, ss and ff. The
       model's lock on the fast and slow fits is not built yet.
   * - R3
     - A target up to 152 MHz above code 8 can be given a band that cannot
       reach it.
     - high
     - Accumulator held at 7.5 codes during search, 256-cycle counts of the
       two bracketing bands, band moves at the clamp.
     - ``logic`` bench: a target midway between two bands, plus and minus
       one count, on the tt, ss and ff fits.
   * - R4
     - At full scale a first-order modulator needs code 16, which wraps to 0.
     - high
     - Accumulator clamped to 0 to 15 x 1024, modulator saturates at 15.
     - ``tests/rtl/tb_clamp.sv``: bb held high, then low, for 2000 cycles.
       The code of a first-order modulator on a rising input falls back by one
       now and then, so the test fails on a code above 15, a step of more than
       one code, a fall below the highest code minus one, or any code other
       than 15 (or 0) at the clamp.
   * - R5
     - A flop sampling fb reads 0 when fb is late, against the logic's bb = 1.
     - high
     - bb is the inverted sample.
     - ``bbpd`` deck at +20, +5, +1, -1, -5 and -20 ps, tt, ss and ff, the
       ``bbpd_skew`` deck's decisions over 81 offsets 0.25 ps apart, and the
       correction sign of the transistor loop run. The ``detector`` bench's
       ``bbpd_sign_mismatch`` row: bb = 1 at +20 ps and 0 at -20 ps for the
       nominal circuit and 16 mismatch seeds at tt, ss and ff, with the PFD
       of hand-sized devices (signoff sim of 2026-12-23, commit 5a45687).
   * - R6
     - An unfiltered bias branch adds about 4.6 ps of jitter.
     - high
     - RC filter on every bias line, 1.6 MOhm and 2 pF (50 kHz at tt,
       73 kHz at ff); the ring's line has the same pole from 400 kOhm and
       8 pF, because its resistor's noise above the pole still gave 3.1 ps
       (see the failure note on the ring's control noise).
     - ``bias`` deck, ``bias_filter`` row (at least 20 dB at 1 MHz at every
       corner), and the bias-line term of the ``model`` bench's jitter
       estimate (1.78 ps at tt).
   * - R7
     - A proportional kick that is a fixed fraction of frequency changes the
       bandwidth by 1.5 between 4 and 6 GHz.
     - high
     - Additive tuning: band current and tuning current add in the ring.
     - The ring bench reports Kv at 4 and 6 GHz, and the ``model`` bench
       prints the bandwidth at both.
   * - R8
     - Modulator quantisation gives up to 2.4 ps at the worst fraction.
     - medium
     - First-order modulator with one LSB of LFSR dither, 2.5 ps budget.
     - Dither built and its mean tested in ``tests/rtl/tb_modulator_mean.sv``.
       The ``model`` bench prints the modulator term as the worst of 64
       accumulator fractions.
   * - R9
     - The transistor loop takes 15 to 45 minutes a corner.
     - high
     - The loop starts near lock. Where it exceeds 30 minutes, two runs serve.
     - Measured: about 18 s a nanosecond on transistors, so the two-run route
       is used (section 2). In the CI run of commit ae9678f (2026-12-23,
       49.6 minutes on eight cores) the loop bench took 25 to 27 minutes of
       wall time a corner and the corrector bench 27 to 35.
       Bench times are recorded in ``doc/cpu_time.rst``.
   * - R10
     - A +5 % duty error and a 3-sigma comparator offset drive the first
       duty search to code 63.
     - medium
     - Trim range covers the raw error plus 3 sigma of offset, failure at a
       code limit.
     - Duty search built with its failure at a code limit, and its cocotb
       cases pass, including a trim that cannot reach 50 %. The ``dcc``
       bench on transistors with the RTL search over 16 seeds at tt, ss and
       ff: no search ends at a code limit (``duty_search_reaches``), the
       trim margin at 4 GHz is 6.64, 15.34 and 1.80 %
       (``duty_trim_range_4g``), and the unreachable case is flagged
       (signoff sim of 2026-12-23, commit 4ac2487).
   * - R11
     - Band search fails only beyond the ring's reach, which moves with the
       corner.
     - medium
     - Failure is defined as beyond the reach. Required cases at 120 and
       900 MHz.
     - ``logic`` bench: references of 120 and 900 MHz on each fit report
       failure within the time-out.
   * - R12
     - A forced code winds the accumulator up, and release jumps six codes.
     - medium
     - Accumulator and lock detector hold while a code is forced, reload on
       release.
     - Hold and load tested in ``tests/rtl/tb_hold_load.sv``, and the
       ``logic`` bench's forced DAC code released without lol.
   * - R13
     - The proportional path stays on during band search. At 250 MHz and a
       band 840 MHz too high, dn is on for 0.76 of each cycle and the count
       reads right for the wrong band.
     - high
     - ``prop`` has an enable that removes all proportional current, so vctl
       holds its DAC value. The sequencer must keep it low during band search
       and raise it at acquisition.
     - Enable built and held low in the ring bench, and the ``logic`` bench
       checks prop_en low during every band-search count. A transistor run of
       the free-running fb count is not built yet.
   * - R14
     - The bias filter bypass opens when bias_en rises, so band search runs on
       lines that are at most 84 % settled.
     - high
     - ``bias`` has a ``settle`` input that keeps the bypass closed after
       bias_en rises. The sequencer must hold it until the lines have settled
       and count the wait in the lock time.
     - The sequencer holds bias_settle for 128 reference cycles, and the
       ``bias`` deck's ``bias_settle`` row checks every line within 1 mV of
       its settle-state value after 341 ns (128 cycles at 375 MHz) at tt, ss
       and ff.
   * - R15
     - Binary band weights switch 15 units off and 16 on at the 15 to 16
       step, so about 9 % of parts have a gap there.
     - high
     - 31 equal band units, one per step, on a thermometer code from the
       logic.
     - Units built in ``spice/ring.sp``. ``make ring-mismatch`` runs the
       band overlap and every DAC code step over 16 seeds at tt, ss and ff
       (``doc/ring_mismatch.rst``, 2026-12-22). Not covered: 6 or more of 16
       seeds leave gaps between bands at every corner (worst -106, -59 and
       -138 % at tt, ss and ff), because the whole tuning gain moves with the
       seed (0.31 to 1.25 of nominal at tt), most likely through the mid-code
       replica's offset against the DAC span. Open in the failure note on
       the tuning reach with mismatch.
   * - R16
     - If both the detector and the logic restore the chopped polarity, the
       second duty search runs away from 50 %.
     - high
     - cmp = 1 means duty above 50 % in both swap states, restored inside
       ``duty_det``. A higher trim code gives a higher duty.
     - ``duty_det`` deck at 48.5 % and 51.5 % in both swap states. The
       ``dcc`` bench runs the RTL's chopped search against the detector
       on transistors and ends within 0.56 % of 50 % at 4 and 6 GHz at
       tt, ss and ff over 16 seeds (signoff sim of 2026-12-23, commit
       4ac2487).
   * - R17
     - The proportional kick (0.28 V) left the ring's tuning window, so a dn
       pulse cut the tuning current off and the loop gain was 1.5 times
       larger up than down.
     - high
     - DAC resistor of 0.5 kOhm with Imin near 0.7 mA and a 2.25 mV unit,
       Ip of 200 uA (Ip times R about 0.1 V), and a degenerated pair whose
       window spans about -0.15 to +0.22 V around mid-code.
     - ``ring`` bench: ``kick_up_mhz``, ``kick_down_mhz`` and the
       ``kick_ratio`` row at codes 0 and 15, gain 1.5, at tt, ss and ff
       (0.80 at ss, the least). The loop runs at this gain.
   * - R18
     - vctl followed the PTAT bias while the tuning device's threshold
       moved the other way, so the window drifted off the DAC span at ss
       and ff.
     - high
     - The tuning pair compares vctl with vmid, a replica of vctl at
       mid-code from the same bias line and resistor type.
     - ``ring`` bench at tt, ss and ff (overlap 58.9, 39.9 and 65.5 %).
       The crossing runs are not built yet.
   * - R19
     - The fitted settling deck stalled at its first reference edge.
     - high
     - A resistor between the oscillator and the kit buffer, gear, and the
       charge tolerance of 1e-16 C that lets the deck run at a 5 ps largest
       step (see R37). The repeat at 1.9 ps after a collapse is gone.
     - ``loop`` bench settling run (see section 2) at tt, ss and ff, with its
       CPU time in ``doc/cpu_time.rst``.
   * - R20
     - Ring settings were read before the ring settled, so Kv, overlap and
       presets carried a creep of 3 to 5 MHz per ns.
     - high
     - Every ring setting starts from its own operating point, and the
       worst creep is printed.
     - ``ring_creep`` row: 0.53 MHz/ns at tt, 0.51 at ss and 0.94 at ff. The
       forced-up setting at ff read 2.23 MHz/ns over the former window, a
       period wobble of 0.05 ps with vctl flat within 10 uV, so the forced
       settings are read over twice the window.
   * - R21
     - The PFD reset overlap (129 to 259 ps) put any source-sink difference
       on vctl every cycle.
     - medium
     - Both PFD pulses close together one buffer after the later flop is
       set, ahead of the reset, so source and sink conduct together for
       32 to 68 ps instead of 129 to 259 ps, and the idle current is dumped
       into a node held at vctl.
     - ``detector`` bench, ``net_pulse`` row over 16 seeds at each seed's
       settled phase: 53.5, 57.0 and 48.8 ps at tt, ss and ff against 22 ps
       (budget 6 ps), unmet and listed in ``signoff/pending``; the ``pfd``
       deck, ``pfd_linear`` row, holds the nominal circuit at gain 1 and zero
       skew, which is not the operating point in lock. The aim of 15 ps of
       common conduction is missed
       (see the failure note on the PFD's dead zone). The mismatch seeds of the detector bench are not
       built yet.
   * - R22
     - CI took 45 minutes, bounded by the loop bench at ss.
     - high
     - Ring and loop benches sweep only the bands they need. Superseded by
       R32.
     - CI wall time in ``doc/cpu_time.rst``.
   * - R23
     - Block decks that no row read were never run.
     - medium
     - Every listed deck backs a row of the project's own configuration.
     - Rows ``refbuf_edge``, ``divider_toggles``, ``bbpd_late``,
       ``bbpd_early``, ``pfd_linear``, ``pfd_kick_balance``,
       ``trim_monotonic``, ``trim_step``, ``trim_range``, ``clkbuf_rise``,
       ``clkbuf_fall``, ``duty_det_polarity`` and the three bias rows.
   * - R24
     - The spur was taken on a phase that was still drifting.
     - medium
     - Spur and power only over whole cycles once the mean residual phase
       error is under 1.5 ps, with the drift printed.
     - ``loop`` bench transistor run.
   * - R25
     - Ip, the DAC unit and Imin followed absolute temperature in volts.
     - high
     - The bias lines carry Vgs over R from a reference device, so the
       currents times a resistor of the same type are nearly flat in
       temperature.
     - ``ring`` bench kicks at tt, ss and ff. The crossing runs at -40 C and
       125 C are not built yet.
   * - R26
     - At Kv 8 to 10 GHz/V the 5 kOhm DAC resistor and Imin gave 2.0 to
       2.5 ps of vctl noise.
     - medium-high
     - 0.5 kOhm resistor, Imin near 0.7 mA, 2.25 mV unit, and a 1 MHz filter
       on the replica vmid.
     - ``model`` bench, DAC term of the jitter estimate from .noise.
   * - R27
     - The kit-flop overlap floor and separate source and sink mirrors give
       -24 to -18 dBc at mean plus three sigma.
     - high
     - The early common close keeps the reset overlap off vctl, and the sink
       gate comes from a replica of the source, switch and sink held at vctl,
       so the sink follows the source over the whole vctl range.
     - ``pfd`` deck without mismatch, ``pfd_kick_balance`` row, and the
       ``detector`` bench's ``net_pulse`` row over 16 seeds (53.5, 57.0 and
       48.8 ps at tt, ss and ff, unmet). Without mismatch the settled phase
       gives +2.6, -0.8 and +2.5 ps. Most of the spread comes from the
       PFD's kit flip-flops (failure note on the net pulse with mismatch).
   * - R28
     - The two-run route could not show the size of the correction.
     - high
     - Continuous-phase fitted oscillator checked against the transistor
       ring for up and down pulses of 20, 40 and 100 ps, and reference steps
       of +30 and -30 ps in the transistor run, judged against the kicks of
       the short pulses (see the failure note on the loop bench's kicks).
     - ``loop`` bench (see section 2).
   * - R29
     - The CPU plan of the ring and loop benches did not close.
     - high
     - Ring bench sweeps only the bands that reach 4 to 6 GHz plus the range
       ends. Superseded by R32.
     - Wall times in ``doc/cpu_time.rst``.
   * - R30
     - No top-level netlist existed.
     - medium
     - ``spice/ustrel_core.sp`` holds ``ustrel_front`` and ``ustrel_core``,
       included by the loop decks.
     - ``loop`` bench.
   * - R31
     - The bias filter's bypass conducted in the operating state.
     - high
     - The bypass gate is inverted, so the filters are in circuit while en
       is high and settle is low.
     - ``bias`` deck at tt, ss and ff: ``bias_filter``, ``bias_settle`` and
       ``bias_line_drop`` rows. The drop row was added after leakage through
       the filter resistor cut the proportional current to a third at ss.
   * - R32
     - CI took 6017 s of its 7200 s. Command benches ran three ngspice runs
       at once while counted as one core, and the loop bench cost about
       100 CPU-minutes a corner.
     - high
     - A CPU budget per bench, one ngspice run at a time for every command
       bench but the loop bench (two), a single transistor run of 14
       cycles, a settling run of 48 cycles at a 5 ps step, a sweep of the
       two bands around the target, a skew deck that loads the detector's
       inputs with the PFD's flip-flops alone, and cheaper block decks.
     - ``doc/cpu_time.rst`` (plan against measured) and the CI run's wall
       time in the README: 2309 s in the CI run of commit 1340341. The ring
       bench, the BBPD skew deck, the PFD deck and the loop bench stay over
       their budgets, with the reasons there.
   * - R33
     - The trim's range at 4 GHz and ff (about 7 % of a period) may not
       cover the raw duty error plus three sigma of detector offset.
     - high
     - The detector's input pair is four times wider (128 fins) with
       40 fF on each comparator gate, and its chopper switches have 8 fins,
       so its offset fell to 0.48 % of duty in one sigma at ff (see the
       failure note on the duty error left by the chopper). The trim row
       is judged at 4 GHz.
     - ``dcc`` bench, ``duty_trim_range_4g``: 1.80 % of margin at ff and
       4 GHz over the worst raw error of 2.51 % and three sigma of offset
       (signoff sim of 2026-12-23, commit 4ac2487).
   * - R34
     - When the bypass opens after the settle wait, the lines sit about
       15 mV off their operating-state values at ss, which no bench saw.
     - medium
     - The ring bench also reads its kicks from the lines held at their
       settle-state values. The ratio is 0.7716 at ss code 15 from there
       (0.8006 from the operating state), because vctl sits 8 mV higher
       and the proportional source loses headroom. A smaller DAC-line
       resistor with a larger capacitor did not raise it (0.7716), so the
       row is open.
     - ``ring`` bench, ``kick_ratio`` row from both starting states: 0.876
       at ss with the DAC line's own reference (signoff sim of 2026-12-22,
       commit cce38df), met.
   * - R35
     - The DAC's binary 7-to-8 step has about 0.8 LSB of sigma and can be
       non-monotonic at three sigma, where the loop dithers.
     - high
     - 15 equal thermometer units of 20 fins at 240 nm, decoded by a
       32-switch PMOS tree in the current path, so every step is one unit
       (unit sigma 8.9 % at tt). The units' code-dependent gate leakage
       costs about 10 % of the reach at DC.
     - ``make ring-mismatch``: the 7-to-8 step over 16 seeds is 0.15 to
       1.69, 0.49 to 1.42 and -0.09 to 1.95 LSB at tt, ss and ff, the last
       with the replica's leakage shift. The ``model`` bench scales the
       modulator term by the worst step around the operating code over 16
       seeds (1.51 at tt, 3.05 ps), so the jitter estimate at tt is 5.15 ps,
       unmet and listed in ``signoff/pending`` (signoff sim of
       2026-12-22).
   * - R36
     - The PFD's common pulse against source and sink mismatch may reach
       about 19 ps of net pulse at ss at three sigma.
     - medium
     - A full-size replica and a shorter common pulse were tried and not
       kept, because the PFD's own timing mismatch carried most of the
       spread. The PFD of hand-sized devices (R43) took that part to about
       1 ps in one sigma. In lock at ss the reset pulse is 58 ps and the up
       and dn pulses 22 and 31 ps (nominal charge run, hand rerun), and the
       proportional path is now the largest part of the spread (4.6 ps in
       one sigma at ss).
     - ``detector`` bench, ``net_pulse`` row: 15.83, 19.99 and 14.29 ps at
       tt, ss and ff against 22 (signoff sim of 2026-12-23, commit
       5a45687).
   * - R37
     - The loop decks stopped with "timestep too small" near lock at ff, a
       chance per edge near the BBPD's threshold.
     - high
     - Cause: ngspice's default charge tolerance (1e-14 C) exceeds the
       charge on any node, so the step is never cut by its error and the
       StrongARM's Newton iteration went non-finite. The settling deck runs
       at 5 ps with 1e-16 C, the transistor deck with the default
       tolerance at 2 ps, and 1 ps above the nominal supply (ff), where at
       2 and 1.5 ps the skew deck stopped. The skew deck sweeps, at each
       corner, the steps that the loop decks take there.
     - ``bbpd_skew_sweeps`` and ``bbpd_skew_monotonic`` rows at tt, ss and
       ff, and the ``loop`` bench at ff in CI; all met in the CI run of
       commit 1340341.
   * - R38
     - ``lock_corners``, ``ref_spur``, ``model_agreement`` and ``jitter``,
       met in the CI run of commit 1340341, missed after the thermometer DAC,
       the segmented trim, the wider clock buffer and the fb pad landed
       together, and were moved to ``signoff/pending``.
     - high
     - The causes are R39, R40 and R42, each mended on its own. Changes
       that touch the loop land one at a time with the loop bench rerun at
       ss and ff.
     - CI run of commit 566542f: ``lock_corners``, ``ref_spur`` and
       ``model_agreement`` met at tt, ss and ff again, ``jitter`` at 5.01 ps
       at tt. ``loop`` and ``model`` benches, signoff sim of 2026-12-23
       (commit 93595ff) and the CI run of commit 15034bd: all four met at
       every corner they name, jitter 4.20 ps at tt, and none is on
       ``signoff/pending``.
   * - R39
     - The settling run wound the integral up by about one LSB on the
       acquisition KI and ended outside the lock band at ss (-32.5 ps), and
       it switched to the tracking KI at a cycle set by the bench.
     - high
     - A gain schedule in the logic (``ustrel_gain_schedule``, shared by
       ``ustrel_ctrl`` and the co-simulated integral path): each acquisition
       and band move starts on the tracking KI, rises to the acquisition KI
       after 24 cycles of one sign and halves at each later change of bb.
       The settling run co-simulates it, starts from the operating point
       at the code where its fitted oscillator was measured, and runs for
       the model's slowest settle plus the judged window, at most 96 cycles.
     - ``loop`` bench settling run, signoff sim of 2026-12-23 (commit
       93595ff): locked at tt (-5.3 ps over the last 16 cycles, settled
       within 13.3 ps at cycle 35, overshoot 20.0 ps), ss (-15.7 ps, cycle
       87, 18.9 ps) and ff (-18.2 ps, cycle 74, 28.2 ps); each lands within
       0.3 of a code of its preset, but none settles within 32 cycles and
       the ff overshoot exceeds 20 ps (failure notes on the settling run's
       length and its preset). Model cases in
       ``tests/test_loop_model.py`` and lock time with the DAC gain at plus
       and minus 9 and 44 % in the cocotb cases (at most 4.59 us).
   * - R40
     - The transistor run's preset was extrapolated three codes from one
       open run with the nominal code step, so it drifted by +6.7 ps a cycle
       at ff and left the lock band.
     - high
     - Rate runs at the two codes around the preset, each read until its
       rate creeps less than 0.2 MHz a ns, give an interpolated preset, and
       the run starts from the operating point at that code. The cycles
       before the first step are compared with the model on the run's own
       codes, with the code step, the code's arrival and the PFD's offset
       taken from the run's own cycles, against 1 ps a cycle, and the check
       gates the lock flag. Each reference step is judged on its own
       response.
     - ``loop`` bench transistor run, signoff sim of 2026-12-23 (commit
       93595ff): in band at tt, ss and ff (worst 8.5, 7.9 and 2.0 ps), spur
       -48.8, -44.8 and -43.6 dBc, model comparison 9.3, 10.2 and 13.9 %,
       drift -0.55, -0.65 and -0.01 ps a cycle, locked at every corner
       (failure notes on the transistor run's start point, its drift, the
       drift model's code step and the second step check).
   * - R41
     - With 16 mismatch seeds the least band overlap over 4 to 6 GHz was
       -106, -59 and -138 % at tt, ss and ff, and the ring's control
       current moved by -32 to +26 %.
     - high
     - DC sweeps on seeds 7 and 16 traced the lost reach to the DAC line,
       whose current sets the DAC's span and the tuning pair's common
       level, and the ring current to a 10-fin share of the bias resistor.
       The DAC line has its own self-biased reference (R42), the ring line
       its own follower and resistor, and the tuning mirror is 1 to 1.875.
       Every control device of the ring is twice its former size, so the
       band units are 56 fins (about 7 % in one sigma), and the base is
       1856 fins.
     - ``ring_mismatch`` bench in CI, signoff sim of 2026-12-23 (commit
       8be9927): least overlap 19.1, 3.9 and 18.2 % at tt, ss and ff, band
       0 code 1 at most 3.44, 2.97 and 3.99 GHz and band 31 code 14 at
       least 7.35, 6.16 and 7.95 GHz over the seeds, so every row is met;
       the low end at ff has 0.2 % of margin, because the ring line's
       current still spreads about 7.5 % in one sigma against 5 (failure
       note on the ring line and the DAC level).
   * - R42
     - With the modulator term taken at the worst DAC step over 16 seeds
       the jitter estimate at tt was 5.15 ps. The DAC's gain moved 14.8 %
       in one sigma, mostly from a single-fin PTAT mirror.
     - high
     - A DAC line with its own self-biased Vgs/R reference, a start-up and a
       620-fin diode, and DAC units at 480 nm: gain sigma 1.86 % at tt.
       Ring stages three times wider gave 4.39 to 4.48 ps but missed the
       creep row, so they were not kept. The ring's control path at twice
       its devices, the ring line's filter at 32 pF and the proportional
       path at 260 uA (bandwidth 11.8 MHz at tt) took the estimate to
       4.30 ps.
     - ``model`` bench in the CI run of commit 15034bd: 4.20 ps at tt (4.07
       at ss, 4.59 at ff), DAC gain sigma 1.86 % at tt. The ``ring`` bench met every row at
       tt, ss and ff on commit 8be9927, the kick ratio at least 0.851.
   * - R43
     - Over 16 seeds the net pulse in lock is 53.4, 57.1 and 48.6 ps at tt,
       ss and ff against 22, from the PFD's kit flip-flops.
     - high
     - The PFD is built from hand-sized devices: its own master-slave
       flip-flops, a common close gate that ends both windows together, a
       reset three stages later, and output chains, with four times or more
       the fins of the kit cells on every edge that reaches up or dn (see
       the failure note on the net pulse with mismatch). The StrongARM stays
       the loop's only threshold, and the PFD's inputs load ref and fb as
       the kit clock pin did.
     - ``detector`` bench at tt, ss and ff (signoff sim of 2026-12-23,
       commit 5a45687, 16 seeds): ``net_pulse`` 15.83, 19.99 and 14.29 ps
       against 22 (sigma 4.2 to 4.6 ps), ``static_phase_error`` 7.67, 7.38
       and 7.13 ps against 8, sign met at every seed. The ``loop`` bench
       with this PFD met every row at tt, ss and ff with single and doubled
       wires (``make wire-doubled-runs`` at commit ab28df5).
   * - R44
     - The corrector bench stopped at tt (a read window of one period) and
       at ff (no operating point with the segmented trim), so the duty rows
       are measured at ss alone.
     - high
     - Every read window is found from its own wave's edges and holds two
       whole periods, the ring runs use the ring bench's static drivers,
       and the bench probes the ring to within 1 % of its target rate
       before its runs. The detector was then resized (R33).
     - ``dcc`` bench at tt, ss and ff, ``duty_cycle``: 0.325, 0.295 and
       0.305 % at 4 GHz and 0.333, 0.555 and 0.428 % at 6 GHz over 16
       seeds, with every duty row met (signoff sim of 2026-12-23, commit
       4ac2487).
   * - R45
     - The ``model_agreement`` row's text spoke of a 1/e decay time, while
       the loop bench measures the largest gap between model and run after
       the +30 and -30 ps steps in % of the step.
     - low
     - The locked row's text now describes what the bench measures. The
       limit is unchanged.
     - ``loop`` bench, ``model_agreement`` row.
   * - R46
     - The settling run's phase error after cycle 40 holds a pattern from
       the DAC's one-LSB steps, 3.3 ps rms in 1 to 100 MHz at tt and 4.6 to
       6.1 ps at ff, against a modulator term of 2.73 and 3.55 ps taken with
       the accumulator held. With the integral path running the term would
       take the tt estimate to about 4.8 ps, and the largest in-band tone is
       -22 to -25 dBc at 6 GHz.
     - high
     - Not mended yet. The modulator term is to be taken with the integral
       path running, at the worst fraction and DAC step, checked against
       the settling run's tail, and the modulator chosen on the model at
       every corner to lower the tones.
     - Not built yet (``modulator_tones`` in ``signoff/pending``).
   * - R47
     - On seeds 17 to 32 the net pulse read 22.45 ps at tt against 22 and
       the static phase error 7.94 ps against 8. The settled phase's mean
       moved from -0.4 ps at ss to 4.4 ps at ff, because the BBPD's own
       threshold scales with gate delay while the reference buffer's kit
       cells and the divider's fb buffer with its pad did not.
     - high
     - Not mended. A reference buffer and divider fb stage of hand-sized
       devices with equal output stages and a BBPD of hand-sized devices at
       twice the kit cells' fins centred the settled phase within 1.2 ps and
       met both aims on seeds 1 to 16 (static phase error 2.08 to 3.43 ps,
       net pulse 13.5 to 14.5 ps, detector bench at commit ea29467), but the
       loop bench at ff then missed the model agreement row (23.1 %), with
       and without the BBPD's final sizing, so the change was taken back
       (failure notes on the settled phase with equal edge paths and on the
       centred detectors and the model agreement at ff). With the bias of
       the second R48 attempt they met the aims again in CI (static phase
       error 2.08, 3.43 and 1.74 ps, net pulse 13.48, 14.46 and 13.49 ps)
       and the loop bench at ss and ff, but the loop bench at tt lost lock,
       and the change was taken back again (failure note on the loop at tt
       with the bias core and the replica at four times). That loss of lock
       was the bench's: its retry at 1 ps ran against rate runs at 2 ps.
       With the retry mended the same design locked at tt (drift -0.21 ps a
       cycle, model error 10.5 %; failure note on the retried transistor
       run against rate runs at another step). In a CI run of it on a
       clean clone (commit 0f93696, not on main, 2026-12-24) the detector
       bench gave static phase error 2.08, 3.43 and 1.74 ps and net pulse
       13.48, 14.46 and 13.50 ps, and the loop locked at every corner, but
       it is not landed yet because of the ring and model benches at ff
       (R48).
     - ``detector`` bench in CI, rows met on seeds 1 to 16 as before. The
       draw of seeds 101 to 132 is in ``doc/mismatch_draw.rst``.
   * - R48
     - On seeds 17 to 32 band 0 code 1 reached 4.377 GHz at ff against
       4.0. The ring's control current spreads 7.5 to 8.6 % in one sigma
       against 5 %.
     - high
     - Not mended. A split by part at tt put the spread in the ring line,
       whose follower takes its gate from the shared reference node (core
       4.0 % and shared reference 3.1 % enter there) and whose 160-fin
       diode adds 4.5 %. The ring line on the DAC line's own reference
       loop at four times its current halved the spread and met both
       3 % aims on seeds 1 to 16, but the ring bench's held kick at ff had
       no operating point with it (R50), so the change was taken back
       (failure notes on the ring control current spread, the low end with
       the new ring line and the replica's share). Later attempts, each
       taken back: the ring line on the DAC line's loop once the held kick
       solved (the loop drifted -1.26 ps a cycle at ss); the base alone at
       1728 fins (band 31 code 14 at 5.885 GHz at ss); the ring line at four
       times on its own follower, alone and with the bias core at four times
       (the loop drifted -1.15 ps a cycle at ss); and the bias core, its
       kick and the DAC's replica at four times with the base at 1792 fins,
       which met both aims (3.730 GHz at ff, 6.604 GHz at ss) and the loop
       at ss and ff but lost lock at tt (failure notes on the new ring line
       and the loop's drift at ss, the low end with the base alone, the ring
       line at four times alone, the ring line and the core at four times,
       the core's kick, and the loop at tt with the new bias). The loss of
       lock at tt came from the bench's retry at 1 ps against rate runs at
       2 ps; with the retry mended that design locked at tt (failure note on
       the retried transistor run against rate runs at another step). At
       ff, -40 C, its operating points then needed the DC start at most
       ring settings, so that the ring bench outran its time-out; the cause
       was KLU's Newton steps wandering past ngspice's 1 uV voltage
       tolerance, and KLU at 10 uV, tried second, solved them (failure note
       on the ring bench's operating points with the bias core at four
       times). The CI run of that design on a clean clone (commit 0f93696,
       not on main, 2026-12-24) met both aims (band 0 code 1 at most
       3.730 GHz at ff, band 31 code 14 at least 6.604 GHz at ss) and
       locked the loop at every corner (drift -0.21, -0.54 and 0.04 ps a
       cycle, model error 10.5, 5.1 and 8.5 %), but ended in SIGNOFF FAIL
       after 62.5 minutes: the ring bench at ff quoted ngspice's words for
       a held transient without an operating point (mended since), its
       creep at band 14 code 15 up read 1.25 MHz/ns against 1, a numerical
       effect of the 1.5 ps step at 7.58 GHz, and the model bench at ff
       stopped on its first ring setting (mended since). The kick
       settings' step and a CI run within the time aim are the next
       step, so the design stays out of the product for now.
     - ``ring_mismatch`` bench in CI: the rows hold on seeds 1 to 16 with
       0.2 % of margin at ff. The draw of seeds 101 to 132 is in
       ``doc/mismatch_draw.rst``.
   * - R49
     - At ss seed 24 of seeds 17 to 32 had no operating point in the
       detector bench ("trouble with node xtie_high.n_m0_g"), so the corner
       gave no figure.
     - medium
     - Mended in the detector bench. A first try (static lines from DC
       sources through kit inverters, nodesets only on the blocks under test
       and a chain of fallback starts) left seed 5 of the CI seeds with dn
       held high at ss and was taken back. Now a seed whose charge run has no
       operating point from the nominal nodesets runs once from a supply
       ramp and one aligned edge pair, and its last point gives the
       nodesets; seeds 24 and 113 at ss and 126 at tt then solve (signoff
       sim with ``USTREL_SEEDS``, 2026-12-23, schematic; failure note on the
       detector bench's unsolved starts). A seed that solves runs as before,
       and a seed without an operating point from either start still fails
       the bench.
     - ``detector`` bench in CI on seeds 1 to 16; seeds 24, 113 and 126 by
       hand as above. The draw of seeds 101 to 132 in
       ``doc/mismatch_draw.rst`` predates the settled start.
   * - R50
     - The ring bench at ff with doubled wires reaches band 14 code 15 with
       dn held, which has no operating point with any solver setting; the
       solve ends with NaN at vctl.
     - medium
     - Mended in the ring bench. The held state exists: a transient of the
       same fixture settles vctl at 0.259 V within 5 ns, so the failure is
       the operating point's start, not the circuit's. A driven setting that
       no solver setting starts now runs that held transient first and takes
       its last node voltages as nodesets; at ff band 14 code 15 held down
       then reads 4.859 GHz with a creep of 0.02 MHz/ns, and a setting that
       solved before gives the same rate to six figures (hand runs of the
       ring fixture, 2026-12-23, schematic; failure note on the ring kick
       run without an operating point). ``make wire-doubled`` has not been
       rerun at ff since.
     - ``ring`` bench in CI at every corner; the doubled-wire run at ff is
       still to come (``wire_doubled`` in ``signoff/pending``).
   * - R51
     - The settling run's preset and its printed model error use the
       sweep's average code step, 21 % below the local step at ff.
     - low
     - Not mended yet. The step checks already use the local step.
     - ``loop`` bench; the settling run's lock rows are met at every corner
       with the preset as it is.
   * - R52
     - The lock transient and tuning curve plots come from runs before the
       present PFD and control lines, and a comment in the corrector bench
       gave the mismatch as 25 mV times the root of the fins.
     - low
     - The comments of the mismatch draw, the corrector, detector and model
       benches now say 25 mV over the root of the fins. The plots are not
       regenerated yet.
     - Not covered by a run; the plots' sources are named in README
       section 2.
   * - R53
     - With q4 from div16 itself the static phase error read 11.5 ps at
       ss.
     - high
     - Equal hand-sized reference and fb paths, and a delay pair ahead of
       q4 that keeps the loop's pulse timing.
     - ``detector`` and ``loop`` benches.

Two rules came out of the first review without a finding of their own. Every
sequencer state has a time-out that sets a failure bit, which the logic has,
and a mismatch figure is the worse of the worst seed and the mean plus three
sigma, which waits for the detector and corrector benches.

2. Closed loop on transistors
=============================

The whole IP on transistors costs 20 to 25 s of CPU per simulated ns, so
100 reference cycles would take over half an hour a corner. The loop bench
therefore uses the two runs that the specification allows, and every figure
it prints names its run. Both are plain decks in ``benches/``
(``loop_settling.sp`` and ``loop_transistor.sp``) that include
``spice/ustrel_core.sp`` and a small ``loop.inc`` that the bench writes with
the band, the presets, the initial conditions and the stimuli. Both start
from the operating point of the analog blocks at the corner, with the
filtered lines preset against the start-up kick of the devices' internal
nodes. The runs are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - Content
   * - ring sweep
     - One probe setting (band 16, code 8) places the target's band, then
       the two bands around 6.0 GHz are read at codes 0 and 15, moving by
       one band while they do not bracket it. The band kept is the nearer
       at mid code, as band search keeps it.
   * - pulse check
     - Up and down proportional pulses of 20, 40 and 100 ps on the
       transistor ring and on the fitted oscillator; the phase each moves
       must agree within 20 %. The slope of the moved phase against the
       width gives the kicks that the model and the step checks use, and
       1.5 ns steps give the vctl levels and the control pole of the fit.
   * - settling run
     - Reference path, detectors, proportional path, DAC and bias on
       transistors (``ustrel_front``), the ring and divider replaced by a
       continuous-phase quadrature oscillator fitted to the ring at this
       corner, with the control pole ahead of it, 48 cycles from a 100 ps
       phase error, at the proportional gain of 1.5. It gives the lock flag
       over the last 16 cycles, and its first 24 cycles are compared with the
       model started from the same error (``settling_model_error_pct``).
   * - transistor run
     - Every block on transistors (``ustrel_core``) with the integral path
       co-simulated, started in lock with the start phase taken from the
       first fb edge of a short open run. It gives the count, the lock band,
       the spur and the power over three cycles, then takes a +30 ps and a
       -30 ps reference step with the integral path held. The model, run
       with the run's own DAC codes and a lock code fitted to the cycles
       before the first step, gives the baseline that each step's
       correction is judged against (within a factor of two of the kick's,
       keeping its sign) and the response that the run is compared with
       (``model_error_pct``).

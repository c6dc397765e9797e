.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=======================
Ustrel design review
=======================

1. Findings
===========

The plan was reviewed by reading and hand calculation before any circuit was
drawn, and a second review of the plan added R13 to R16. Each finding below
was worked through a concrete case. The table gives the failing case, its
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
     - ``ring`` bench, ``band_overlap`` at tt, ss and ff: met at tt and ff,
       0.9 % at ss (open, see the failure notes). The crossing runs are not
       built yet.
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
     - Not built yet (band search and its cocotb cases).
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
     - ``bbpd`` deck at +20, +5, +1, -1, -5 and -20 ps, tt, ss and ff, and the
       correction sign of the transistor loop run. The 16-seed detector bench
       is not built yet.
   * - R6
     - An unfiltered bias branch adds about 4.6 ps of jitter.
     - high
     - RC filter at 100 kHz on every bias line.
     - Filter built in ``spice/bias.sp``. Its .noise term is not built yet.
   * - R7
     - A proportional kick that is a fixed fraction of frequency changes the
       bandwidth by 1.5 between 4 and 6 GHz.
     - high
     - Additive tuning: band current and tuning current add in the ring.
     - The ring bench reports Kv at 6 GHz. The model's bandwidth at 4 and
       6 GHz is not built yet.
   * - R8
     - Modulator quantisation gives up to 2.4 ps at the worst fraction.
     - medium
     - First-order modulator with one LSB of LFSR dither, 2.5 ps budget.
     - Dither built and its mean tested in ``tests/rtl/tb_modulator_mean.sv``.
       The model's jitter over 64 fractions is not built yet.
   * - R9
     - The transistor loop takes 15 to 45 minutes a corner.
     - high
     - The loop starts near lock. Where it exceeds 30 minutes, two runs serve.
     - Measured: about 18 s a nanosecond on transistors, so the two-run route
       is used (section 2). Bench times are recorded in ``doc/cpu_time.rst``.
   * - R10
     - A +5 % duty error and a 3-sigma comparator offset drive the first
       duty search to code 63.
     - medium
     - Trim range covers the raw error plus 3 sigma of offset, failure at a
       code limit.
     - Not built yet (duty search and corrector bench).
   * - R11
     - Band search fails only beyond the ring's reach, which moves with the
       corner.
     - medium
     - Failure is defined as beyond the reach. Required cases at 120 and
       900 MHz.
     - Not built yet (cocotb cases).
   * - R12
     - A forced code winds the accumulator up, and release jumps six codes.
     - medium
     - Accumulator and lock detector hold while a code is forced, reload on
       release.
     - Hold and load tested in ``tests/rtl/tb_hold_load.sv``. The register
       block and its cocotb case are not built yet.
   * - R13
     - The proportional path stays on during band search. At 250 MHz and a
       band 840 MHz too high, dn is on for 0.76 of each cycle and the count
       reads right for the wrong band.
     - high
     - ``prop`` has an enable that removes all proportional current, so vctl
       holds its DAC value. The sequencer must keep it low during band search
       and raise it at acquisition.
     - Enable built and held low in the ring bench. The sequencer and a
       transistor run of the free-running fb count are not built yet.
   * - R14
     - The bias filter bypass opens when bias_en rises, so band search runs on
       lines that are at most 84 % settled.
     - high
     - ``bias`` has a ``settle`` input that keeps the bypass closed after
       bias_en rises. The sequencer must hold it until the lines have settled
       and count the wait in the lock time.
     - Input built. The sequencer and a settling run on the bias at every
       corner are not built yet.
   * - R15
     - Binary band weights switch 15 units off and 16 on at the 15 to 16
       step, so about 9 % of parts have a gap there.
     - high
     - 31 equal band units, one per step, on a thermometer code from the
       logic.
     - Units built in ``spice/ring.sp``. The overlap run with fixed mismatch
       seeds, and the DAC's 7 to 8 step, are not built yet.
   * - R16
     - If both the detector and the logic restore the chopped polarity, the
       second duty search runs away from 50 %.
     - high
     - cmp = 1 means duty above 50 % in both swap states, restored inside
       ``duty_det``. A higher trim code gives a higher duty.
     - ``duty_det`` deck at 48.5 % and 51.5 % in both swap states. The
       corrector bench with the RTL search is not built yet.

Two rules came out of the first review without a finding of their own. Every
sequencer state has a time-out that sets a failure bit, and a mismatch figure
is the worse of the worst seed and the mean plus three sigma. Neither is built
yet.

2. Closed loop on transistors
=============================

A 2 ns slice of the whole IP on transistors costs about 36 s of CPU at tt, so
100 reference cycles would take over an hour a corner. The loop bench
therefore uses the two runs that the specification allows, and every figure
it prints names its run. Neither run gives lock yet: the in-lock run drifts
out of the lock band and the settling run stalls at its first reference
edge at tt and ff (see the failure notes).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - Content
   * - in-lock run
     - Every block on transistors with the integral path co-simulated, ten
       reference cycles started near lock with fb 15 ps late. It gives the
       count of 16, the sign of the first correction, the spur and the power.
   * - settling run
     - Reference path, detectors, proportional path, DAC and bias on
       transistors, the ring and divider replaced by an oscillator fitted to
       the ring's measured line at the chosen band, 100 cycles from a 100 ps
       phase error. It gives the lock flag and the settled phase error.

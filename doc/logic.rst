.. ---------------------------------------------------------------------------
.. logic.rst: control logic ustrel_ctrl, its states and registers
.. ---------------------------------------------------------------------------

=======================
Ustrel control logic
=======================

1. Function
===========

``ustrel_ctrl`` is synchronous to the reference clock ``clk`` and has an
asynchronous active-low reset ``rst_n``, which is released inside the block
through two flops. It starts the bias, selects the ring band by counting
``fb_clk``, closes the bang-bang integral path, reports lock and loss of
lock, and trims the output duty cycle. Every analog control except
``dac_code`` leaves the block through a flop. The ``rtl/`` folder holds one
module a file, as listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Function
   * - ``ustrel_ctrl``
     - Top level, reset synchroniser, output flops and code overrides
   * - ``ustrel_sequencer``
     - State machine, time-outs, band hops, failure bits, sticky ``lol``
   * - ``ustrel_band_search``
     - Binary band search and the 256-cycle counts of the two nearest bands
   * - ``ustrel_fb_counter``
     - Gray counter of ``fb_clk`` edges, synchronised into the ``clk`` domain
   * - ``ustrel_accumulator``
     - 14-bit integral accumulator clamped to 0 to 15360
   * - ``ustrel_modulator``
     - First-order error-feedback modulator to 4 bits, one LSB of LFSR dither
   * - ``ustrel_lock_detect``
     - Lock and loss of lock over 64-cycle windows
   * - ``ustrel_duty_search``
     - Two binary searches of ``dcc_code`` with the comparator swapped
   * - ``ustrel_registers``
     - Register write port, read multiplexer and reset values

2. Sequencer
============

The sequencer steps through the states in the next table. The state number
is read in the status register. Every state that waits for an event ends on
a cycle count, and a time-out sets ``fail_timeout``.

.. list-table::
   :header-rows: 1
   :widths: 6 12 44 38

   * - Code
     - State
     - Outputs and action
     - Exit
   * - 0
     - reset
     - Bias and ring off
     - Next cycle
   * - 1
     - bias
     - ``bias_en``, ``ring_en`` and ``bias_settle`` high, so the bias filter
       is bypassed while the lines settle
     - After 128 cycles (341 ns at 375 MHz)
   * - 2
     - search
     - ``bias_settle`` and ``prop_en`` low, accumulator loaded with the
       search code every cycle
     - Search done, or failure beyond the ring's reach, time-out 2048 cycles
   * - 3
     - acquire
     - ``prop_en`` high, accumulator on the gain schedule, band hop at the
       clamp
     - Lock detected, time-out 4096 cycles
   * - 4
     - track
     - Tracking KI, ``locked`` high
     - After 64 cycles, to duty (or to ready once the duty is calibrated)
   * - 5
     - duty
     - Duty search running, loop in tracking
     - Search done, time-out 4096 cycles
   * - 6
     - ready
     - ``ready`` high
     - Loss of lock with relock enabled
   * - 7
     - fail
     - ``fail`` high, loop left closed on tracking KI in its last band
     - Restart bit or reset

A loss of lock in track, duty or ready sets the sticky ``lol``. With relock
enabled the sequencer then returns to the band search. The duty search runs
once after each restart, and a later relock goes from track straight to
ready.

3. Band search
==============

During the search the accumulator is held at 7680 (7.5 codes), so the
modulator alternates codes 7 and 8, and the proportional path is off. After
every band change the search waits 8 cycles before it counts. Each count
takes the difference of two samples of the ``fb_clk`` edge counter, which
runs in its own domain as a Gray code and reaches ``clk`` through two flops,
so both samples carry the same latency.

A binary search over the five band bits comes first. Each step counts 32
reference cycles, and a band that gives fewer than 32 ``fb_clk`` edges is
too slow, so its trial bit is kept. The result and the band above it are
then counted for 256 cycles each, and the band whose count lies nearer 256
is kept. If that band is 0 and still fast, or 31 and still slow, it is
counted again with the accumulator at code 1 (1024) or code 14 (14336). A
count above 256 at band 0 or below 256 at band 31 in that recheck sets
``fail_range``, and otherwise acquisition starts from the recheck code.

Acquisition normally starts from a code estimated from the two 256-cycle
counts. The kept count's distance from 256, divided by the difference of
the two counts, is the offset from 7.5 codes in band steps, and a band step
is taken as 10 codes because the DAC reaches about 1.43 band steps in 15
codes. The start code is therefore within about one code of the target,
which keeps the first frequency error inside the range that the
proportional path holds with a phase error below half a reference period.
Beyond that range the bang-bang decisions take the wrong sign, since the
PFD holds the phase where the BBPD has already wrapped. The division takes
21 cycles, so a search takes 756 cycles without a recheck and 1000 with
one, which is 3.0 us and 4.0 us at 250 MHz.

4. Integral path and band hops
==============================

The accumulator adds ``bb`` decisions with a KI set by the gain schedule
(``ustrel_gain_schedule``), clamped to 0 and 15360 so the modulator never
needs code 16. The same module serves ``ustrel_ctrl`` and the integral path
``ustrel_integral`` that the loop decks co-simulate, so the settling run
shows the product's own schedule.

Every acquisition and every band move starts on ``ki_track``, because each
of them loads the accumulator and a load restarts the schedule. The
schedule raises KI to ``ki_acquire`` once ``bb`` has held one sign for 24
cycles in a row, which is longer than the proportional path takes to pull
in a start phase of about 110 ps (13 to 20 cycles). A phase error alone
therefore never winds the integral up, while a frequency error, which
holds ``bb`` at one sign for good, still slews at the full KI. Each later
change of ``bb`` halves KI until it is back at ``ki_track``, as listed in
the next table. A new run of 24 cycles raises it again. Outside
acquisition KI is ``ki_track``, and a hold freezes the schedule with the
accumulator.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Step
     - KI (defaults)
     - Next step
   * - 0
     - ``ki_track`` (8)
     - 1 after 24 cycles of one sign
   * - 1
     - ``ki_acquire`` (64)
     - 2 at a change of ``bb``
   * - 2
     - ``ki_acquire``/2 (32)
     - 3 at a change of ``bb``
   * - 3
     - ``ki_acquire``/4 (16)
     - 0 at a change of ``bb``

No step goes below ``ki_track``. A load, a hold and the tracking states
act as described above at every step.

The run length of 24 cycles was chosen with the z-domain model on the loop
bench's kicks and code steps at tt, ss and ff (``tests/test_loop_model.py``,
both ends of each corner's kick range, code step at nominal and plus and
minus 9 %, starts of +110 and -110 ps). Every case settles within 13.3 ps
(half the lock band at the 375 MHz reference) in 10 to 21 cycles with an
overshoot of 6.6 to 13.2 ps. A fixed acquisition KI overshoots by 20 to
25 ps in the same model, and a run length of 16 cycles raises KI during
the pull-in at ss and leaves it unsettled after 60 cycles. The model has no
BBPD offset, and the loop bench's own figures are in the model's
description.

Sitting at a clamp for 64 cycles during acquisition moves the band by one
(up at 15360, down at 0) and reloads the accumulator at the far end. After
three moves the band search is repeated once, and the next move that is
needed sets ``fail_acquire``.

5. Lock detection
=================

The detector counts ``bb`` ones, changes of ``bb`` and ``fb_clk`` edges
over windows of 64 reference cycles and notes whether the accumulator
touched a clamp. The edge count rejects a loop that slips cycles, whose
decisions can look balanced while it is off frequency. A locked loop gains
or loses at most one edge in a window and none over two, so lock also needs
the two windows together to hold 127 to 129 edges. A window that only
straddles one crossing of a slewing phase is balanced too, which the count
of changes rejects. The window limits are given in the next table. Two
good windows in a row assert lock, and two bad windows in a row while
locked raise a loss of lock. The detector restarts on every entry to
acquisition.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity in a window
     - Good window
     - Bad window
   * - Ones of ``bb``
     - 16 to 48
     - below 8 or above 56
   * - Changes of ``bb``
     - 2 or more
     - not judged
   * - ``fb_clk`` edges
     - 63 to 65, and 127 to 129 over two windows
     - outside 63 to 65
   * - Accumulator at a clamp
     - never
     - any cycle

6. Duty search
==============

The search runs a binary search on ``dcc_code`` with ``dcc_swap`` low and
then another with it high. A higher code gives a higher duty, and
``duty_cmp`` high means a duty above 50 % in both swap states, so the trial
bit is dropped when ``duty_cmp`` is high. Each decision waits 32 cycles
after the code changes, because the detector's average settles to 0.1 % in
67 ns at the slow corner. ``sclk`` then stays high for 4 cycles, and
``duty_cmp`` is sampled 3 cycles after its rising edge. The kept code is
the rounded mean, (first + second + 1) / 2, which cancels the comparator
offset. A search that ends at code 0 or 63 sets ``fail_duty``.

7. Registers
============

Registers are written through ``reg_addr``, ``reg_wdata`` and ``reg_we`` on
a rising edge of ``clk``, and ``reg_rdata`` shows the register at
``reg_addr`` without a clock. Unused addresses read 0. The register map is
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 40 28

   * - Addr
     - Name
     - Access
     - Fields
     - Reset
   * - 0x0
     - CONTROL
     - RW
     - [0] relock enable, [1] force band, [2] force DAC, [3] force duty
       code, [4] restart (strobe), [5] clear ``lol`` (strobe)
     - 0x0001
   * - 0x1
     - STATUS
     - RO
     - [3:0] state, [4] locked, [5] lol, [6] ready, [7] fail,
       [8] fail_range, [9] fail_acquire, [10] fail_timeout, [11] fail_duty,
       [13:12] band hops, [14] search repeated
     - 0x0000
   * - 0x2
     - BAND
     - RW
     - [4:0] forced band, [12:8] band in use (RO)
     - forced 16
   * - 0x3
     - DAC
     - RW
     - [3:0] forced DAC code, [11:8] DAC code in use (RO)
     - forced 7
   * - 0x4
     - DCC
     - RW
     - [5:0] forced duty code, [13:8] duty code in use (RO)
     - forced 32
   * - 0x5
     - PROP_GAIN
     - RW
     - [1:0] proportional gain code (0.75, 1, 1.25, 1.5)
     - 3
   * - 0x6
     - KI_ACQUIRE
     - RW
     - [7:0] raised KI of the gain schedule, in LSB of 14 bits
     - 64
   * - 0x7
     - KI_TRACK
     - RW
     - [7:0] tracking KI, also the start KI of every acquisition
     - 8
   * - 0x8
     - ACC
     - RO
     - [13:0] accumulator
     - 7680
   * - 0x9
     - COUNT
     - RO
     - [11:0] last band-search count (the kept one after the 256-cycle
       counts)
     - 0
   * - 0xA
     - DUTY
     - RO
     - [5:0] code of the first duty search, [13:8] of the second
     - 0

While the band or the DAC code is forced, the accumulator, the lock
detector, the band hops and the state time-out hold. When the DAC code is
released the accumulator is loaded with the forced code, the port keeps the
forced code for two more cycles until the modulator has the new value, and
acquisition restarts. A released band becomes the band in use, the
accumulator is loaded with 7680 (unless the DAC code is still forced), and
acquisition restarts. A forced duty code only overrides the port.

8. Verification
===============

``tests/test_ctrl.py`` runs the Icarus reset test ``tests/rtl/tb_reset.sv``,
which fails on any unknown or floating output (every read address included)
in reset and for 400 cycles after it. The cocotb cases in
``tests/cocotb/ctrl_cases.py`` drive ``ustrel_ctrl`` in Icarus with the
z-domain loop model, one model step a reference cycle, and
``benches/logic.py`` runs both and prints the failed cases and
``failures``. The cases are listed in the next table. Every case also
checks that ``prop_en`` is low, the bias is settled and the ring is on in
every cycle of a band-search count.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Case
     - Pass condition
   * - ``lock_{tt,ss,ff}_{250,375}``
     - Lock within 4000 cycles on the committed fit, no ``fail`` or ``lol``,
       lock held and phase error within 50 ps for 256 cycles
   * - ``midway_{tt,ss,ff}_{below,middle,above}``
     - Target midway between the mid-code rates of the two bands nearest
       5 GHz, and one 256-cycle count below and above it, locks in one of
       the two bands
   * - ``out_of_range_{tt,ss,ff}_{120,900}``
     - ``fail`` with ``fail_range`` within the search time-out, never locked
   * - ``forced_dac_release``
     - DAC code forced 4 codes off for 1000 cycles and released. ``lol``
       stays low, and the 16-cycle mean phase error is within 20 ps from
       100 to 200 cycles after release (the modulator's limit cycle alone
       peaks near 20 ps at 4 GHz and 250 MHz)
   * - ``reference_jump``
     - Reference from 250 to 260 MHz in ready. ``lol`` rises within 2000
       cycles, the loop locks again and ``lol`` stays set
   * - ``prop_off_in_search``
     - At least the 672 counting cycles of one search seen, and ``prop_en``
       rises only after the last count
   * - ``duty_offset_positive``, ``duty_offset_negative``
     - Binary and uneven trim weights with comparator offsets of +2 % and
       -2.5 %. Both search results and the kept code match the reference
       search in ``model/duty.py``, and the duty at the kept code is within
       0.5 % of 50 %
   * - ``duty_unreachable``
     - Raw duty 60 % against a trim of -8 to +7.75 % sets ``fail`` and
       ``fail_duty``

``tests/test_ctrl.py`` also runs the lock-time case of ``model/cosim.py``
on the committed fits of tt, ss and ff with the DAC gain scaled and the
4 GHz target placed at a chosen code of its band, at a 250 MHz reference.
Every case must lock within 5 us of reset release. The cases and the lock
times of the gain schedule (run on 2026-12-22, model with the RTL in
Icarus) are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - DAC gain
     - Target code
     - Lock time tt / ss / ff (us)
   * - 0.91 and 1.09
     - 6.5, 7.5 and 8.5
     - 4.08 / 4.08 / 4.08
   * - 0.91 to 1.44
     - 0.5 and 14.5
     - 4.08 / 4.08 / 4.08
   * - 0.56
     - 0.5
     - 4.33 / 4.33 / 4.59
   * - 0.56
     - 14.5
     - 4.33 / 4.59 / 4.33
   * - 0.56
     - 6.5 to 8.5
     - 4.08 / 4.08 / 4.08

At the band edges the search mostly picks the neighbouring band, so
acquisition starts near the target. At a DAC gain of 0.56 it cannot, and
the acquisition adds one or two 256-cycle lock-detector windows.

With the gain schedule in place the logic bench
(``signoff sim signoff/ustrel.toml logic --corner tt``, 2026-12-22) printed
``failures = 0`` for all 28 cases.

The bench was first run on fits whose ss kick was a third of the tt kick,
because leakage on the proportional bias line cut the current at ss, and at a
reset gain of 1. The reset test and 26 of the 27 cocotb cases passed then,
and ``lock_ss_250`` failed: lock was flagged while the phase was still
ringing, and the error reached 61.5 ps against the case's 50 ps. With the
line mended, the ss fit made again from the ring bench (0.39 and 0.46 GHz at
gain 1) and the reset gain raised to 1.5, the bench on 2026-12-21 printed
``failures = 0`` for all 28 cases. The next table gives the lock times from reset release that the cases
showed in the first run, at gain 1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Reference
     - Lock time
   * - ``lock_tt_250``
     - 250 MHz
     - 4.08 us
   * - ``lock_tt_375``
     - 375 MHz
     - 2.89 us
   * - ``midway_tt_below``, ``middle``, ``above``
     - 316.7 to 319.1 MHz
     - 3.42, 3.21 and 3.20 us
   * - ``lock_ss_250``
     - 250 MHz
     - 4.08 us
   * - ``lock_ss_375``
     - 375 MHz
     - 3.74 us
   * - ``midway_ss_below``, ``middle``, ``above``
     - 316.9 to 319.4 MHz
     - 4.02, 4.21 and 3.79 us
   * - ``lock_ff_250``
     - 250 MHz
     - 4.08 us
   * - ``lock_ff_375``
     - 375 MHz
     - 2.72 us
   * - ``midway_ff_below``, ``middle``, ``above``
     - 319.8 to 322.3 MHz
     - 3.19, 3.18 and 3.16 us

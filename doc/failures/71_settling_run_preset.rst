.. ---------------------------------------------------------------------------
.. 71_settling_run_preset.rst: settling run locked away from its preset
.. ---------------------------------------------------------------------------

Settling run locked away from its preset
========================================

**Seen.** The settling run settled within 13.3 ps only at cycles 37, 95
and 66 at tt, ss and ff, against 32 in the gain schedule's target, with an
overshoot of 26.0 ps at ff against 20
(``signoff sim signoff/ustrel.toml loop --corner tt``, ``ss`` and ``ff`` on
2026-12-22, commit cce38df, fitted oscillator with the front on
transistors). The tt run of commit 7e69b54 settled at cycle 80 with an
overshoot of 29.5 ps. After the proportional pull-in each run sat for tens
of cycles at a steady error (about -11 ps at tt, -12 ps at ss, -20 ps at
ff, -26 ps in the run of 7e69b54) until the schedule raised KI.

**Cause.** Each run locked where its vctl gives the fitted oscillator the
target rate. Read over the quiet part of the last 40 cycles (0.8 ns after
each reference edge to 50 ps before the next), vctl against the code puts
that point at codes 8.24, 8.63, 9.48 and 9.03, within 0.03 of the mean
code over the same cycles. The preset comes from the oscillator's f0 and
v0, which the pulse decks measure at the sweep's code with the filtered
lines at that code's operating point. The settling run started from the
reset code's operating point instead, and there vctl at the sweep's code
lay 0.51 mV above v0 at ff, 0.28 mV below it at ss and 0.73 mV above it
in the run of 7e69b54. At tt the sweep's code was the reset code, and vctl
extrapolated from codes 8 and 9 met v0 within 0.1 mV. The next table compares each run's lock code with
the presets that the bench had before the run.

==================  ===========  ================  ================  =========
Run                 Lock code    Settling preset   Rate runs' code   f0 (GHz)
==================  ===========  ================  ================  =========
tt, cce38df         8.24         8.33              8.05              5.9737
ss, cce38df         8.63         8.52              8.56              5.9929
ff, cce38df         9.48         9.70              9.36              5.9824
tt, 7e69b54         9.03         9.36              9.35              5.9938
==================  ===========  ================  ================  =========

The rate runs' code belongs to the transistor ring with its lines at the
operating point of its own start code, so it misses the fitted run as well.
With the lines at the sweep's code the lock would have been at 8.26, 8.50,
9.65 and 9.30, from the sweep's code, the vctl at which the fitted
oscillator meets the target, v0 and the quiet vctl step of each run (2.1
to 3.0 mV a code). That puts each preset within 0.07 of a code.
A preset error e holds the proportional path at a phase of about
e times the code step over the kick, a reference period long (about 13 ps
at ff for the 0.22 codes of the cce38df run), until the integral path has
moved the code.

**Fix.** The settling run starts from the operating point at the sweep's
code, where f0 and v0 were measured, as the transistor run starts from its
own lock code's (failure note on the transistor run's start point). The
preset is unchanged. The first fb edge is still placed from the reset
code's vctl, because the first cycle runs at the reset code. The bench now
prints the mean code over the judged 16 cycles (``settling_lock_code``) and
the preset less that code (``settling_preset_error_codes``), which were
0.14, -0.23, 0.33 and 0.42 in the four runs above.

The next table gives the model's settling run at each run's fit
(``settling_model`` at the bench's ``settling_preset_code``, kicks and
step), with the ring moved so that it locks e codes from the preset.

=============  ======  ======  ==============  =======  ======  ==============
Run            e seen  Settle  Overshoot (ps)  e fixed  Settle  Overshoot (ps)
=============  ======  ======  ==============  =======  ======  ==============
tt, cce38df    +0.09   10      11.9            +0.07    10      10.7
ss, cce38df    -0.11   20      10.8            +0.02    17      11.8
ff, cce38df    +0.22   38      18.0            +0.05    10      11.2
tt, 7e69b54    +0.33   59      19.4            +0.06    12      10.7
=============  ======  ======  ==============  =======  ======  ==============

The run's length does not change. It covers the model's slowest settle over
presets 1.5 codes either side of the lock code, which gives 96, 96, 94 and
96 cycles, and the spread stays at 1.5 codes until a bench run has shown
the fixed preset's error. A spread of 0.5 would give 93, 94, 90 and 96
cycles, because the model's settle with a preset a third of a code off lies
at the edge of the 13.3 ps band and moves by tens of cycles with small
changes.

**Open.** The fix has not yet been run by the loop bench. The model's
settle at ss (17 cycles) leaves out the BBPD's threshold, which the BBPD
skew deck puts 6.5 ps early there. The model with that offset
(``run_locked`` with ``bb_offset_s`` at -6.46 ps) settles at cycle 45 with
an overshoot of 16.5 ps, so the ss run can still miss 32 cycles with the
right preset. At tt (-3.2 ps) and ff (-1.7 ps) the offset does not move
the model's settle.

.. ---------------------------------------------------------------------------
.. model.rst: sampled loop model, bandwidth, jitter estimate and lock time
.. ---------------------------------------------------------------------------

===========================
Ustrel loop model
===========================

1. Model
========

``model/zmodel.py`` steps the loop one reference cycle at a time. Time runs
from the reference edge that opens the cycle, and the divided clock is the
ring's phase divided by the ratio N = 16, continuous from one cycle to the
next. The ring runs at the rate of its band and DAC code,

.. math::

   f(b, c) = f_b + s_b\,c + k_b\,c^2 ,

which is fitted to the ring's own runs at each corner. The PFD is a
three-state machine on the reference and fb edges. While it is up the ring
runs faster by :math:`g K_{up}`, and while it is down slower by
:math:`g K_{dn}`, where the gain code 0 to 3 gives g = 0.75, 1, 1.25 or
1.5. The rate follows its control through one pole of time constant
:math:`\tau`, which moves the edge inside a pulse but keeps the phase each
pulse adds. An fb edge falls where the phase crosses a whole cycle, so a
late error e shrinks each cycle to :math:`e\,f/(f + g K_{up})` and an early
one to :math:`e\,(1 - g K_{dn}/f)`.

The BBPD decides at each reference edge, with bb = 1 when fb is late by
more than its offset. The integral path is a bit-exact mirror of the RTL.
The accumulator adds or removes the KI of the gain schedule and clamps at
0 and 15 360. ``GainSchedule`` mirrors ``ustrel_gain_schedule``: KI starts
at 8 after every load, rises to 64 after 24 cycles of one sign, and halves
at each later change of bb until it is back at 8. ``run_locked`` takes a
schedule in place of the fixed tracking flag. The modulator forms
:math:`s = acc + r + l_0 - l_1` from the residue r and two successive bits
of its LFSR, and registers the code :math:`\lfloor s/1024 \rfloor` and the
new residue, saturated at both ends. A decision reaches the accumulator one
edge after it is taken and the DAC one edge later. A test compares the
mirror of the schedule, accumulator and modulator with the RTL in Icarus
cycle by cycle, with holds, loads and the tracking state.

The fitted ring is kept in a ``RingFit``, saved as JSON, with the fields
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Meaning
   * - ``base_hz``, ``slope_hz``, ``curve_hz``
     - :math:`f_b`, :math:`s_b` and :math:`k_b` of each of the 32 bands
   * - ``kv_hz_per_v``
     - Rate gained per volt of vctl, from codes 0 and 15 of the band used
       near 6 GHz
   * - ``kick_up_hz``, ``kick_down_hz``
     - :math:`K_{up}` and :math:`K_{dn}` at gain 1
   * - ``control_tau_s``
     - :math:`\tau`, 0 where it was not measured
   * - ``code_delay_s``
     - Time from the reference edge to the instant a new code takes over
       from the last one, 0 where it was not measured

The closed-loop transfer H(f) from reference phase to output phase comes
from the model's own response to reference steps of +2 and -2 ps, averaged
so that both kicks count, with the integral path held because the
proportional path sets the bandwidth. Its -3 dB point is close to
:math:`g K / (2 \pi N)` at 4 and at 6 GHz, since the kick is nearly the
same in Hz in every band. ``phase_step()`` gives the per-cycle phase error
after a reference step from a given band, code and start error, less that
of the same loop without the step, for comparison with the transistor loop.

2. Model bench
==============

The model bench (``benches/model.py``) measures the blocks at its own corner
through the sign-off header and cell netlist, fits the model and prints the
figures. Every run uses the ring bench's fixture (bias, DAC, proportional
path and ring, loaded by the trim and the divider), with the static band and
code lines sharing one kit inverter per level, one ngspice thread, and one
run at a time. A ring setting leaves out the first two clock edges after the
enable and reads the next five. The runs are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Purpose
   * - Bands 6, 16 and 26 at code 8
     - Band line, which picks the bands near 4 and 6 GHz
   * - The 6 GHz band at codes 0 and 15
     - Slope, DAC step and Kv
   * - The 4 GHz band at code 8
     - Its rate; its slope comes from the band line's fit
   * - Both bands at code 8, proportional path up and down
     - Kicks at the gain the logic resets to (gain code 3, 1.5 times Ip).
       The idle rate is read from the band's line, because idle and plain
       settings differed by at most 0.4 MHz in the ring bench, under 0.1 %
       of a kick.
   * - Charge kicks into ring node a
     - Impulse sensitivity function, 20 kicks of 0.3 fC two cycles apart in
       one transient
   * - ``.noise`` with the stage nodes held
     - Noise current into node a at 16 bias points of one cycle
   * - ``.noise`` of the ring's control
     - Every source referred to vctl, through the ring's ps and nx lines,
       with a kit inverter of its own on every line, since their noise is
       the lines term
   * - DC sweeps of the bias block and DAC over codes 0 to 15
     - vctl at every code, once without mismatch and once for each of 16
       mismatch seeds, for the DAC step that the modulator term uses

The fit of the swept settings is saved as ``fit_CORNER.json`` in the
bench's folder, and the lock time comes from the logic's cocotb harness
(``model/cosim.py``), which runs the RTL of ``ustrel_ctrl`` in Icarus
against the model with that fit from reset release at a 250 MHz reference,
band search included.

3. Jitter estimate
==================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the random jitter is an estimate built from simulated
sensitivities and device noise. No figure here is the jitter of a noiseless
run.

The ring's own part uses the impulse sensitivity function h (edge delay per
injected charge, s/C) from the charge kicks. The noise current of the
stage-one devices into node a comes from ``.noise`` with the three stage
nodes held at their voltages at 16 points of the cycle, split into a white
part W and a flicker part F/f. The rate error then has the one-sided
spectrum

.. math::

   S_{\dot x}(f) = 3 \left[ \overline{h^2 W}
   + \sum_{d} \overline{h \sqrt{F_d}}^{\,2} / f \right] ,

where the bar is the mean over the cycle, d runs over the devices, and the
factor 3 counts the three stages, which carry equal loads. The control-line
part refers every other source to vctl through ``.noise`` and gives
:math:`S_{\dot x} = K_v^2 S_v / f_0^2`. Both reach the output as
:math:`S_x = S_{\dot x}/(2\pi f)^2` shaped by :math:`|1 - H|^2`. The
modulator and dither parts come from the model in lock at 6 GHz, as the
spectrum of its per-cycle phase error. The modulator term is the worst of
64 accumulator fractions with the accumulator held.

The model's DAC is ideal, so its step in the band used is scaled to the
worst step measured with mismatch. Every device of the bias block and the
DAC takes a threshold shift of 25 mV over the square root of its fins (one
sigma, seeds 1 to 16), and a DC sweep gives vctl at every code. Each seed
gives its largest step among the three from floor(c) - 1 to floor(c) + 2
around the operating code c, because the modulator alternates between
floor(c) and the code above, its dither can reach one code lower, and the
bang-bang path moves less than a code. The figure is the worse of the
worst seed and the mean plus three sigma, in units of the nominal step.
The held loop is linear in the step, so the modulator term grows by
exactly that ratio. The scaled fit keeps the rate at the operating code,
and the dither and wander terms use it too. Every part is
integrated from 1 to 100 MHz and the parts add in power.

The estimate has these limits:

- Node a stands for all three stages, though stage one also carries the
  enable devices.
- The bias points are quasi-static, so the noise of the stage devices is
  taken at each point's operating point, without the charge moving between
  them.
- A source seen at both ps and nx counts with the mean of its two referred
  powers, which overstates a source that reaches the two lines
  independently by at most 3 dB.
- The detectors, the divider and the reference are not included.

4. Results
==========

Every figure in the next table comes from the model bench run by
``signoff sim signoff/ustrel.toml model --corner CORNER`` on 2026-12-22,
one corner at a time beside other work on the machine, with the
thermometer DAC, at the loop's gain of 1.5, so each is the model fed by
schematic simulations of that corner. The jitter figures are estimates, as
set out in section 3; the jitter row is judged at tt only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench)
     - tt
     - ss
     - ff
   * - Bandwidth at 4 GHz, 250 MHz reference (MHz)
     - 9.44
     - 6.58
     - 11.40
   * - Bandwidth at 6 GHz, 375 MHz reference (MHz)
     - 9.56
     - 6.64
     - 11.75
   * - Kick up and down, 6 GHz band, held at gain 1 (MHz)
     - 620, 654
     - 413, 476
     - 781, 784
   * - Kv (GHz/V), DAC step at 6 GHz (MHz)
     - 7.63, 17.3
     - 5.76, 13.2
     - 9.28, 20.5
   * - Worst DAC step around the operating code over 16 seeds (nominal steps)
     - 1.51
     - 1.34
     - 1.92
   * - Jitter, ring stages from the ISF (ps)
     - 3.10
     - 3.64
     - 2.77
   * - Jitter, ring control current (ps)
     - 1.94
     - 2.22
     - 1.74
   * - Jitter, bias lines (ps)
     - 1.58
     - 1.44
     - 1.93
   * - Jitter, DAC on vctl (ps)
     - 1.05
     - 1.02
     - 1.12
   * - Jitter, proportional path on vctl (ps)
     - 0.006
     - 0.008
     - 0.004
   * - Jitter, modulator at the worst DAC step, worst of 64 fractions (ps)
     - 3.05
     - 2.11
     - 4.52
   * - Jitter, LFSR dither (ps)
     - 0.004
     - 0.003
     - 0.006
   * - Jitter, bang-bang wander of the integral path (ps)
     - 0.50
     - 0.54
     - 0.73
   * - Integrated jitter, 1 to 100 MHz at 6 GHz (ps)
     - 5.15
     - 5.10
     - 6.06
   * - Lock time at 250 MHz, band search included (us)
     - 4.08
     - 4.08
     - 4.08
   * - Bench CPU (s), of which the DAC mismatch sweeps
     - 472, 84
     - 516, 117
     - 633, 126

The specification sets jitter at the typical corner, where the estimate of
5.15 ps misses the 5 ps limit. With the ideal DAC the same run's modulator
term would be 2.02 ps and the total 4.60 ps, so the DAC's mismatch adds
about 1 ps (see the failure note on the modulator term with measured DAC
steps). The DAC's step in Hz is taken from DC settings, which carry the
reach lost to the units' gate leakage, so the modulator's fast code
changes see a step about 10 % larger than the one used here. The same
estimate was 4.88 ps at tt with the binary DAC and an ideal modulator step
(CI run of commit 1340341), 10.3 ps at gain 1 and 8.5 ps at gain 1.5 with
the control path at 0.28 times the starver current. The bandwidth meets
its 6 to 20 MHz window at every corner, with least margin at ss, and lock
time meets 5 us at all three corners. At ff the operating code sits near 3.3,
where the worst step over the seeds is 1.92 nominal steps, and the estimate
there is 6.06 ps.

4.1. DAC line with its own reference
------------------------------------

The DAC line has its own self-biased Vgs/R reference with a start-up, a
620-fin diode at 480 nm and DAC units at 480 nm, and the ring line has its
own follower and resistor. The next table gives the model bench at tt for
that design (``signoff sim signoff/ustrel.toml model --corner tt`` on
2026-12-22, commit cce38df). The figures are estimates from the model fed by
schematic simulations.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure (model bench, tt)
     - Value
   * - Bandwidth at 4 and 6 GHz (MHz)
     - 9.44, 9.58
   * - Kv (GHz/V), DAC step at 6 GHz (MHz)
     - 8.71, 19.8
   * - Band and code at 6 GHz
     - 18, 7.36
   * - DAC gain sigma over 16 seeds (%)
     - 1.86
   * - Worst DAC step around the operating code over 16 seeds (nominal steps)
     - 1.25
   * - Jitter, ring stages from the ISF (ps)
     - 3.07
   * - Jitter, ring control current (ps)
     - 2.12
   * - Jitter, bias lines (ps)
     - 1.49
   * - Jitter, DAC on vctl (ps)
     - 0.73
   * - Jitter, modulator at the worst DAC step (ps)
     - 2.87
   * - Jitter, bang-bang wander of the integral path (ps)
     - 0.48
   * - Integrated jitter, 1 to 100 MHz at 6 GHz (ps)
     - 5.01
   * - Lock time at 250 MHz (us)
     - 4.08

The DAC's gain sigma is within the 3 % budget, and the worst step fell from
1.51 to 1.25 nominal steps, but the estimate still misses the 5 ps row by
0.01 ps. The DAC step in Hz rose from 17.3 to 19.8 MHz because the units'
gate leakage no longer pulls the step down at DC, which takes back part of
the modulator term's gain. With the ring stages three times wider the
estimate was 4.39 to 4.48 ps at tt, but that ring missed its creep row (see
the failure note on the ring's start-up creep), so the stages kept their
width.

4.2. Control path at twice its devices and 260 uA of Ip
--------------------------------------------------------

The ring's control path then doubled every device (so the control current
carries about eight times a starver's current), the ring line's filter
capacitor went from 8 to 32 pF, and the proportional current rose from 200
to 260 uA at gain 1, which raises the bandwidth. The next table gives the
model bench in the CI run of commit 15034bd on 2026-12-23 (``signoff
run``, each figure the model fed by schematic simulations of its corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench)
     - tt
     - ss
     - ff
   * - Bandwidth at 4 and 6 GHz (MHz)
     - 11.80, 11.97
     - 8.51, 8.61
     - 14.45, 14.86
   * - Kv (GHz/V)
     - 8.68
     - 6.67
     - 10.25
   * - Worst DAC step around the operating code over 16 seeds (nominal steps)
     - 1.21
     - 1.14
     - 1.25
   * - Jitter, ring stages from the ISF (ps)
     - 2.75
     - 3.19
     - 2.51
   * - Jitter, ring control current (ps)
     - 1.34
     - 1.56
     - 1.15
   * - Jitter, bias lines (ps)
     - 0.43
     - 0.36
     - 0.54
   * - Jitter, DAC on vctl (ps)
     - 0.62
     - 0.62
     - 0.63
   * - Jitter, modulator at the worst DAC step (ps)
     - 2.73
     - 1.83
     - 3.55
   * - Jitter, bang-bang wander of the integral path (ps)
     - 0.44
     - 0.30
     - 0.33
   * - Integrated jitter, 1 to 100 MHz at 6 GHz (ps)
     - 4.20
     - 4.07
     - 4.59
   * - Lock time at 250 MHz (us)
     - 4.08
     - 4.08
     - 4.33

At tt the estimate is 4.20 ps, within the 4.5 ps margin of the 5 ps row.
The model bench at tt gave 4.62 ps with the control path and filter alone
(``signoff sim signoff/ustrel.toml model --corner tt`` on 2026-12-23,
commit e826bfe): the control current's share fell from 2.12 to 1.50 ps and
the bias lines' from 1.49 to 0.52 ps, most of it the ring line's filter
resistor. The higher bandwidth then took the ring's terms down further.
The ring stages' width was left alone, because wider stages put more
capacitance on the ring's current node and missed the creep row.

5. Committed fits
=================

``tests/cases/fit_tt.json``, ``fit_ss.json`` and ``fit_ff.json`` are made by
``python3 -m model.ringfit TABLE CORNER OUTPUT`` from the ring bench's tuning
tables, and each file names its source in its ``generated`` field. The ring
bench measures its kicks at gain 1.5, so the fit divides them by 1.5. All
three come from ring bench runs of the committed ring on 2026-12-21 at its
1.5 ps step (finer above 6 GHz). The ring bench does not measure the control
pole, so those fits carry 0.

6. Gain schedule and the settling run
=====================================

The loop bench's settling run co-simulates ``ustrel_integral``, which holds
the same gain schedule as the controller. The deck drives only what the
sequencer drives: reset, the load of the preset, the hold before the first
comparison and the acquisition state for the whole run. Its length comes
from the model. ``settling_model`` runs ``run_locked`` with a
``GainSchedule`` on the bench's own kicks and code step, and the run lasts
for the model's slowest settle within 13.3 ps (0.5 % of the 375 MHz period)
over presets at the lock code and 1.5 codes either side, plus 8 cycles and
the 16 judged cycles, at most 96 cycles. The spread is needed because the
fitted ring's preset missed its lock code at ff by about 1.5 codes, and
the schedule slews such an error only after 24 cycles of one sign. In
practice the run therefore takes the full 96 cycles. The bench prints
``settling_cycles``, the model's settle at the preset
(``settling_model_settle_cycle``), the run's own (``settling_settle_cycle``,
-1 when the last comparison is outside) and ``settling_overshoot_ps``.
``settling_model_error_pct`` compares the first 24 cycles with the same
schedule in the model.

The loop bench was run with the schedule by
``signoff sim signoff/ustrel.toml loop --corner C`` on 2026-12-22 (fitted
ring around the front end on transistors, the logic in Icarus). The first
two runs used the model's settle at the preset alone, and the third the
spread of presets. Their settling figures are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss (40 cycles)
     - ff (35 cycles)
     - ff (95 cycles)
   * - Start error (ps)
     - 108.4
     - 119.5
     - 119.5
   * - Model's settle at the preset (cycle)
     - 16
     - 11
     - 11
   * - Run's settle within 13.3 ps (cycle)
     - 40
     - not settled
     - 47
   * - Overshoot (ps)
     - 18.2
     - none
     - 15.5
   * - Worst error over the last 16 cycles (ps)
     - -18.2
     - 58.5
     - 6.0
   * - Frequency error over the last 16 cycles (ppm)
     - 6.1
     - 810
     - 8.4
   * - Locked
     - 1
     - 0
     - 1
   * - Model against the run, first 24 cycles (%)
     - 12.5
     - 51.2
     - 51.2

At ss the pull-in reaches 0.8 ps at cycle 16 with no overshoot from the
integral path. The phase then sat 12 to 18 ps early, because the BBPD
then flipped about 6.5 ps early at ss (BBPD skew deck) and each one-code step of
the modulator moves the phase by about 7 ps. The model with that offset
gives the same trace (worst -18.7 ps, a run of ``run_locked`` with
``bb_offset_s`` at -6.5 ps), so the half-band target of 32 cycles
is missed at ss for the detector's offset, not for wind-up. At ff the
preset was about 1.5 codes from lock, so the proportional path held the
phase near 70 ps until the schedule raised KI at cycle 24, and the 35-cycle
run ended before the slew was done. The 95-cycle run, with the same preset
and waves to cycle 35, settled at cycle 47 after an overshoot of 15.5 ps
and held within 6.0 ps over its last 16 cycles. Its model error of 51.2 %
comes from the same preset error, since the model starts at its lock code.
The loop bench was not run at tt with the schedule.

The model bench with the schedule in the RTL
(``signoff sim signoff/ustrel.toml model --corner tt``, 2026-12-22) gave a
lock time of 4.078 us at 250 MHz and a bandwidth of 9.44 and 9.56 MHz at
4 and 6 GHz, both as before. It was not run at ss or ff.

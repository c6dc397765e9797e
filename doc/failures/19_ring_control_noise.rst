.. ---------------------------------------------------------------------------
.. 19_ring_control_noise.rst: jitter estimate over its limit at tt
.. ---------------------------------------------------------------------------

Jitter estimate over its limit at tt
====================================

**Seen.** The model bench's integrated jitter estimate at tt (1 to
100 MHz at 6 GHz) was 10.3 ps at the proportional gain of 1 (first
recorded attempt) and 8.5 ps at the gain of 1.5, whose wider loop takes out
more of the ring's noise (second recorded attempt), against a limit of
5 ps. Of the 8.5 ps, the ring's control current gave 7.0 ps, the ring's
bias line 3.1 ps, the stages' own noise through the ISF 2.7 ps, the
modulator 2.1 ps and the DAC 1.1 ps.

**Cause.** The control current is set in a path of its own (sum diode,
base current, band units, tuning mirror, and the copy that makes the NMOS
starver line) and mirrored up 256 to 72 into all three starvers at once,
so the thermal noise of that path's devices moves every stage together,
amplified by 3.6 in current. Split by device at 10 MHz from the bench's
``.noise`` tables (the mean of the ps and nx lines): sum diode 25 %, NMOS
line 22 %, base current 21 %, band units 14 %, tuning mirror 9 %, tuning
pair 5 %. Flicker noise was under 1 % at 10 MHz. The bias term came
almost all from the ring line's 1.6 MOhm filter resistor, whose noise above
the 50 kHz pole falls only as 4kT/(R (2 pi f C)^2).

**Fix (third recorded attempt).** A mirrored device's share of the
starver's relative current noise goes as 1/I of the path that carries it,
so every device of the control path is scaled up at the same current
density, which keeps every node voltage and every ratio of currents:

- sum diode 72 to 1008 fins, base 57 to 798, band units 2 to 28 fins, NMOS
  line 64 to 896, tuning mirror 28 to 392 (a quarter of the vmid side
  becomes 1.75 times it), so the control path carries about four times the
  starver current instead of 0.28 times;
- the tuning pair twice (tails 224, inputs 256, degeneration 1 kOhm);
- the ring's bias line keeps its pole with 400 kOhm and 8 pF instead of
  1.6 MOhm and 2 pF, which cuts its noise above the pole by 4; its diode
  carries four times the current and its bypass switches are four times
  wider, so the line still settles within the sequencer's wait.

Runs of this attempt (``signoff sim``, schematic, tt unless named):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - before
     - control path x7, line 8 pF
     - control path x14, line 8 pF
   * - Jitter estimate (ps)
     - 8.50
     - 5.24
     - 4.89
   * - Ring control current (ps)
     - 7.02
     - 3.06
     - 2.16
   * - Ring bias line (ps)
     - 3.11
     - 1.79
     - 1.78
   * - Ring stages, ISF (ps)
     - 2.68
     - 2.92
     - 3.11
   * - Bandwidth at 4 and 6 GHz (MHz)
     - 9.26, 9.18
     - 9.48, 9.49
     - 9.41, 9.50

The middle column is an intermediate step (control path seven times, the
tuning pair unchanged), kept as a record; the ring bench met every row with
it at tt. The last column is the committed design; with it the ring bench
at tt gave 2.50 to 8.20 GHz, 59.1 % overlap, Kv 8.49 GHz/V at 6 GHz, a reach
of 1.60 band steps, kicks of 889 to 991 MHz at gain 1.5 (ratio 0.90 to
0.98) and a worst creep of 0.82 MHz/ns (0.34 with the intermediate step),
all rows met (ring bench at its former 2 ps step; at its 1.5 ps step, after
the failure note on the 2 ps step at ff, tt gave 2.50 to 8.23 GHz and a creep
of 0.28 MHz/ns, and ss and ff met every row too). The stages' ISF term rose a little with each step (the ISF
peak went from 6.1 to 8.0 ps/fC), which was not analysed.

A ring line of 200 kOhm and 16 pF, with eight-times switches, was also
run: 4.77 ps at tt, but the bias deck at ss gave the ring line 0.997 mV
from its settle-state value at the end of the wait, against the 1 mV row,
so it was not kept.

**Cost.** At band 19, code 8 and tt (operating point of the model bench's
control-noise fixture), the sum diode carries 0.87 mA, the NMOS line
0.80 mA and the tuning pair 0.38 mA: 2.0 mA in all against about 0.32 mA
before, so about 1.2 mW more at 0.7 V, which the loop run's power figure
includes. The jitter estimate meets its 5 ps limit at tt with 0.11 ps to
spare and misses the 4 ps stretch figure.

# Ustrel

Ustrel is a 4.0 to 6.0 GHz sampling-clock PLL with its own duty-cycle corrector, for the ADC of a receiver, built at transistor level in ASAP7 at 0.7 V from -40 to 125 C. The loop is digitally enhanced and has no loop-filter capacitor. A PFD steers a proportional current of 200 uA at gain 1 (the loop runs at gain 1.5) into the 0.5 kOhm DAC resistor for an immediate phase correction, and a bang-bang detector feeds a 14-bit accumulator whose first-order delta-sigma modulator drives a 4-bit DAC on the same node. The control voltage tunes a three-stage current-starved ring through a degenerated pair referenced to a mid-code replica of the DAC, the range is set by 31 equal band units, and a TSPC divide-by-16 closes the loop from a 250 to 375 MHz reference. A switched-load trim, a chopped duty detector and a clock buffer deliver the clock to the ADC's sampling switch.

## 1. Block diagram

```
 ref_in ─► refbuf ─┬─► pfd ──up/dn──► prop ──Iprop──┐
                   │                                ▼
                   ├─► bbpd ──bb──►┐          vctl node ◄── dac ◄── dac_code[3:0]
                   │               │          (R to vss)     ▲   └─► vmid (mid-code replica)
                   │          ustrel_ctrl (logic, ref clock) │
                   │           accumulator 14b → ΔΣ 4b ──────┘
                   │               │ band (31 units)        bias ─► RC filter ─► ring, dac, prop
                   │               ▼
 fb ◄── div16 ◄── ring (3-stage, starved, tuned by vctl - vmid) ─► dcc_trim ─► clkbuf ─► clk_out ─► ADC switch + 20 fF
                                                  ▲                   │
                                       dcc_code[5:0]      duty_det ◄──┘ ──cmp──► logic
```

`spice/ustrel_core.sp` joins the leaf blocks: `ustrel_front` holds the reference buffer, detectors, proportional path, DAC and bias, and `ustrel_core` adds the ring, divider and output path.

## 2. Results

The figures below come from transistor-level schematics with estimated wire loads, run through `signoff sim` on this submission's blocks on 2026-12-21, and from the z-domain model fed by the model bench's own schematic runs at the corner. No extraction exists. The ring bench at ss was run after the fix to the proportional bias line, and at tt before it (the fix moved Ip at tt by 2 %). The loop bench has run at tt only since the proportional path changed. The table lists each figure against its limit and names its run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 2.62 | 2.31 | 2.99 | at most 4.0 | ring bench |
| Highest output frequency, band 31 code 14 (GHz) | 8.19 | 7.23 | 9.12 | at least 6.0 | ring bench |
| Least band overlap over 4 to 6 GHz (%) | 58.9 | 39.9 | 65.5 | at least 15 | ring bench |
| Band step at 6 GHz (MHz) | 172 | 152 | 190 | | ring bench |
| DAC reach at 6 GHz (band steps) | 1.60 | 1.43 | 1.67 | | ring bench |
| Kv at 4 / 6 GHz (GHz/V) | 8.22 / 8.19 | 6.65 / 6.70 | 9.43 / 9.40 | | ring bench |
| Proportional kick up / down at gain 1.5 (MHz) | 845 to 897 / 918 to 942 | 558 to 621 / 696 | 1084 to 1129 / 1098 to 1149 | | ring bench |
| Kick ratio, codes 0 and 15 | 0.90 to 0.98 | 0.80 to 0.89 | 0.94 to 1.03 | 0.8 to 1.25 | ring bench |
| Worst rate creep while read (MHz/ns) | 0.53 | 0.51 | 0.94 | at most 1 | ring bench (tt and ss in the stopped CI run, ff after the trim was reverted) |
| Bias filter at 1 MHz, least of four lines (dB) | 26.1 | 28.9 | 22.7 | at least 20 | bias deck |
| Bias lines after the settle wait, worst (mV) | 0.0006 | 0.093 | 0.00005 | at most 1 | bias deck |
| Leakage drop across a filter resistor, worst (mV) | 0.67 | 2.08 | 0.27 | at most 5 | bias deck |
| Proportional charge, 20 / 40 / 100 ps late (ps of Ip) | 20.3 / 39.1 / 96.5 | 20.2 / 39.1 / 95.2 | 20.1 / 37.8 / 96.0 | within 20 % | PFD deck |
| Trim step at code 32 (ps) | 0.58 | 0.88, unmet | 0.31 | at most 0.667 | trim deck (earlier runs, same trim) |
| Trim range, codes 0 to 63 (%) | 18.6 | 27.8 | 10.5, unmet | at least 16 | trim deck (earlier runs, same trim) |
| Buffer edge at the sampling switch, rise / fall (ps) | 7.0 / 6.4 | 11.9 / 10.6 | 4.5 / 4.1 | at most 15 | buffer deck |
| Lock (settling run and transistor run) | 1 | not run | not run | 1 | loop bench |
| Settling run: start error, worst error and frequency error over the last 32 cycles | 112 ps, -7.8 ps, 14 ppm | | | within 26.7 ps and 0.1 % | loop bench, settling run |
| Transistor run: count, lock band, reference steps | 16 in 20 of 20 cycles, worst 12.9 ps, both steps pass | | | | loop bench, transistor run |
| Reference spur (dBc) | -49.0 | | | at most -33 | loop bench, transistor run |
| Net proportional pulse in lock (ps) | -5.8 | | | | loop bench, transistor run |
| Power at 6 GHz, IP supply (mW) | 1.89 | | | at most 13 (tt) | loop bench, transistor run |
| Model against the transistor run, +-30 ps steps (%) | 12.8 | | | at most 20 | loop bench, transistor run and model |
| Model against the settling run, first 24 cycles (%) | 12.2 | | | | loop bench, settling run and model |
| Loop bandwidth at 4 / 6 GHz (MHz) | 9.26 / 9.18 | 4.46 to 4.48 at gain 1 | 7.74 / 7.68 at gain 1 | 6 to 20 | model bench (ss and ff at gain 1, before the loop moved to gain 1.5) |
| Integrated jitter 1 to 100 MHz at 6 GHz, estimate (ps) | 8.5, unmet | | | at most 5 (tt) | model bench: .noise and ISF estimate |
| of which ring control current / bias lines / ring stages / modulator / DAC (ps) | 7.0 / 3.1 / 2.7 / 2.1 / 1.1 | | | | model bench |
| Lock time at 250 MHz from reset release, band search included (us) | 4.08 | 4.59 at gain 1 | 4.08 at gain 1 | at most 5 | model bench with the RTL in Icarus |
| Logic bench, failed cases | 0 of 28 | | | 0 | logic bench (tt, ss and ff fits) |

The divider divides by 16 from 2 to 12 GHz, the BBPD gives the right sign at 20 ps late and early, and the duty detector decides right at 48.5 and 51.5 % in both chopper states, at all three corners. The loop runs at the highest proportional gain, 1.5 times Ip. At tt the 64-cycle settling run falls from 112 ps through zero at cycle 11, reaches -26 ps at cycle 19 and holds within -7.8 ps over its last 32 cycles, and the transistor run keeps its count, stays within 12.9 ps and corrects both reference steps at 0.14 to 0.18 of the error a cycle. Its step response agrees with the z-domain model within 12.8 % of the step. The model-against-transistor figures at tt were computed from the recorded loop run with the comparison code committed here, which the loop bench now runs itself. The power excludes the logic, which has no netlist yet. The jitter estimate misses its limit because the noise of the ring's control current and of its bias line moves every starver together. The tuning curves at tt are in `doc/tuning_curves.png` and the lock transient of both loop runs at tt in `doc/lock_transient.png`, both from the runs named above. A segmented trim that met the trim rows at every corner left the ring bench's operating point unsolvable at ff, so the first trim is committed again and its rows are open (see the failure note on the trim's corner spread). Duty cycle after correction, static phase error, the flow's rows and the four faults are not built yet. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

## 3. Getting started

The project needs the `signoff` command, ngspice 45 with its XSPICE code models and OSDI, Icarus Verilog, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and the last line it prints is the verdict: only SIGNOFF PASS is signed off. On a fresh machine with these tools, the two commands below install the Python packages (pytest, NumPy, Matplotlib and cocotb) and run the main job (the loop bench at tt, which measures the ring, runs the loop on transistors, compares it with the model and prints its figures, then plots the lock transient) and the tests.

```
make setup loop
make setup test
```

`make signoff` runs the whole sign-off (`signoff run signoff/ustrel.toml`), as CI does. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 4. Layout

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, with the reason for each size, and `ustrel_core.sp` above them |
| `benches/` | ngspice decks and the bench scripts that signoff runs |
| `rtl/` | Synthesisable SystemVerilog: the control logic `ustrel_ctrl` and its modules, and the integral path that the loop decks co-simulate |
| `model/` | The z-domain model, the ring fits, the jitter estimate, the duty plant, the cocotb harness entry, measurement code shared by the benches, and the ngspice runner |
| `signoff/` | Configuration, the locked limits copy and the pending list |
| `tests/` | pytest, Icarus and cocotb tests; `cases/` holds the committed ring fits with their generator named inside |
| `doc/` | Design review table, design-failure notes, CPU time records, plots and their generators |

## 5. CI

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`: 238 passed) and the whole sign-off, then prints `signoff/pending`. It was started on a clean clone of this submission's design as it stood before the trim was reverted, with an empty HOME, and stopped after 74 minutes, once its results showed that the segmented trim of that version left the ring bench without an operating point at ff and stopped the bias deck at tt and ff. By then the loop bench at tt had finished inside its limit with `locked = 1` (settling run -7.3 ps and -69 ppm over its last 32 cycles, spur -49.8 dBc, power 1.86 mW, `model_error_pct` 12.7 and `settling_model_error_pct` 12.6), the logic bench had printed `failures = 0`, the ring bench at tt and ss had met its rows, the reference buffer, divider, PFD, BBPD, buffer and duty detector decks had met theirs at tt, ss and ff (the PFD deck in about 28 minutes a corner, so its rows are off the pending list), and the loop bench at ss was still in its settling run, which it would not have finished inside its 100 minutes. The model bench ran out of its former 15 minutes at tt under that load, so it now has 30. The trim was then reverted to the first design, and the ring bench at ff (every row met, creep 0.94 MHz/ns with the doubled window of the forced settings) and the bias deck at tt and ff were run again through `signoff sim`; `.ci/run` was not repeated after the revert. The loop bench bounds the wall time, so CI misses its 30-minute aim. CPU records are in `doc/cpu_time.rst`.

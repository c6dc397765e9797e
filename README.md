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

The figures below come from transistor-level schematics with estimated wire loads, run by the CI run of commit 1340341 on 2026-12-22 (`signoff run` on a clean clone, described in section 5), and from the z-domain model fed by the model bench's own schematic runs at the same corner. No extraction exists. The table lists each figure against its limit and names the bench that made it in that run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 2.50 | 2.24 | 2.83 | at most 4.0 | ring bench |
| Highest output frequency, band 31 code 14 (GHz) | 8.23 | 7.21 | 9.22 | at least 6.0 | ring bench |
| Least band overlap over 4 to 6 GHz (%) | 59.0 | 40.1 | 65.7 | at least 15 | ring bench |
| Band step at 6 GHz (MHz) | 179 | 155 | 200 | | ring bench |
| DAC reach at 6 GHz (band steps) | 1.60 | 1.42 | 1.66 | | ring bench |
| Kv at 4 / 6 GHz (GHz/V) | 8.38 / 8.52 | 6.73 / 6.81 | 9.52 / 9.86 | | ring bench |
| Proportional kick up / down at gain 1.5, codes 0 and 15, both starting states of the bias (MHz) | 892 to 951 / 965 to 1003 | 560 to 632 / 708 to 729 | 1144 to 1195 / 1142 to 1209 | | ring bench |
| Kick ratio, codes 0 and 15, both starting states | 0.889 to 0.983 | 0.7716, unmet, to 0.892 | 0.951 to 1.041 | 0.8 to 1.25 | ring bench |
| Worst rate creep while read (MHz/ns) | 0.51 | 0.18 | 0.53 | at most 1 | ring bench |
| Reference buffer rising edge (ps) | 7.4 | 11.5 | 5.1 | at most 20 | reference buffer deck |
| Bias filter at 1 MHz, least of four lines (dB) | 26.1 | 28.9 | 22.7 | at least 20 | bias deck |
| Bias lines after the settle wait, worst (mV) | 0.0042 | 0.093 | 0.0021 | at most 1 | bias deck |
| Leakage drop across a filter resistor, worst (mV) | 0.67 | 2.08 | 0.27 | at most 5 | bias deck |
| Proportional charge, 20 / 40 / 100 ps late (ps of Ip) | 20.8 / 39.2 / 96.5 | 21.5 / 40.2 / 95.8 | 20.0 / 37.6 / 96.1 | within 20 % | PFD deck |
| BBPD threshold, fb minus ref, at the transistor deck's step / at 5 ps (ps) | -3.24 (2 ps) / -3.55 | -6.46 (2 ps) / -6.47 | -1.69 (1 ps) / -1.82 | every edge simulates and decides | BBPD skew deck |
| Trim step at code 32 (ps) | 0.58 | 0.88, unmet | 0.31 | at most 0.667 | trim deck |
| Trim range, codes 0 to 63 (%) | 18.6 | 27.8 | 10.5, unmet | at least 16 | trim deck |
| Buffer edge at the sampling switch, rise / fall (ps) | 7.0 / 6.4 | 11.9 / 10.6 | 4.5 / 4.1 | at most 15 | buffer deck |
| Lock (settling run and transistor run) | 1 | 1 | 1 | 1 | loop bench |
| Settling run: start error; worst error, its margin to the lock band and frequency error over the last 16 of 48 cycles | 111 ps; -7.3 ps, 19.3 ps, -53 ppm | 103 ps; -23.9 ps, 2.8 ps, -190 ppm | 117 ps; 4.7 ps, 22.0 ps, 69 ppm | within 26.7 ps and 0.1 % | loop bench, settling run |
| Transistor run: largest step; count; worst error and its margin before the steps; reference steps | 2 ps; 16 in 14 of 14 cycles; 5.5 ps, 21.2 ps; both pass | 2 ps; 16 in 14 of 14; 5.1 ps, 21.6 ps; both pass | 1 ps; 16 in 14 of 14; 4.7 ps, 21.9 ps; both pass | | loop bench, transistor run |
| Reference spur (dBc) | -50.5 | -40.9 | -44.4 | at most -33 | loop bench, transistor run |
| Net proportional pulse in lock (ps) | 0.89 | 2.53 | 0.12 | | loop bench, transistor run |
| Power at 6 GHz, IP supply (mW) | 3.27 | 2.75 | 4.07 | at most 13 (tt) | loop bench, transistor run |
| Model against the transistor run, +-30 ps steps (%) | 9.1 | 12.0 | 17.4 | at most 20 | loop bench, transistor run and model |
| Model against the settling run, first 24 cycles (%) | 10.9 | 13.4 | 12.6 | | loop bench, settling run and model |
| Loop bandwidth at 4 / 6 GHz (MHz) | 9.42 / 9.54 | 6.46 / 6.52 | 11.41 / 11.74 | 6 to 20 | model bench |
| Integrated jitter 1 to 100 MHz at 6 GHz, estimate (ps) | 4.88 | 5.32 | 4.83 | at most 5 (tt) | model bench: .noise and ISF estimate |
| of which ring stages / ring control current / modulator / bias lines / DAC (ps) | 3.09 / 2.17 / 2.22 / 1.78 / 1.16 | 3.68 / 2.64 / 1.75 / 1.74 / 1.21 | 2.76 / 1.84 / 2.55 / 2.05 / 1.19 | | model bench |
| Lock time at 250 MHz from reset release, band search included (us) | 4.08 | 4.08 | 4.08 | at most 5 | model bench with the RTL in Icarus |
| Logic bench, failed cases | 0 of 28 | | | 0 | logic bench (tt, ss and ff fits) |

The divider divides by 16 from 2 to 12 GHz, the BBPD gives the right sign at 20 ps late and early, and the duty detector decides right at 48.5 and 51.5 % in both chopper states, at all three corners, in the same run. The loop runs at the highest proportional gain, 1.5 times Ip. The settling run replaces the ring and divider by an oscillator fitted to the ring at its corner, and starts about 100 ps from lock: at tt it crosses zero at cycle 13, undershoots to -24.5 ps at cycle 23 and recovers on the tracking gain; at ss it undershoots to -28.1 ps and is still at -23.9 ps in its last 16 cycles, so it passes the lock band with 2.8 ps to spare. The transistor run starts in lock, gives the count, the spur and the power over three cycles, then takes a +30 ps and a -30 ps reference step with the integral path held; each step's mean correction rate over four cycles lies within a factor of two of the kick measured with short pulses, against the model's baseline of the same DAC codes. Its largest step is 2 ps, and 1 ps at ff, where the BBPD skew deck stopped with "timestep too small" when run by hand at 2 ps (see the failure note on the BBPD's numerical collapse). The power excludes the logic, which has no netlist yet. The tuning curves at tt (ring bench) are in `doc/tuning_curves.png` and the lock transient of both loop runs at tt in `doc/lock_transient.png`, both from the CI run above. The ss kick ratio from the bias lines as the settle wait leaves them (0.7716) is below its row, the trim's step and range rows are open (see the failure note on the trim's corner spread), and duty cycle after correction, static phase error, the flow's rows and the four faults are not built yet. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

## 3. Getting started

The project needs the `signoff` command, ngspice 45 with its XSPICE code models and OSDI, Icarus Verilog, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and the last line it prints is the verdict: only SIGNOFF PASS is signed off. On a fresh machine with these tools, the two commands below install the Python packages (pytest, NumPy, Matplotlib and cocotb) and run the main job (the loop bench at tt, which measures the ring, runs the plain loop decks `benches/loop_settling.sp` and `benches/loop_transistor.sp`, compares them with the model and prints its figures, then plots the lock transient; about 20 to 30 minutes on an eight-core machine, two ngspice processes at once) and the tests.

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

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`) and the whole sign-off, then prints `signoff/pending`. Its last run, on 2026-12-22 on a clean clone of commit c815c46 with an empty HOME, ended in SIGNOFF FAIL with exit 1 after 3539 s (59 minutes on the eight cores, over the 55-minute aim). The closed loop lost lock at ss and ff after the thermometer DAC, the segmented trim, the wider clock buffer and the fb pad came in together (settling run at ss and ff, transistor run at ff), so `lock_corners`, `ref_spur` at ff (-32.1 dBc) and `model_agreement` at ff (59.3 %) failed; their cause is not found and they now stand in `signoff/pending`, which was not in that run's list. The detector bench (static phase error 6.84, 6.82 and 6.74 ps at tt, ss and ff, met; net pulse 53.5 to 57.0 ps, unmet) and the corrector bench (stopped at tt and ff with the segmented trim, 2.34 % duty error at ss) ran in it. CI was not rerun after the pending list changed. Each bench's CPU against its budget is in `doc/cpu_time.rst`, whose figures predate these benches.

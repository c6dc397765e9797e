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

The figures below come from transistor-level schematics with estimated wire loads, run through `signoff sim` on this submission's blocks on 2026-12-21, and from the z-domain model fed by the model bench's own schematic runs at the corner. No extraction exists. The ring's control path now carries four times the starver current and its bias line is filtered by 400 kOhm and 8 pF (see the failure note on the ring's control noise); every figure below is from that design. The ring bench figures come from its runs at its 1.5 ps step (finer above 6 GHz); the model and loop benches swept the ring at the former 2 ps step. The table lists each figure against its limit and names its run. The full sign-off run of this submission is described after the table.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 2.50 | 2.24 | 2.83 | at most 4.0 | ring bench |
| Highest output frequency, band 31 code 14 (GHz) | 8.23 | 7.21 | 9.22 | at least 6.0 | ring bench |
| Least band overlap over 4 to 6 GHz (%) | 59.0 | 40.1 | 65.7 | at least 15 | ring bench |
| Band step at 6 GHz (MHz) | 180 | 155 | 200 | | ring bench |
| DAC reach at 6 GHz (band steps) | 1.60 | 1.42 | 1.66 | | ring bench |
| Kv at 4 / 6 GHz (GHz/V) | 8.38 / 8.52 | 6.73 / 6.81 | 9.52 / 9.87 | | ring bench |
| Proportional kick up / down at gain 1.5 (MHz) | 892 to 948 / 965 to 993 | 567 to 632 / 708 | 1144 to 1188 / 1139 to 1197 | | ring bench |
| Kick ratio, codes 0 and 15 | 0.90 to 0.98 | 0.8006 to 0.89 | 0.96 to 1.04 | 0.8 to 1.25 | ring bench |
| Worst rate creep while read (MHz/ns) | 0.28 | 0.18 | 0.33 | at most 1 | ring bench |
| Bias filter at 1 MHz, least of four lines (dB) | 26.1 | 28.9 | 22.7 | at least 20 | bias deck |
| Bias lines after the settle wait, worst (mV) | 0.0006 | 0.093 | 0.00005 | at most 1 | bias deck (tt and ff by signoff sim; ss inside the CI run of commit 788b33c) |
| Leakage drop across a filter resistor, worst (mV) | 0.67 | 2.08 | 0.27 | at most 5 | bias deck (ss inside the CI run, as above) |
| Proportional charge, 20 / 40 / 100 ps late (ps of Ip) | 20.3 / 39.1 / 96.5 | 20.2 / 39.1 / 95.2 | 20.1 / 37.8 / 96.0 | within 20 % | PFD deck (earlier runs; the PFD and proportional path did not change) |
| Trim step at code 32 (ps) | 0.58 | 0.88, unmet | 0.31 | at most 0.667 | trim deck (earlier runs, same trim) |
| Trim range, codes 0 to 63 (%) | 18.6 | 27.8 | 10.5, unmet | at least 16 | trim deck (earlier runs, same trim) |
| Buffer edge at the sampling switch, rise / fall (ps) | 7.0 / 6.4 | 11.9 / 10.6 | 4.5 / 4.1 | at most 15 | buffer deck (earlier runs, same buffer) |
| Lock (settling run and transistor run) | 1 | 1 | no figure | 1 | loop bench |
| Settling run: start error, then worst error and frequency error over the last 32 of 64 cycles | 110 ps; -15.9 ps, -218 ppm | 102 ps; -24.4 ps, -196 ppm | stopped at 2 ps and at 1.9 ps (77.9 ns) | within 26.7 ps and 0.1 % | loop bench, settling run |
| Transistor run: count, worst error, reference steps | 16 in 20 of 20 cycles, 16.6 ps, both steps pass | 16 in 20 of 20 cycles, 14.5 ps, both steps pass | completed at 1.9 ps, not judged | | loop bench, transistor run |
| Reference spur (dBc) | -53.2 | -47.0 | | at most -33 | loop bench, transistor run |
| Net proportional pulse in lock (ps) | -9.5 | 2.3 | | | loop bench, transistor run |
| Power at 6 GHz, IP supply (mW) | 3.27 | 2.75 | | at most 13 (tt) | loop bench, transistor run |
| Model against the transistor run, +-30 ps steps (%) | 16.9 | 9.9 | | at most 20 | loop bench, transistor run and model |
| Model against the settling run, first 24 cycles (%) | 15.5 | 15.3 | | | loop bench, settling run and model |
| Loop bandwidth at 4 / 6 GHz (MHz) | 9.41 / 9.50 | 6.45 / 6.50 | 11.40 / 11.72 | 6 to 20 | model bench |
| Integrated jitter 1 to 100 MHz at 6 GHz, estimate (ps) | 4.89 | 5.26 | 4.80 | at most 5 (tt) | model bench: .noise and ISF estimate |
| of which ring stages / ring control current / modulator / bias lines / DAC (ps) | 3.11 / 2.16 / 2.22 / 1.78 / 1.16 | 3.60 / 2.64 / 1.75 / 1.74 / 1.21 | 2.69 / 1.85 / 2.54 / 2.09 / 1.18 | | model bench |
| Lock time at 250 MHz from reset release, band search included (us) | 4.08 | 4.08 | 4.08 | at most 5 | model bench with the RTL in Icarus |
| Logic bench, failed cases | 0 of 28 | | | 0 | logic bench (tt, ss and ff fits) |

The divider divides by 16 from 2 to 12 GHz, the BBPD gives the right sign at 20 ps late and early, and the duty detector decides right at 48.5 and 51.5 % in both chopper states, at all three corners (earlier runs; those blocks did not change). The loop runs at the highest proportional gain, 1.5 times Ip. At tt the 64-cycle settling run falls from 110 ps through zero at cycle 12, undershoots to -31.7 ps at cycle 21 and recovers on the tracking gain from cycle 24; at ss it undershoots to -29.3 ps and is still at -24.4 ps when its last 32 cycles begin, so it passes the lock band with 2.3 ps to spare. In the transistor run at tt the error stays at -16.6 ps for seven cycles with the DAC code unchanged and a net down pulse of about 20 ps each cycle (up 40 ps, dn 60 ps, read from the saved waves at the run's 2 ps resolution): the proportional path holds the phase while the accumulator moves within one DAC code, and the code falls by one only at the seventh cycle. This was not analysed further. The model-against-transistor figures come from the loop bench itself. The power excludes the logic, which has no netlist yet; the control path's larger current adds about 1.2 mW. At ff the loop bench gave no figures: its settling run stopped with "timestep too small" at 2 ps and at 1.9 ps (see the failure note on the 2 ps step at ff). The tuning curves at tt are in `doc/tuning_curves.png` and the lock transient of both loop runs at tt in `doc/lock_transient.png`, both remade from the runs named above. A segmented trim that met the trim rows at every corner left the ring bench's operating point unsolvable at ff, so the first trim is committed and its rows are open (see the failure note on the trim's corner spread). Duty cycle after correction, static phase error, the flow's rows and the four faults are not built yet. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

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

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`: 243 passed) and the whole sign-off, then prints `signoff/pending`. It was run on 2026-12-21 on a clean clone of commit 788b33c (the committed design; later commits change only records and comments) with an empty HOME: it ended in SIGNOFF OPEN with exit 0 after 6017 s, 24 of 35 spec items passed and every failing item on the pending list. In that run the ring bench met every row at tt, ss and ff (kick ratio 0.8006 at ss, creep at most 0.33 MHz/ns), the model bench met the jitter row at tt (4.89 ps) and the bandwidth (9.41 / 9.53, 6.46 / 6.52 and 11.41 / 11.74 MHz) and lock-time rows at every corner, the loop bench at tt gave `locked = 1` in 4122 s (settling run -7.3 ps and -16 ppm over its last 32 cycles, transistor run worst 17.6 ps, spur -54.9 dBc, power 3.27 mW, `model_error_pct` 16.6), the loop bench at ss ran out of its 100 minutes with its settling run at about 149 of 175 ns, and at ff the settling run stopped with "timestep too small" at 2 ps and at 1.9 ps (72.7 ns) while the transistor runs passed at 1.9 ps. The logic bench, the bias deck and the block decks met their rows except the two trim rows. The loop bench bounds the wall time, so CI misses its 30-minute aim; the loop bench at ss would need about 110 minutes beside the others, which the 120-minute CI limit does not leave. CPU records are in `doc/cpu_time.rst`.

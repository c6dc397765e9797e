# Ustrel

Ustrel is a 4.0 to 6.0 GHz sampling-clock PLL with its own duty-cycle corrector, for the ADC of a receiver, built at transistor level in ASAP7 at 0.7 V from -40 to 125 C. The range holds at the sign-off corners, and it is not met with the resistors and capacitors skewed against the transistors (see `signoff/pending`). The loop is digitally enhanced and has no loop-filter capacitor. A PFD steers a proportional current of 260 uA at gain 1 (the loop runs at gain 1.5) into the 0.5 kOhm DAC resistor for an immediate phase correction, and a bang-bang detector feeds a 14-bit accumulator whose first-order delta-sigma modulator drives a 4-bit DAC on the same node. The control voltage tunes a three-stage current-starved ring through a degenerated pair referenced to a mid-code replica of the DAC, the range is set by 31 equal band units, and a TSPC divide-by-16 closes the loop from a 250 to 375 MHz reference. A switched-load trim, a chopped duty detector and a clock buffer deliver the clock to the ADC's sampling switch.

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

The figures below come from transistor-level schematics with estimated wire loads, run by the CI run of commit 2062c4f on 2026-12-25 (`signoff run` on a clean clone, described in section 5), and from the z-domain model fed by the model bench's own schematic runs at the same corner. No extraction exists. The table lists each figure against its limit and names the bench that made it in that run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 3.03 | 2.71 | 3.40 | at most 4.0 | ring bench |
| Highest output frequency, band 31 code 14 (GHz) | 8.57 | 7.45 | 9.66 | at least 6.0 | ring bench |
| Least band overlap over 4 to 6 GHz (%) | 70.3 | 36.4 | 91.9 | at least 15 | ring bench |
| Band step at 6 GHz (MHz) | 173 | 148 | 193 | | ring bench |
| DAC reach at 4 / 6 GHz (band steps) | 1.70 / 1.71 | 1.36 / 1.39 | 1.92 / 1.93 | at least 1.3 (architecture) | ring bench |
| Kv at 4 / 6 GHz (GHz/V) | 8.51 / 8.68 | 6.59 / 6.68 | 9.87 / 10.26 | | ring bench |
| Proportional kick up / down at gain 1.5, codes 0 and 15, both starting states of the bias (MHz) | 1098 to 1191 / 1194 to 1279 | 796 to 874 / 862 to 945 | 1400 to 1499 / 1437 to 1552 | | ring bench |
| Kick ratio, codes 0 and 15, both starting states | 0.859 to 0.995 | 0.851 to 0.999 | 0.906 to 1.039 | 0.8 to 1.25 | ring bench |
| Worst rate creep while read (MHz/ns) | 0.30 | 0.15 | 0.52 | at most 1 | ring bench |
| Least band overlap over 4 to 6 GHz with mismatch, worse of worst seed and mean less 3 sigma (%) | 19.1 | 3.9 | 18.2 | at least 0 | ring mismatch bench, 16 seeds |
| Band 0 code 1, highest seed / band 31 code 14, lowest seed (GHz) | 3.44 / 7.35 | 2.97 / 6.16 | 3.99 / 7.95 | at most 4.0 / at least 6.0 | ring mismatch bench, 16 seeds |
| Reference buffer rising edge (ps) | 5.0 | 7.5 | 3.6 | at most 20 | reference buffer deck |
| Bias filter at 1 MHz, least of four lines (dB) | 26.1 | 28.9 | 22.8 | at least 20 | bias deck |
| Bias lines after the settle wait, worst (mV) | 0.0017 | 0.093 | 0.0009 | at most 1 | bias deck |
| Leakage drop across a filter resistor, worst (mV) | 0.76 | 2.19 | 0.33 | at most 5 | bias deck |
| BBPD threshold, fb minus ref, at the transistor deck's step / at 5 ps (ps) | 0.02 (2 ps) / 0.05 | -0.79 (2 ps) / -1.07 | 0.38 (1 ps) / 0.43 | every edge simulates and decides | BBPD skew deck |
| Trim step at code 32 (ps) | 0.30 | 0.55 | 0.16 | at most 0.667 | trim deck |
| Trim range, codes 0 to 63 (%) | 33.3 | 57.7 | 18.2 | at least 16 | trim deck |
| Buffer edge at the sampling switch, rise / fall (ps) | 5.0 / 4.5 | 8.2 / 7.0 | 3.4 / 3.0 | at most 15 | buffer deck |
| Net pulse in lock over 16 mismatch seeds, worse of worst seed and \|mean\| + 3 sigma (ps) | 13.91 | 15.39 | 12.21 | at most 22 | detector bench, transistors |
| Net pulse mean / sigma over the seeds (ps) | 0.42 / 4.49 | 0.44 / 4.98 | 0.21 / 4.00 | | detector bench, transistors |
| Static phase error, fb at q4 against ref_in at the bb threshold, over 16 mismatch seeds (ps) | 4.99 | 7.06 | 3.53 | at most 8 | detector bench, transistors |
| Static phase error mean / sigma over the seeds (ps) | 0.57 / 1.47 | -0.23 / 2.28 | 0.85 / 0.89 | | detector bench, transistors |
| Duty error after correction at 4 / 6 GHz over 16 mismatch seeds, worse of worst seed and \|mean\| + 3 sigma (%) | 0.325 / 0.333 | 0.295 / 0.555 | 0.305 / 0.428 | at most 1.5 | corrector bench, transistors and the RTL search in Icarus |
| Trim margin at 4 GHz over the worst raw error and 3 sigma of detector offset (%) | 6.64 | 15.34 | 1.80 | at least 0 | corrector bench, transistors |
| Duty detector offset, one sigma (% of duty) | 0.53 | 0.66 | 0.48 | | corrector bench, transistors |
| Unreachable case flagged; searches ending at a code limit | 1; 0 | 1; 0 | 1; 0 | 1; 0 | corrector bench, transistors and the RTL search in Icarus |
| Lock (settling run and transistor run) | 1 | 1 | 1 | 1 | loop bench |
| Settling run: start error; error, its margin to the lock band and frequency error over the last 16 cycles; cycle where it settles within 13.3 ps; overshoot; cycles run | 98 ps; 8.3 ps, 18.4 ps, -173 ppm; 58; 16.5 ps; 90 | 103 ps; -3.7 ps, 23.0 ps, 90 ppm; 11; 12.2 ps; 96 | 106 ps; -15.7 ps, 11.0 ps, -99 ppm; 73; 26.2 ps; 86 | within 26.7 ps and 0.1 % | loop bench, settling run |
| Transistor run: largest step; count; worst error and its margin before the steps; reference steps | 2 ps; 16 in 14 of 14 cycles; 6.8 ps, 19.8 ps; both pass | 2 ps; 16 in 14 of 14; 4.8 ps, 21.8 ps; both pass | 1 ps; 16 in 14 of 14; 2.8 ps, 23.9 ps; both pass | | loop bench, transistor run |
| Drift before the first step against the model on the run's own codes, code step and PFD offset (ps a cycle) | -0.48 | -0.63 | -0.10 | within 1, gates the lock flag | loop bench, transistor run and model |
| Reference spur (dBc) | -44.0 | -51.2 | -46.5 | at most -33 | loop bench, transistor run |
| Net proportional pulse in lock (ps) | -5.90 | -3.48 | 2.64 | | loop bench, transistor run |
| Power at 6 GHz, IP supply (mW) | 5.31 | 4.40 | 6.71 | at most 13 (tt) | loop bench, transistor run |
| Model against the transistor run, +-30 ps steps (%) | 15.9 | 13.6 | 17.0 | at most 20 | loop bench, transistor run and model |
| Loop bandwidth at 4 / 6 GHz (MHz) | 11.80 / 11.97 | 8.51 / 8.61 | 14.45 / 14.86 | 6 to 20 | model bench |
| Integrated jitter 1 to 100 MHz at 6 GHz, estimate (ps) | 4.20 | 4.07 | 4.59 | at most 5 (tt) | model bench: .noise and ISF estimate |
| of which ring stages / ring control current / modulator / bias lines / DAC (ps) | 2.75 / 1.34 / 2.73 / 0.43 / 0.62 | 3.19 / 1.56 / 1.83 / 0.36 / 0.62 | 2.51 / 1.15 / 3.55 / 0.54 / 0.63 | | model bench |
| DAC gain sigma over 16 mismatch seeds (%) | 1.86 | 1.37 | 2.49 | 3 (architecture) | model bench |
| Lock time at 250 MHz from reset release, band search included (us) | 4.08 | 4.08 | 4.33 | at most 5 | model bench with the RTL in Icarus |
| Logic bench, failed cases | 0 of 28 | | | 0 | logic bench (tt, ss and ff fits) |

The loop runs at the highest proportional gain, 1.5 times Ip. The integral path follows a gain schedule that the logic and the loop decks share: each acquisition and band move starts at the tracking KI (8/1024 of a DAC LSB), rises to 64/1024 after 24 cycles of one bb sign and halves at each later change of bb. The settling run replaces the ring and divider by an oscillator fitted to the ring at its corner, starts about 100 ps from lock from the operating point at the code where that oscillator was measured, co-simulates that schedule and runs for the model's slowest settle plus the judged window, at most 96 cycles. It locks at every corner within 0.3 of a code of its preset, but settles within half the lock band at cycles 58, 11 and 73 at tt, ss and ff, against 32 in the architecture's schedule target at tt and ff, and its overshoot at ff is 26 ps against 20. The transistor run starts in lock at a preset interpolated between rate runs at the two codes around it, gives the count, the spur and the power over three cycles, then takes a +30 ps and a -30 ps reference step with the integral path held, each judged on its own response. Its drift before the steps against the model, which takes the code step, the code's arrival and the PFD's offset from the run's own cycles, gates the lock flag. The power excludes the logic, which has no netlist yet. The lock transient of both loop runs at tt is in `doc/lock_transient.png`, from the CI run of commit 15034bd, before the PFD of hand-sized devices. The tuning curves in `doc/tuning_curves.png` come from an earlier ring bench run at tt, before the DAC line and ring line changed. The jitter estimate at tt is 4.20 ps, within the 4.5 ps margin. The ring mismatch rows are met, with 0.2 % of margin at the low end at ff, because the ring line's current still spreads about 7.5 % in one sigma against the architecture's 5 %. The PFD is built from hand-sized devices with four times or more the fins of kit cells on every edge, which took the net pulse's spread from 14 to 18 ps to about 4.4 ps in one sigma, and the corrector's detector has a 128-fin input pair, which took its offset to 0.5 to 0.7 % of duty in one sigma. The reference buffer and the divider's fb stage are equal pairs of hand-sized lvt inverters, so ref and fb reach the detectors with equal edges and the BBPD decides within about 1 ps of zero at its pins at every corner. A delay pair ahead of the divider's last stage sets how long fb follows the ring's edge, and so where in the ring's cycle the proportional pulses land, which moves the ring's answer to them by up to 15 % at ff; it sits ahead of q4, outside the static phase error's path. The static phase error's sigma at ss is the BBPD's own, from its kit input inverters, so that row holds with 12 % of margin on the CI seeds (failure note on the static phase error with the divider's own last stage). The model agreement is 15.9 % at tt, against 9.3 % with the kit-cell PFD, because the new PFD's net width exceeds the skew by 10 to 20 % for skews of 10 to 30 ps, which the model does not hold. With every wire load doubled (`make wire-doubled`, `doc/wire_doubled.rst`) every row of the ring, divider, buffer and loop benches is met, except that the ring bench at ff stops on a kick setting without an operating point; those runs predate the present reference buffer, divider fb stage and delay pair. The flow's rows, the four faults, the crossings (where the output range is missed with the passives against the transistors) and that ring run are open. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

The mismatch rows are met on the CI seeds 1 to 16, but several with little margin, so a second draw of 32 seeds (101 to 132) was run outside CI by the runs of `make mismatch-draw SEEDS=101-132`, in stages at the commits that `doc/mismatch_draw.rst` names, and is recorded there with every failure. The corrector and ring mismatch runs simulate the same blocks as commit 74d1c68, and the model runs at tt and ss held the detectors of hand-sized devices that were later taken back. Every bench that judges mismatch takes its seed list from one place, which the make variable `SEEDS` replaces. On that draw the range ends hold (band 0 code 1 at most 3.84 GHz at ff, band 31 code 14 at least 6.37 GHz at ss), the least band overlap is 1.0 % at ss and the duty error at most 1.27 % at ss. The ring's control current spreads 6.6, 5.6 and 7.8 % in one sigma at tt, ss and ff. The corrector bench's detector decision row misses at ss, where 116 of the comparator's decisions are still unresolved at the end of their window (none at tt and ff), some of them at 40 mV of input; the cause is not traced. The detector part of that draw predates the present edge paths; on them the detector bench gives 3.54, 5.64 and 2.66 ps of static phase error and 13.2, 14.2 and 12.2 ps of net pulse on seeds 101 to 132 (`USTREL_SEEDS=101-132 signoff sim` at each corner on 2026-12-25). A ring line on the DAC line's own reference halved the control current's spread, but the ring bench's held kick at ff had no operating point with it, so it was not kept. Later attempts, also not kept: the ring line at four times its current, on either reference, made the loop drift past 1 ps a cycle at ss; the ring's base alone at 1728 fins took band 31 code 14 at ss under 6 GHz; and the bias core, its start-up kick and the DAC's mid-code replica at four times their current with the base at 1792 fins, together with detectors of hand-sized devices, met the margins that the design review asks for on seeds 1 to 16 (band 0 code 1 at most 3.730 GHz at ff, band 31 code 14 at least 6.604 GHz at ss) and the loop bench at ss and ff, but the loop bench at tt drifted -2.58 ps a cycle against the model and lost lock. That loss came from the loop bench's retry at 1 ps against rate runs at 2 ps, and the ring bench's slow operating points at ff from KLU's Newton steps wandering past ngspice's 1 uV voltage tolerance; with both mended, a CI run of that design on a clean clone (commit 0f93696, not on main, 2026-12-24) met the same margins and locked the loop at every corner (model error 10.5, 5.1 and 8.5 %), but ended in SIGNOFF FAIL after 62.5 minutes: the ring bench at ff read a creep of 1.25 MHz/ns at its up kick at 7.58 GHz, a numerical effect of the 1.5 ps step (-0.06 MHz/ns at 0.94 ps by hand), and the model bench at ff stopped on an operating point since mended, so the design stays out of the product until its kick settings' step is settled (failure notes on the retried transistor run against rate runs at another step and on the ring bench's operating points with the bias core at four times). From those runs the benches keep three start fixes that act only where a run would stop: the loop bench tries the ring bench's other solver settings for its operating point, a ring setting that no solver setting starts takes nodesets from the DC point of its bias, DAC and proportional path, and a loop transistor run that stops on a step too small makes its rate runs and open run again at 1 ps and runs once more at that step. The ring fixture also tries KLU at a 10 uV voltage tolerance after KLU, puts first the try that last solved a setting of the same kind, and tries each solver setting for a held transient.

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
| `doc/` | Design review table, design-failure notes, CPU time records, the doubled-wire and mismatch-draw reports, plots and their generators |

## 5. CI

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`) and the whole sign-off, then prints `signoff/pending`. The latest run, on 2026-12-25 on a clean clone of commit 2062c4f with an empty HOME on an otherwise idle eight-core machine, passed 694 tests and ended in SIGNOFF OPEN with exit 0 after 2757 s (46.0 minutes, signoff run 2733 s), within the 50-minute aim, with 42 of 45 spec items passed, the flow's three rows, which stand in `signoff/pending`, open and the figures of section 2. The loop bench took 16.6, 17.4 and 17.8 minutes of wall time at tt, ss and ff and the corrector bench 28.8, 25.9 and 29.3. Earlier runs and each bench's CPU against its budget are in `doc/cpu_time.rst`.

# Ustrel

Ustrel is a 4.0 to 6.0 GHz sampling-clock PLL with its own duty-cycle corrector, for the ADC of a receiver, built at transistor level in ASAP7 at 0.7 V from -40 to 125 C. The loop is digitally enhanced and has no loop-filter capacitor. A PFD steers a 200 uA proportional current into the 0.5 kOhm DAC resistor for an immediate phase correction, and a bang-bang detector feeds a 14-bit accumulator whose first-order delta-sigma modulator drives a 4-bit DAC on the same node. The control voltage tunes a three-stage current-starved ring through a degenerated pair referenced to a mid-code replica of the DAC, the range is set by 31 equal band units, and a TSPC divide-by-16 closes the loop from a 250 to 375 MHz reference. A switched-load trim, a chopped duty detector and a clock buffer deliver the clock to the ADC's sampling switch.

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

The figures below are from transistor-level schematics with estimated wire loads, run through `signoff sim` on this submission's blocks (ring bench, block decks) on 2026-12-20 and 2026-12-21, and from the loop and ring benches of the CI run of 2026-12-21 on a clean clone. The ring figures at ss and ff for the kicks and the creep come from that CI run. No figure comes from the model, which is not built yet, and no extraction exists. The table lists each figure against its limit.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 2.62 | 2.31 | 2.99 | at most 4.0 | ring bench |
| Highest output frequency, band 31 code 14 (GHz) | 8.19 | 7.23 | 9.12 | at least 6.0 | ring bench |
| Least band overlap over 4 to 6 GHz (%) | 58.9 | 39.9 | 65.5 | at least 15 | ring bench |
| Band step at 6 GHz (MHz) | 172 | 152 | 190 | | ring bench |
| DAC reach at 6 GHz (band steps) | 1.60 | 1.43 | 1.67 | | ring bench |
| Kv at 4 / 6 GHz (GHz/V) | 8.22 / 8.19 | 6.65 / 6.70 | 9.43 / 9.40 | | ring bench |
| Proportional kick up / down at gain 1.5 (MHz) | 845 to 897 / 918 to 942 | 300 to 322 / 335 to 344 | 1084 to 1129 / 1098 to 1148 | | ring bench |
| Kick ratio, codes 0 and 15 | 0.90 to 0.98 | 0.87 to 0.94 | 0.94 to 1.03 | 0.8 to 1.25 | ring bench |
| Worst rate creep while read (MHz/ns) | 0.55 | 0.50 | 2.05, unmet | at most 1 | ring bench |
| Proportional charge, 20 / 40 / 100 ps late (ps of Ip) | 20.3 / 39.1 / 96.5 | 20.2 / 39.1 / 95.2 | 20.1 / 37.8 / 96.0 | within 20 % | PFD deck |
| Net proportional charge in lock (ps of Ip) | 0.06 | 0.22 | 0.03 | | PFD deck |
| Trim step at code 32 (ps) | 0.58 | 0.88, unmet | 0.31 | at most 0.667 | trim deck |
| Trim range, codes 0 to 63 (%) | 18.6 | 27.8 | 10.5, unmet | at least 16 | trim deck |
| Buffer edge at the sampling switch, rise / fall (ps) | 7.0 / 6.4 | 11.9 / 10.6 | 4.5 / 4.1 | at most 15 | buffer deck |
| Lock (settling run and transistor run) | 0: settling run not locked | no value (out of time) | no value (settling run stopped) | 1 | loop bench, CI run |
| Settling run, worst error and frequency error over the last 32 cycles | -37.2 ps, -196 ppm | | | within 26.7 ps and 0.1 % | loop bench, settling run, CI run |
| Transistor run: count, lock band, reference steps | 16 in 20 of 20 cycles, worst 13.7 ps, both steps pass | | | | loop bench, transistor run, CI run |
| Reference spur (dBc) | -47.2 | | | at most -33 | loop bench, transistor run, CI run |
| Power at 6 GHz, IP supply (mW) | 1.75 | | | at most 13 (tt) | loop bench, transistor run, CI run |

The divider divides by 16 from 2 to 12 GHz, the BBPD gives the right sign at 20 ps late and early, and the duty detector decides right at 48.5 and 51.5 % in both chopper states, at all three corners. The kick at ss is about a third of that at tt, which would put the loop bandwidth below its row there; it is open. At tt the loop bench's transistor run passes its count, lock band and both reference steps, but its 64-cycle settling run overshoots from +113 ps to -43 ps and is still at about -20 ps after 64 cycles, so `locked` is 0; at ss the bench ran out of its time and at ff the settling run stopped with "timestep too small". The power excludes the logic, which has no netlist yet. The tuning curves at tt are in `doc/tuning_curves.png` and the lock transient of both runs at tt in `doc/lock_transient.png`, both from the runs named above. Jitter, bandwidth, lock time, duty cycle after correction, static phase error, model agreement and the logic's rows are not built yet. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

## 3. Getting started

The project needs the `signoff` command, ngspice 45 with its XSPICE code models and OSDI, Icarus Verilog, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT`. On a fresh machine with these tools, the two commands below install the Python packages and run the main job (the loop bench at tt, which measures the ring, runs the loop on transistors and prints its figures, then plots the lock transient) and the tests.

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
| `rtl/` | Synthesisable SystemVerilog |
| `model/` | Measurement code shared by the benches, and the ngspice runner |
| `signoff/` | Configuration, the locked limits copy and the pending list |
| `tests/` | pytest and Icarus tests |
| `doc/` | Design review table, design-failure notes, CPU time records, plots and their generators |

## 5. CI

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`: 114 passed) and the whole sign-off, then prints `signoff/pending`. On a clean clone of this submission's design with an empty HOME it took 75 min 16 s of wall time and ended in SIGNOFF FAIL with exit code 1, because the PFD deck ran out of its 30-minute limit at two corners while every bench ran at once (its runs alone take 16 to 17 min), and the `pfd_linear` and `pfd_kick_balance` rows were not on the pending list. The limit is now 60 minutes and both rows are listed, and the ring bench, which took 26 of its 30 minutes in that run, now has 45; these changes were not run through CI again. The loop bench bounds the wall time: it took 72 of its 75 minutes at tt and ran out of time at ss. CPU records are in `doc/cpu_time.rst`.

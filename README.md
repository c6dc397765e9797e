# Ustrel

Ustrel is a 4.0 to 6.0 GHz sampling-clock PLL with its own duty-cycle corrector, for the ADC of a receiver, built at transistor level in ASAP7 at 0.7 V from -40 to 125 C. The loop is digitally enhanced and has no loop-filter capacitor. A PFD drives a proportional current into the DAC resistor for an immediate phase correction, and a bang-bang detector feeds a 14-bit accumulator whose first-order delta-sigma modulator drives a 4-bit DAC on the same node. The control voltage tunes a three-stage current-starved ring whose range is set by 31 equal band units, and a TSPC divide-by-16 closes the loop from a 250 to 375 MHz reference. A switched-load trim, a chopped duty detector and a clock buffer deliver the clock to the ADC's sampling switch.

## 1. Block diagram

```
 ref_in ─► refbuf ─┬─► pfd ──up/dn──► prop ──Iprop──┐
                   │                                ▼
                   ├─► bbpd ──bb──►┐          vctl node ◄── dac ◄── dac_code[3:0]
                   │               │          (R to vss)     ▲
                   │          ustrel_ctrl (logic, ref clock) │
                   │           accumulator 14b → ΔΣ 4b ──────┘
                   │               │ band (31 units)        bias ─► RC filter ─► ring, dac, prop
                   │               ▼
 fb ◄── div16 ◄── ring (3-stage, starved) ─► dcc_trim ─► clkbuf ─► clk_out ─► ADC switch + 20 fF
                                                  ▲                   │
                                       dcc_code[5:0]      duty_det ◄──┘ ──cmp──► logic
```

## 2. Results

The figures below come from the sign-off run of this submission's CI (`signoff run signoff/ustrel.toml`, on a clean clone, 2026-12-20), on schematics with estimated wire loads, except the loop's tt and ff figures, which come from `signoff sim` runs of the same loop bench code, because in the sign-off run the bench stops in its settling run at tt and ff and prints nothing. The loop's figures are all from its in-lock run: ten reference cycles with every block on transistors. No figure here comes from the model, which is not built yet. The table lists each figure against its limit.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 (GHz) | 2.44 | 3.27 | 1.88 | at most 4.0 | ring bench | schematic |
| Highest output frequency, band 31 code 14 (GHz) | 8.74 | 10.46 | 7.33 | at least 6.0 | ring bench | schematic |
| Least band overlap over 4 to 6 GHz (%) | 49.1 | 0.9, unmet | 45.5 | at least 15 | ring bench | schematic |
| Band step at 6 GHz (MHz) | 195 | 234 | 168 | | ring bench | schematic |
| Kv at 6 GHz (GHz/V) | 4.86 | 4.42 | 4.83 | | ring bench | schematic |
| Lock | not held | not held | not held | locked | loop bench, in-lock run | schematic |
| Phase error over 10 cycles (ps) | +43 to -125 | +62 to -8 | +106 to +15 | within 26.7 | loop bench, in-lock run | schematic |
| Reference spur (dBc) | -23.4, unmet | -24.3, unmet | -25.7, unmet | at most -33 | loop bench, in-lock run | schematic |
| Power at 6 GHz, IP supply (mW) | 0.85 | 0.76 | 0.98 | at most 13 (tt) | loop bench, in-lock run | schematic |

The power excludes the logic, which has no netlist yet. The loop does not hold lock yet, so its spur is measured on a moving phase. The lock transient of the in-lock run at tt is in `doc/lock_transient.png` and the tuning curves at tt in `doc/tuning_curves.png`. Jitter, bandwidth, lock time, duty cycle, static phase error, model agreement and the logic's rows are not built yet. Every unmet or unbuilt item stands in `signoff/pending` with its reason.

## 3. Getting started

The project needs the `signoff` command, ngspice 45 with its XSPICE code models and OSDI, Icarus Verilog, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT`. On a fresh machine with these tools, the two commands below install the Python packages and run the main job (the loop bench at tt, which measures the ring, runs the loop on transistors and prints its figures) and the tests. The main job currently stops in its settling run (`doc/failures/11_fitted_run_stall.rst`), so it prints no figures and makes no lock-transient plot; the committed plot was made by `doc/plot_lock.py` from the traces of the in-lock run of the same bench.

```
make setup loop
make setup test
```

`make signoff` runs the whole sign-off (`signoff run signoff/ustrel.toml`), as CI does. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 4. Layout

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, with the reason for each size |
| `benches/` | ngspice decks and the bench scripts that signoff runs |
| `rtl/` | Synthesisable SystemVerilog |
| `model/` | Measurement code shared by the benches, and the ngspice runner |
| `signoff/` | Configuration, the locked limits copy and the pending list |
| `tests/` | pytest and Icarus tests |
| `doc/` | Design review table, design-failure notes, plots and their generators |

## 5. CI

`.ci/run` installs make and the Python packages, builds the logic, runs the tests (`make setup test`: 77 passed) and the whole sign-off, then prints `signoff/pending`. On a clean clone of this submission with an empty HOME it ended in SIGNOFF OPEN with exit code 0 after 45 min 11 s of wall time (110 min of CPU on eight cores). The sign-off itself took 2702 s, bounded by the loop bench at ss, which ran to its 45-minute limit in its settling run.

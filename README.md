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

The figures below come from the runs named beside them, on schematics with estimated wire loads at the typical corner (tt, 0.70 V, 25 C) unless a corner is given. The table is filled from `build/signoff/ustrel/spec/values.csv` of the last sign-off run.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lowest output frequency, band 0 code 1 | see `signoff run` | at most 4.0 GHz | ring bench | schematic |
| Highest output frequency, band 31 code 14 | see `signoff run` | at least 6.0 GHz | ring bench | schematic |
| Least band overlap over 4 to 6 GHz | see `signoff run` | at least 15 % | ring bench | schematic |
| Lock | see `signoff run` | locked | loop bench, both runs | schematic |
| Reference spur at 6 GHz | see `signoff run` | at most -33 dBc | loop bench, in-lock run | schematic |
| Power at 6 GHz | see `signoff run` | at most 13 mW | loop bench, in-lock run | schematic |

Figures not in this table (jitter, bandwidth, lock time, duty cycle, static phase error, model agreement, logic) are not built yet and stand in `signoff/pending` with their reasons.

## 3. Getting started

The project needs the `signoff` command, ngspice 45 with its XSPICE code models and OSDI, Icarus Verilog, GNU make, Python 3 and the ASAP7 kit under `$PDK_ROOT`. On a fresh machine with these tools, the two commands below install the Python packages and run the main job (the transistor loop at tt with its figures and the lock-transient plot `doc/lock_transient.png`) and the tests.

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

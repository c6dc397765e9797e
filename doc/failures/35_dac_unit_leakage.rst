.. ---------------------------------------------------------------------------
.. 35_dac_unit_leakage.rst: DAC reach lost to the units' gate leakage
.. ---------------------------------------------------------------------------

DAC reach lost to the units' gate leakage
=========================================

**Seen.** The thermometer DAC's first units of 24 fins at 240 nm gave a
code step of 2.71 mV against 2.25 mV for the binary DAC's 6 fins at 60 nm
(DC sweep of the bias block and DAC at tt), so they were cut to 20 fins
(2.27 mV). With those units the ring bench at tt (``signoff sim`` of
2026-12-22) met its rows, but the DAC's reach at 6 GHz fell from 1.60 to
1.44 band steps, the least overlap from 59.0 to 43.8 % and Kv over the code
span from 8.52 to 7.63 GHz/V, although vctl still moved 34 mV from code 0 to
code 15.

**Cause.** A unit that is off has its drain pulled to vdd, and one that is on
has it at vctl, so the units' gate leakage into the DAC line changes with
the code. Through the line's 1.6 MOhm filter resistor the line moved by
34 uV a code, and the mid-code replica, which hangs on the same line, moved
vmid up by 0.22 mV a code, a tenth of the code step, against 0.015 mV for
the 6-fin units. The tuning pair compares vctl with vmid, so a tenth of
every step is lost at DC. The filter holds the line for its 3 us time
constant, so code changes within the loop's bandwidth see the full step and
slower ones the reduced one.

**Attempts.**

- The DAC line's filter at 400 kOhm and 8 pF (same pole, bypass switches
  four times wider), with 21-fin units: vmid moved 0.06 mV a code and the
  step was 2.24 mV, but the bias deck at ss left the DAC line 38.5 mV from
  its final value after the settle wait (row at most 1 mV), because the
  line's 10 uA diode current cannot charge 8 pF in 341 ns. Withdrawn.
- Kept: 20-fin units with the 1.6 MOhm filter. The bias deck at ss gives a
  leakage drop of 3.55 mV on the DAC line (row at most 5 mV, 2.08 mV with
  the binary DAC) and meets its other rows.

**Fix.** Not made. The reach and overlap rows keep their margin at tt with
the loss. The DAC line's filter could follow the ring line (400 kOhm and
8 pF with four times the diode current so that it settles in time), or an
off unit's current could be steered into a node held at vctl's level so
that its drain does not move.

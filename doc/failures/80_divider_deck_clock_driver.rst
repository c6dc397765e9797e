.. ---------------------------------------------------------------------------
.. 80_divider_deck_clock_driver.rst: divider deck stops at ff
.. ---------------------------------------------------------------------------

Divider deck stopped at ff in its kit clock driver
==================================================

**Seen.** With every wire load doubled, the divider deck at ff stopped its
4 GHz run with "timestep too small" at 8.82 ns, with the trouble at the
drain node of the kit clock driver (``xckb``, an INVx2 driven straight by
the ideal pulse source). ``ratio_4g`` read 0 and ``div_ok`` 0, while every
other frequency divided by 16 (signoff sim of div16 at ff with ``--at
wire=2``, 2026-12-23, commit 91a337f). The deck then integrated with the
trapezoidal rule, and it passed at ff with single wires.

**Cause.** The deck's numerics, at the clock driver. In both stops below
the step collapsed to 5e-24 s just after ``div2`` rose through about
0.57 V, 55 to 70 ps after a clock edge and away from any source breakpoint,
while the driver's output sat within 0.1 mV of ground. On the trapezoidal
rule the quiet half cycles rang from step to step (the supply current
changed sign at every 4 ps step with about 0.5 uA, against a steady 1.8 nA
on gear). Runs of the failing frequency alone (ngspice, 3 to 14 CPU seconds
each) gave the following.

* At ff with doubled wires and 4 GHz, the trapezoidal run stopped at the
  same instant with a Newton limit (itl4) of 100. It finished with a ratio
  of 16 at a 2 ps step, with trtol = 1, with abstol = 1e-10, with reltol =
  1e-4, with the default sparse solver, with gear, and with a 2 kOhm
  resistor between the source and the driver.
* Gear alone then stopped the 2 GHz run at ff with single wires at
  2.558 ns, at the same node. It stopped at the same instant with abstol =
  1e-10 and with 1 Ohm in the supply (trouble then at vdd), at 1.556 ns with
  reltol = 1e-4, and at 1.63 ns without the div2 load. The trapezoidal rule
  passed that case, and with the 2 kOhm resistor it stopped at 4.28 ns with
  the trouble at the driver's input.
* Gear with the 2 kOhm resistor finished both cases.

Which device inside the kit cells fails to converge was not traced. The
doubled wires only move the divider's edges onto a bad step, and the
divider itself divided correctly in every run that finished.

**Fix.** The deck integrates with gear and keeps KLU, as the ring and loop
decks do, and the clock driver is fed through 2 kOhm, as the fitted
oscillator feeds its fb buffer in the settling deck. The divider is
unchanged. With both, the whole deck divided by 16 at every frequency from 2
to 12 GHz at tt, ss and ff with single and doubled wires (ngspice runs of
the bench's own decks). The divider power at 6 GHz at tt with single wires
moved from 18.26 uW on the trapezoidal rule to 18.37 uW.

**Runs on the bench.** The divider bench was then run at every corner with
single and doubled wires, each as ``signoff sim signoff/ustrel.toml div16
--corner C`` (with ``--at wire=2`` for doubled wires) from a copy of the tree
at commit 8798c10 on 2026-12-23. These are schematic (transistor) runs, and
their results are given in the next table. Each run divided by 16 at every
frequency from 2 to 12 GHz, so ``div_ok`` read 1 and the row
``divider_toggles`` was met, and each took 51 to 70 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire
     - div_ok
     - div_power_uw
   * - tt
     - 1
     - 1
     - 18.366
   * - ss
     - 1
     - 1
     - 17.507
   * - ff
     - 1
     - 1
     - 19.669
   * - tt
     - 2
     - 1
     - 27.522
   * - ss
     - 2
     - 1
     - 27.027
   * - ff
     - 2
     - 1
     - 28.363

.. ---------------------------------------------------------------------------
.. 02_dac_reach.rst: first ring cut with too little DAC reach
.. ---------------------------------------------------------------------------

DAC reach under one band step
=============================

**Seen.** The first ring at tt stepped about 200 MHz a band, but DAC codes 0
to 15 moved it only 190 MHz (bands 0, 16 and 31 at codes 0, 1, 14 and 15), so
adjacent bands did not overlap at all.

**Cause.** The DAC resistor holds vctl at about 0.35 V rather than the
0.40 V planned, and the tuning device's 1/gm takes part of the tuning
resistor's voltage, so 28 kOhm gave only 2 uA of tuning current over the
DAC span against the 2.8 uA planned.

**Fix.** The tuning resistor went to 18 kOhm, which puts the reach at about
1.4 band steps. Both resistors scale with ``rfac``, so the ratio holds at
every corner.

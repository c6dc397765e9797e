.. ---------------------------------------------------------------------------
.. 10_slow_corner_overlap.rst: band overlap lost at the slow corner
.. ---------------------------------------------------------------------------

Band overlap lost at ss
=======================

**Seen.** The ring bench met the overlap row at tt (47.7 %) and ff
(45.5 %), but gave 0.9 % at ss (0.665 V, 125 C, resistors +20 %), where the
DAC reach fell to 1.02 band steps while the band step grew to 234 MHz.

**Cause.** The DAC resistor grows with the corner, so vctl sits at 0.44 to
0.50 V. The PTAT bias raises the band units at 125 C. The tuning device,
whose source sits above its resistor and whose drain is the ring's control
diode, runs out of drain-source voltage at the top of that range, so its
gain falls just where the band step rises.

**Fix (not done yet).** Give the tuning device drain headroom (a lower vctl
range or a cascode-free sum node), and tie the band unit to the same
resistor-defined current as the tuning path, so the ratio holds over
temperature too. This is the first recorded attempt on this row.

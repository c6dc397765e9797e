.. ---------------------------------------------------------------------------
.. 54_dac_gain_mismatch.rst: DAC gain spread from the bias block's DAC line
.. ---------------------------------------------------------------------------

DAC gain spread from the bias block's DAC line
==============================================

**Seen.** Over mismatch seeds 1 to 16 the DAC's whole gain (code 15 less
code 0) moved 14.8 % in one sigma at tt, against 3 % in the mismatch
budget, and the worst step around the operating code was 1.51 nominal
steps. A DC sweep of the bias block and DAC at tt, with one device at a time
shifted by one sigma, gave the gain changes in the next table.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Device shifted by one sigma
     - Gain change (%)
   * - DAC line diode, 10 fins at 60 nm
     - -10.1
   * - Core NMOS unit device, 4 fins
     - -8.1
   * - DAC line follower, 7 fins
     - +7.4
   * - PTAT mirror of the DAC line, 1 fin
     - +7.0
   * - Core PMOS pair, 8 fins each
     - +5.1, -6.6
   * - Each of the other three followers
     - -2.3 to -2.6
   * - One DAC unit, 20 fins at 240 nm
     - +0.65

**Cause.** The DAC line took 30 % of its current from the PTAT core, whose
own current moves by about a quarter for one sigma of its 4-fin device, and
the rest as one of four followers sharing Rv's current, whose split follows
every follower's threshold. The units then mirrored a 10-fin diode at
gm/Id near 19 /V.

**Fix.** The DAC line has its own Vgs/R reference (Nvrd, Rvd), whose
follower sits inside the loop, and Nvrd's bias comes three quarters from the
line itself. The PTAT share is gone. The line diode has 620 fins at 480 nm
and carries 154 uA, and the units moved to 480 nm, where gm/Id is about
14 /V. Nmin and the replica were resized for the new line voltage, and the
old follower stays on the shared reference to drain to vdd, so the other
lines keep their shares. The same DC sweep over seeds 1 to 16 gives a gain
sigma of 2.14 % and a worst step of 1.20 nominal steps at code 8.4 (tt).
The PTAT share offset the fall of the DAC span at 125 C, so the DAC reach
at ss must be read from the ring bench.

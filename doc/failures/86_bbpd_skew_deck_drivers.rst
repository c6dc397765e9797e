.. ---------------------------------------------------------------------------
.. 86_bbpd_skew_deck_drivers.rst: BBPD skew deck with the new fb stage
.. ---------------------------------------------------------------------------

BBPD skew deck with the new fb stage
====================================

**Seen.** The BBPD skew deck, moved from the kit buffer on fb to the
divider's own fb stage (``div16_fb``), failed three times on 2026-12-23
(``signoff sim signoff/ustrel.toml bbpd_skew --corner C``, schematic,
working tree after commit ea29467):

- At every corner the deck stopped on "unknown subckt" for ``div16_fb``.
- With fb 10 ps early at its source, the sweep at ss started with fb only
  0.62 ps early at the pins, after the threshold, so the first edge
  decided 1 and the monotonic row missed. At tt the transistor sweep
  stopped with "timestep too small" at ref_drive, 343 ps into the run.
- With fb 18 ps early the sweeps at ss and ff met both rows, and at tt the
  transistor sweep stopped again at ref_drive, at 8.74 ns.

**Cause.** The deck instantiates no listed cell that holds ``div16_fb``, so
signoff supplied none. The stand-in for the divider's last stage (INVxp67 on
a 1 fF route) takes 5 to 9.4 ps more than the reference driver, which the
first start left out. The stop at tt is a collapse of the step at the kit
inverter fed from the source through 1 kOhm, at the transistor deck's 2 ps
step and default charge tolerance.

**Fix.** The deck includes ``spice/div16.sp`` through ``$ROOT``, fb starts
18 ps early, and both sources reach their kit inverters through 2 kOhm, as
other decks of the project do for the same reason. A hand run of the
saved tt deck with 2 kOhm met both rows (threshold -0.76 ps at 2 ps and
-1.01 ps at 5 ps, 75 s of CPU). A run with the transistor step at 1 ps in
place of 2 ps also met them and was not kept, since it changes the step
the deck must share with the transistor loop deck.

**Taken back.** The deck went back to its former drivers with the BBPD of
kit cells (failure note on the centred detectors and the model agreement
at ff).

.. ---------------------------------------------------------------------------
.. 05_behavioural_oscillator.rst: stand-in oscillators that broke the run
.. ---------------------------------------------------------------------------

Behavioural oscillator for the settling run
===========================================

**Seen.** The XSPICE ``d_osc`` model moved its edges by the same 12.9 ps for
proportional pulses of 40, 60 and 100 ps, and not at all for 20 ps. The
XSPICE ``square`` model, driven from the transistor vctl node, stopped the
run with "timestep too small" at its first edge, with or without a buffer
between them.

**Cause.** ``d_osc`` samples its control once a half period, so short pulses
are lost. ``square`` sets its next breakpoint from the control voltage, which
the DAC and proportional path move at the same instants.

**Fix.** The settling run uses a quadrature oscillator of two behavioural
current sources and two capacitors, at the divided rate, whose angular rate
follows the ring's measured line. Every proportional pulse is integrated as
phase, and the divided clock comes out through the divider's own kit buffer.

.. ---------------------------------------------------------------------------
.. 08_trapezoidal_stall.rst: trapezoidal integration stalls on kit cells
.. ---------------------------------------------------------------------------

Trapezoidal integration stalls on static kit cells
==================================================

**Seen.** The ring tuning deck and the band sweep of the loop bench stopped
with "timestep too small" at the output of a static kit inverter, at a
moment when many band lines switched together. Without KLU it stopped
sooner.

**Cause.** The trapezoidal rule does not damp the fast modes of the cells'
extracted resistor and capacitor networks, so a burst of edges leaves them
ringing until the step collapses.

**Fix.** The ring and loop decks integrate with ``method=gear`` (with KLU),
which finished the same deck without a failure.

.. ---------------------------------------------------------------------------
.. 04_flop_operating_point.rst: kit flip-flops with no DC solution at ff
.. ---------------------------------------------------------------------------

Kit flip-flops without an operating point at ff
===============================================

**Seen.** Two DFFASRHQNx1 cells on one clock net have no DC operating point
at ff (0.735 V, -40 C): gmin and source stepping both fail. The TSPC divider
can fail its operating point in a large deck too.

**Cause.** The DC solution of a stored state is not unique, and the solver's
continuation steps do not reach any of them at that corner.

**Fix.** Every deck that holds these blocks starts from a supply ramp of
40 ps with ``uic``. The bias lines, whose filters settle in microseconds,
start from their voltages in a DC run of the bias block alone at the same
corner, written as ``.ic`` on the filter capacitors.

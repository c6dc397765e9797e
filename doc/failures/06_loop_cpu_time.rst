.. ---------------------------------------------------------------------------
.. 06_loop_cpu_time.rst: closed loop too slow on transistors
.. ---------------------------------------------------------------------------

Closed loop too slow on transistors
===================================

**Seen.** The whole IP on transistors ran at about 15 s of CPU per simulated
nanosecond at tt (3.5 ns in 63 s, of which 52 s was device evaluation), so
100 reference cycles at 375 MHz would take over an hour a corner. Larger
time steps made it slower, because Newton needed more iterations at the
edges.

**Cause.** Every BSIM-CMG device is evaluated at every iteration whether it
switches or not, and the loop holds over 600 of them, many in static logic
lines and the kit cells' flip-flops.

**Fix.** Static logic lines are driven by kit tie cells and inverters rather
than buffers, and the loop bench uses the two-run route: ten cycles on
transistors alone started near lock, and a 100-cycle settling run with the
ring and divider fitted to their measurements.

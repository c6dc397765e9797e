.. ---------------------------------------------------------------------------
.. 51_transistor_drift_at_ss.rst: drift check missed at ss with a measured preset
.. ---------------------------------------------------------------------------

Drift check missed at ss with a measured preset
===============================================

**Seen.** At ss the rate runs needed their second stop (14 ns) and one move
of the code pair, and gave 5.9996 GHz at code 5 and 6.0127 GHz at code 6
(creep -0.008 and +0.004 MHz a ns), so the preset code was 5.034. The
transistor run stayed in the lock band (worst 3.2 ps), met the spur
(-47.9 dBc) and the model comparison (5.7 %) and passed both step checks,
but its phase before the first step went 2.94, -0.95, -1.78, -2.54 and
-3.25 ps, a gap of -1.65 ps a cycle against the model, and its spur window
was not settled. The step checks' fitted lock code was 4.70
(``signoff sim signoff/ustrel.toml loop --corner ss`` on 2026-12-22,
commit f7ea9e1, transistors).

**Cause, not yet found.** The preset is not the cause. Between the
proportional pulses the run's ring ran at 6.0000 to 6.0004 GHz at code 5
with vctl at 0.3796 V, against 5.9996 GHz and 0.3795 V in the rate run at
code 5. The gap therefore builds while the PFD and the proportional path
act, which the model takes as ideal. A net pulse from the PFD's edge offset
at ss is the first suspect and has not been checked.

**Fix.** Open. The drift check stays at 1 ps a cycle and fails the
transistor run at ss until the cause is found.

.. ---------------------------------------------------------------------------
.. 50_transistor_run_start_point.rst: transistor run started at the reset code's levels
.. ---------------------------------------------------------------------------

Transistor run started at the reset code's levels
=================================================

**Seen.** With the preset taken from rate runs at codes 3 and 4 (5.9854 and
6.0045 GHz, creep -0.17 and -0.15 MHz a ns, preset code 3.76), the
transistor run at ff drifted by +9.9 ps a cycle against the model before
the first step, more than with the old preset of 3.92. It left the lock
band (39.4 ps), its spur window was not settled (-32.5 dBc), both step
checks failed and the model comparison gave 73.3 %. The step checks'
fitted lock code was 5.32 (``signoff sim signoff/ustrel.toml loop --corner
ff`` on 2026-12-22, commit f0493f0, transistors).

**Cause.** At code 4 the run held vctl at 0.3628 V and its ring at 5.976
to 5.985 GHz, where the rate run at code 4 held 0.3653 V and 6.0045 GHz.
The transistor run and its open run started from the operating point at
the reset code 7, which sets the filtered lines (bias, DAC and ring lines,
vmid) to that code's levels. These lines settle over microseconds, so the
whole run kept an offset of about 2.5 mV on vctl (about 23 MHz, 1.2 LSB),
and the ring's rate crept up by only 0.26 MHz a ns.

**Fix.** Both runs start from the operating point at the lock code, the
code that the rate runs give, although the first cycle still runs at the
reset code. The next table gives the transistor run at ff after the fix
(same command on 2026-12-22, commit f7ea9e1, transistors). The settling
run of the same bench still missed its lock at ff, which is a separate
matter.

==============================  ===========  ===============
Figure                          Before fix   After fix
==============================  ===========  ===============
Drift against the model         +9.91 ps     +0.04 ps
Worst error before the steps    39.4 ps      6.2 ps
Spur window settled             no           yes
Reference spur                  -32.5 dBc    -43.3 dBc
Step checks                     failed       passed
Model comparison                73.3 %       15.5 %
Step checks' fitted lock code   5.32         3.75
==============================  ===========  ===============

The drift is given a cycle, against the model on the run's own codes at
the rate runs' code of 3.76.

.. ---------------------------------------------------------------------------
.. 20_two_ps_step_at_ff.rst: a 2 ps step at ff after the control-path change
.. ---------------------------------------------------------------------------

A 2 ps step at ff after the control-path change
===============================================

**Seen.** After the ring's control path was scaled up (see the failure note
on the ring's control noise), two runs at ff went wrong at the 2 ps largest
step that had served before:

- The ring bench read a creep of -2.07 MHz/ns at band 28 code 8 (8.5 GHz)
  and, once the step fell above 6 GHz, 1.08 MHz/ns at band 11 code 15
  (5.3 GHz), against its own 1 MHz/ns row. In both settings the period
  drifted by about 0.05 ps over the read window, while vctl, vmid, the
  ring's bias line and its ps and nx lines stayed flat within 10 uV
  averaged over a period.
- In the loop bench, the transistor run and its twin both stopped with
  "timestep too small" at 18.9 ns, after singular-matrix warnings at an
  internal node of a divider device and at a PFD gate.

**Cause.** The drift is numerical: the same decks rerun at 1 ps (band 28)
and 1.5 ps (band 11) gave -0.09 and 0.10 MHz/ns, and band 28's rate moved
by 0.35 % between 2 and 1 ps. The collapse of the transistor runs was not
analysed beyond the warnings; the settling run had shown the same kind of
collapse at ff before and passed at 1.9 ps.

**Later runs.** The CI run's settling deck at ff stopped at 1.9 ps at
72.7094 ns. The same deck, run again with ngspice's per-point iteration
limit (itl4) raised to 40 and to 100, and with gmin at 1e-10, stopped at
exactly the same time; at 2 ps with itl4 = 100 it stopped at 30.0 ns, and
with backward Euler (maxord = 1) at 0.74 ns. The saved waves show the
reference and fb edges rising within about 2 ps of each other at 72.69 ns.
Two causes fit and neither was checked: the BBPD's flop resolving a
near-metastable sample, or a clash between the reference source's
breakpoints and the co-simulated logic's events, which would explain why
the instant does not move with the Newton settings. A settling run that
locks brings coincident edges often, so a finer step alone is not a fix.

**Fix.** The ring bench's largest step is 1.5 ps up to 6 GHz and falls as
the inverse square of the rate above it (1.33 ps at 7.4 GHz). With it the
ring bench at ff gave a worst creep of 0.33 MHz/ns. A collapsed transistor
run was then repeated with its twin at 1.9 ps, which the later note on the
BBPD's numerical collapse replaced: the loop decks stopped because ngspice's
default charge tolerance never cut their step, and the transistor deck now
runs at 2 ps (1 ps above the nominal supply, that is at ff) and the settling
deck at 5 ps with a tighter tolerance.

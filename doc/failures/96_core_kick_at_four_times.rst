.. ---------------------------------------------------------------------------
.. 96_core_kick_at_four_times.rst: the bias core's kick at four times
.. ---------------------------------------------------------------------------

The bias core's start-up kick at four times its current
=======================================================

**Seen.** With the bias core and the Vgs reference device at four times
their current and fins and the start-up kick Nkick left at one fin, the
bias deck at ff missed ``bias_settle``, a row once met: 407 mV against
1 mV. Its second operating point, in the settle state, ended with the ring
line at 0.9 mV, and the transient from power-up reached 0.298 V, so the
deck compared a settled line with a dead one. The ring mismatch bench at
ff, with the ring's base at 1792 fins as well, stopped at seed 9 with no
DC operating point ("trouble with node xfix.xbias.xenb.n_m0_d"). Both runs
were ``signoff sim signoff/ustrel.toml BENCH --corner ff`` in a clean copy
(schematic, 2026-12-23).

**Cause.** The operating point, not the circuit. By hand the deck's
settle-state operating point at ff, -40 C, failed Newton, gmin stepping and
source stepping, and ngspice's transient operating point then returned a
point with the supply at 0 V, the value of its ramp at time zero; the
transient from power-up starts the core within 50 ns. With Nkick at four
fins, scaled with the core, the same point solved by gmin stepping in
2.6 s with every line where the transient ends (ring line 0.2982 V, core
node nb 0.3254 V), and a nodeset on nb and pb alone did not help.

**Fix.** Nkick has four fins, in proportion to the core it starts. The
bias deck at ff then met every row (``bias_settle`` 0.0008 mV), and the
ring mismatch bench at ff ran all sixteen seeds (band 0 code 1 at most
3.730 GHz, control current sigma 7.37 %), each by ``signoff sim`` in a clean
copy on 2026-12-24. The core at four times, and the kick with it, was later
taken back for the loop's drift at tt (failure note on the loop at tt with
the bias core and the replica at four times).

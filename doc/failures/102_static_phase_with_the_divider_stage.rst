.. ---------------------------------------------------------------------------
.. 102_static_phase_with_the_divider_stage.rst: q4 driven by the divider itself
.. ---------------------------------------------------------------------------

Static phase error with the divider's own last stage
====================================================

**Seen.** The detector bench drove q4 from a kit INVxp67 standing in for
the divider's last stage, a one-fin lvt inverter on the 1 fF q4 route.
With q4 driven by div16's own stages the bench missed the static phase
error row at ss: 11.54 ps against 8 on seeds 1 and 2, with 5.01 and
5.12 ps at tt and ff (``USTREL_SEEDS=1-2 signoff sim signoff/ustrel.toml
detector --corner C``, 2026-12-25, schematic). The nominal settled phase
was +0.14, -4.87 and +2.29 ps at tt, ss and ff, where the stand-in had
given +3.4, -0.0 and +4.6 ps. A threshold search of seeds 1 to 16 at ss
by hand gave a mean of -5.27 ps and a sigma of 2.66 ps (13.3 ps).

**Cause.** The real q4 edge is slower than the stand-in's, so the fb path
(the kit buffer and its 0.55 fF pad) took 47.6 ps at ss against 50.7 ps
for the reference buffer, while the BBPD decided with fb 7.9 ps early at
its pins. Because ref and fb reached the BBPD with unequal edges, its
threshold at the pins scaled with the corner (2.3 ps early at ff, 4.1 at
tt and 7.9 at ss). No pad or last-stage size can follow that spread
without tens of ps of added delay. With mismatch on one part at a time
(eight seeds at ss, by hand) the divider's kit buffer alone gave 3.3 ps of
sigma, because its two-fin first stage sees the slow q4 edge.

**First fix.** The reference buffer and the divider's fb stage became
equal pairs of hand-sized lvt inverters (6 and 18 fins), so the BBPD's
threshold lies within about 1 ps of zero at its pins, and the last stage went
to 10 fins. The detector bench met its rows (static phase error 5.04,
6.91 and 3.69 ps, net pulse 13.6, 15.7 and 12.3 ps), but the loop bench
at ff read a model agreement of 22.6 % against 20, and at ss the
transistor run drifted -2.11 ps a cycle against the model, so lock was
not flagged (``signoff sim signoff/ustrel.toml loop --corner C``,
2026-12-25, schematic). The former design gave 15.1 % and -0.62 ps a cycle
in the same runs.

**Cause of the loop miss.** The two transistor runs at ff gave nearly the
same PFD pulses and vctl areas (net dn 31.7 against 32.4 ps and -3.42
against -3.45 V fs in the first cycle after the +30 ps step), but the ring
moved 4.90 ps against 5.81 ps. The fb path had fallen from about 32 ps to
10 ps at tt, so the proportional pulses reached vctl 18 ps (ff) to 50 ps
(ss) earlier after the ring's edge, 0.11 to 0.30 of its cycle, and the
ring answers a control pulse by an amount that depends on where in its
cycle the pulse lands. A test copy with two inverters and a 3 fF pad
between q4 and the fb stage, restoring the former delay, gave 16.1, 12.0
and 15.5 % and drifts of -0.58, -0.66 and -0.10 ps a cycle.

**Fix.** A pair of lvt inverters (2 and 4 fins, 4 fF between them) ahead of
a four-fin last stage holds fb as late after the ring's edge as before.
Being ahead of q4, it adds nothing to the settled phase or its
mismatch. The figures of the CI seeds were (``signoff sim`` at tt, ss
and ff, 2026-12-25, schematic):

================================================  =============  =============  =============
Figure                                            tt             ss             ff
================================================  =============  =============  =============
Static phase error, seeds 1 to 16 (ps)            4.99           7.06           3.53
Settled phase mean / sigma (ps)                   0.57 / 1.47    -0.23 / 2.28   0.85 / 0.89
Net pulse, seeds 1 to 16 (ps)                     13.91          15.39          12.21
Model agreement (%)                               15.88          13.61          17.01
Drift against the model (ps a cycle)              -0.48          -0.63          -0.10
Reference spur (dBc)                              -44.0          -51.2          -46.5
================================================  =============  =============  =============

On the second draw of seeds 101 to 132 the same circuits gave a static
phase error of 3.54, 5.64 and 2.66 ps (sigma 1.07, 1.67 and 0.66 ps) and a
net pulse of 13.22, 14.17 and 12.19 ps (``USTREL_SEEDS=101-132 signoff sim
signoff/ustrel.toml detector --corner C``, 2026-12-25, schematic, circuits
of commit 5895559). ``doc/mismatch_draw.rst`` holds the whole draw of the
former circuits.

At ss the sigma is the BBPD's own. In a trial with 8 and 24 fins in the
edge paths, mismatch on the BBPD's kit clock inverters alone gave 1.4 ps
and on its fb chain alone 1.1 ps (seeds 1 to 16 at ss, by hand), against
0.5 ps for both edge paths together.

**Bench.** The detector bench now drives q4 from div16's own stages with
their reset and a clock at 16 times the reference. A seed whose charge
run's operating point leaves a PFD output set (seed 9 at ss with 8 and
24 fins in the edge paths) now starts from its settle run, as a seed
without an operating point does. The divider deck needs a charge
tolerance of 1e-16 C, since with the new fb stage its step collapsed at
the clock driver's input at tt and ff. The BBPD skew deck takes the new fb
stage on a 1 fF q4 route, with INVx3 standing in for the last stage.

.. ---------------------------------------------------------------------------
.. 101_ring_point_voltage_tolerance.rst: the ring bench's cost at ff
.. ---------------------------------------------------------------------------

The ring bench's operating points with the bias core at four times
==================================================================

**Seen.** With the bias core, its kick and the DAC's replica at four times
their current, the ring's base at 1792 fins and the centred detectors, the
ring bench at tt and ff spent most of its time on operating points that did
not solve. In a CI run of that design on a clean clone (2026-12-24, with
the hand runs below beside it, stopped after 39 minutes) the bench at tt
had done 30 settings in 30 minutes and at ff 21, against about 26 s a
setting for the former bias in the CI run of commit e1dab5f: at tt KLU failed at most settings and ngspice's own solver or the
tighter relative tolerance solved them, in no steady order; at ff the first
plain settings failed all four solver settings and later ones needed the
DC point's nodesets, with KLU failing there too. A failed try cost about
55 CPU seconds at ff. That run already put the try that last solved a
setting first, which did not help, since the solver that solved changed
from setting to setting.

**Cause.** The start, not the circuit. By hand at ff (band 12 code 15, the
deck of that run with its operating point alone): KLU failed dynamic gmin,
true gmin and source stepping in 55 CPU s; with the nodesets of the whole
fixture less the divider it and ngspice's own solver failed dynamic gmin
stepping as well (stopped then); the fixture without the divider, or
without the trim, solved in 3 to 5 s; a gmin ten times larger or a current
tolerance a hundred times looser failed as before, while a voltage
tolerance of 10 uV in place of ngspice's 1 uV solved it in 7 s by dynamic
gmin stepping, as did a current tolerance a thousand times looser with
twice the relative tolerance. So KLU's
Newton steps on the whole fixture wander by a few microvolts and never meet
the 1 uV test. At tt the looser tolerance moved a setting's rate by 4 ppm
against ngspice's own solver (band and code of ``ring_01``, 5.495698
against 5.495700 GHz) and took 34 against 41 CPU seconds.

**Fix.** The ring fixture's solver settings take KLU with ``vntol=1e-5``
second, after KLU (``benches/ring.py``), and the try that last solved a
setting of the same kind, driven or idle, goes first; the corrector bench's
runs and the loop bench's operating point take the same list. A setting
that KLU solves runs as before. The model bench's transient solver
settings take KLU at its pivot threshold with ``vntol=1e-5`` second, since
its first ring setting at ff failed all five of its settings and solved in
3 s with it (by hand, 2026-12-24).

**Then.** A CI run of that design with these fixes on a clean clone
(2026-12-24, commit 0f93696, not on main) ran the ring bench at tt, ss and
ff in 27, 26 and 39 minutes of wall time and the whole CI in 62.5 minutes,
and ended in SIGNOFF FAIL. The loop locked at every corner. The ring bench
at ff gave its figures, but its held transient at band 14 code 0 up had no
operating point with KLU (ngspice's own solver solved it by hand), and the
line that told of it quoted ngspice's words, so signoff took the bench as
failed; the held transient now tries the solver settings in turn, and the
line is in the bench's own words. The same run's creep at band 14 code 15
up read 1.25 MHz/ns against 1, a numerical effect of the 1.5 ps step at
7.58 GHz: at 0.94 and 0.75 ps the same deck read -0.06 and 0.03 MHz/ns
(by hand), so the kick settings' step is the next point for that design.
The model bench at ff stopped on its first ring setting, mended above.

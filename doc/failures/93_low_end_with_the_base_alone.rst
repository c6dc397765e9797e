.. ---------------------------------------------------------------------------
.. 93_low_end_with_the_base_alone.rst: a lower ring base with the former line
.. ---------------------------------------------------------------------------

Low range end with the base alone
=================================

**Seen.** The ring's base at 1728 fins in place of 1856, with the ring line
as it was (own follower from vd, 148 uA), met the low-end aim but not the
high-end limit. The ring mismatch bench on seeds 1 to 16 gave band 0 code 1
at most 3.540 GHz at ff (aim 3.88) with a control current sigma of 8.56 %,
but band 31 code 14 at least 5.885 GHz at ss, under the 6.0 GHz of the
``range_high_mismatch`` row, a row once met (``signoff sim
signoff/ustrel.toml ring_mismatch --corner ss`` and ``--corner ff``, commit
7e39141 with commit f30049d reverted, schematic, 2026-12-23). The loop bench
at ff stopped in its first operating point, band 15 at code 7 with the ring
stopped, "trouble with node xtie_high.n_m0_g", with ngspice's own solver
setting; the same deck solved by hand with ``.option klu``.

**Cause.** A lower base moves every band down, the top one too: the base
was raised to 1856 fins for the high end at ss with mismatch in the first
place (commit 8be9927). With the spread of 7.5 to 8.6 % in one sigma there
is no base that gives both ends their 3 % of margin; the spread itself has
to fall.

**Fix.** The base went back to 1856 fins. The loop bench keeps the lesson
of its stop: an analog operating point that ngspice's own setting leaves
unsolved is tried at the ring bench's other solver settings, and a point
that solves runs as before (``benches/loop.py``). The next attempt lowers
the spread in the ring line itself, on its own follower (failure note on
the ring line at four times its current, alone).

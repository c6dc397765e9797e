.. ---------------------------------------------------------------------------
.. 67_second_step_check.rst: second reference step judged from a residual
.. ---------------------------------------------------------------------------

Second reference step judged from a residual
============================================

**Seen.** With the ring's control path at twice its devices, the loop
bench at ss lost ``locked`` on its step checks alone
(``signoff sim signoff/ustrel.toml loop --corner ss`` on 2026-12-23,
commit e826bfe, transistors). The transistor run held the lock band (worst
4.8 ps), met the spur (-42.6 dBc) and the model comparison (15.0 %), and the
first step decayed at 0.110 a cycle against 0.123 expected. The second
step's mean rate was 0.2353 a cycle against an expected 0.1176 and a
factor of 2, so it missed by 0.0001.

**Cause.** The measurement, not the loop. The reference moves +30 ps for
five cycles and then back, and each step's decay was read from the run less
the model's run without either step. After five cycles the first step leaves
about two thirds of itself, so the second step started at 11.7 ps and fell
to 4.0 ps, where a few ps of the modulator's codes set most of the rate.
The earlier runs started their second step at 14.5 to 20.3 ps and passed.

**Fix.** Each step is judged on its own response: the first against the
model's run with no shift, the second against the model's run with the
first shift held on (``step_references`` in the loop bench). The rate, its
factor of 2 and the sign rule are unchanged. Rejudged on the saved waves
(``python3 benches/loop.py --rejudge``), the second step starts at 27 to
32 ps and every saved run passes, as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Saved loop run
     - Second step start (ps)
     - Mean rate
     - Expected rate
     - Former start (ps)
   * - ss, commit e826bfe
     - 27.3
     - 0.165
     - 0.118
     - 11.7
   * - tt, commit e826bfe
     - 27.4
     - 0.167
     - 0.156
     - 14.5
   * - tt, commit cce38df
     - 30.1
     - 0.142
     - 0.159
     - 17.1
   * - ss, commit cce38df
     - 31.8
     - 0.125
     - 0.119
     - 16.2
   * - ff, commit cce38df
     - 30.7
     - 0.196
     - 0.192
     - 19.6
   * - tt, commit 7e69b54
     - 28.7
     - 0.158
     - 0.154
     - 15.4
   * - ss, commit 7e69b54
     - 32.0
     - 0.091
     - 0.110
     - 16.0
   * - ff, commit 7e69b54
     - 32.2
     - 0.190
     - 0.192
     - 20.3

.. ---------------------------------------------------------------------------
.. 99_bias_at_four_times_loop_at_tt.rst: the loop at tt with the new bias
.. ---------------------------------------------------------------------------

The loop at tt with the bias core and the replica at four times
===============================================================

**Seen.** The bias core, its start-up kick and the Vgs reference device at
four times their current and fins, the DAC's mid-code replica at four times
(220 fins into 1 kOhm), the ring's base at 1792 fins and the reference
buffer, divider fb stage and BBPD of hand-sized devices met the range and
detector aims where they were run and the loop bench at ss and ff, but not
the loop bench at tt. In the CI run of commit 17e42ca on a clean clone
(2026-12-24, stopped by hand once the loop bench at tt had ended) the
transistor run at tt stopped at 13.6 ns at 2 ps (failure note on the loop's
transistor run stopped at tt), ran through at 1 ps, and then drifted
-2.58 ps a cycle against the model, past the 1 ps limit: its spur window
never settled (-12.5 ps of drift over it), the spur read -35.9 dBc, and
``lock_typical`` and ``lock_corners``, rows once met, read 0. The settling
run locked (lock code 6.38). The figures of the design, each from
``signoff sim`` in a clean copy unless the CI run is named:

- Ring mismatch bench, seeds 1 to 16: band 0 code 1 at most 3.730 GHz at
  ff (control current sigma 7.37 %) and band 31 code 14 at least
  6.604 GHz at ss (sigma about 5.1 %), inside the 3.88 and 6.18 GHz aims.
- Detector bench in the CI run of commit 635953e (stopped by hand after
  the ring bench at ff failed): static phase error 2.08, 3.43 and 1.74 ps
  and net pulse 13.48, 14.46 and 13.49 ps at tt, ss and ff, inside the 6.8
  and 18.7 ps aims.
- Loop bench: locked at ss and ff, model agreement 5.07 and 8.49 %, drift
  -0.54 and 0.04 ps a cycle, spur -57.0 and -69.2 dBc.
- Bias deck at ff: every row met with the kick at four fins.
- Ring bench at ff in the CI run: with the DC start (failure note on a plain
  ring setting without an operating point at ff) it passed ``ring_04`` and
  reached ``ring_32`` after 38 minutes, most settings needing a second
  solver setting, when the run was stopped.

**Cause.** Found later: the bench, not the design. The retry ran the
transistor run at 1 ps against rate runs at 2 ps, and the ring runs 0.12 %
faster at 1 ps, about 3 ps a reference cycle; with rate runs and open run
made again at 1 ps the same design locked at tt with a drift of -0.21 ps a
cycle (failure note on the retried transistor run against rate runs at
another step).

**Fix.** None kept. The bias core, the replica, the base and the centred
detectors went back to their former design, so R47 and R48 stay open. The
benches keep the loop bench's operating point fallback, the ring fixture's
DC start and the transistor run's retry at 1 ps, which act only where a run
would otherwise stop. The retry now makes its rate runs at its own step
(failure note on the retried transistor run against rate runs at another
step), and the loop at tt then locked with this design.

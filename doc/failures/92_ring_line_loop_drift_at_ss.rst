.. ---------------------------------------------------------------------------
.. 92_ring_line_loop_drift_at_ss.rst: the new ring line and the loop at ss
.. ---------------------------------------------------------------------------

The new ring line and the loop's drift at ss
============================================

**Seen.** Once the ring bench started its held kicks from a held
transient's last point (failure note on the ring kick run without an
operating point), the ring line on the DAC line's loop at four times its
current, with the base at 1728 fins (failure notes on the ring control
current spread and the low end with the new ring line), came back as a
candidate: commit 34a86f1 with commits a761448 and f30049d reverted, each
bench by ``signoff sim signoff/ustrel.toml BENCH --corner C`` in a clean
copy on 2026-12-23, schematic, with up to eight runs sharing the machine.

- The ring bench met every row at tt, ss and ff (band 0 code 1 at 2.67,
  2.38 and 2.97 GHz, band 31 code 14 at 8.26, 7.12 and 9.19 GHz, kick
  ratio 0.852 to 1.040, creep at most 0.47 MHz/ns).
- The ring mismatch bench met both 3 % aims: band 0 code 1 at most
  3.448 GHz at ff and 3.027 GHz at tt, band 31 code 14 at least 6.710 GHz
  at ss, overlap at least 7.5 %. At tt it took 9.5 minutes of wall time
  (10 on a first try, which the bench's 10-minute budget stopped), against
  6.5 minutes for the present design beside the same load, because each
  seed's DC sweep took 4 to 30 s against about 6 s.
- The loop bench locked at ff (model agreement 8.96 %, transistor drift
  -0.87 ps a cycle) but not at ss: the transistor run drifted
  -1.26 ps a cycle against the model, past the 1 ps limit, so its spur
  window never settled and ``lock_typical`` and ``lock_corners``, rows once
  met, read 0. The settling run locked (lock code 8.06, settled at cycle
  57), and both step checks passed with 5.3 % of model agreement.

**Cause.** Not traced. The drift is a steady rate error of the closed
loop against the open-loop rate run at its start code, 470 ppm at ss. The
new line ties the ring's control reference to the DAC line's loop, which
the proportional pulses also reach through vctl and the DAC resistor, so
the pulses may shift the ring's mean current; that was not measured.

**Fix.** None kept. The candidate was not landed, and the ring line stays
on its own follower. The next attempt lowers only the base (failure note
on the low end with the base alone).

.. ---------------------------------------------------------------------------
.. 58_ring_line_and_dac_level.rst: cause of the lost reach and ring current
.. ---------------------------------------------------------------------------

Lost reach and ring current over the mismatch seeds
===================================================

**Seen.** The ring mismatch run found gaps between bands at every corner and a
DAC reach in the ring's control current of 0.31 to 0.85 of nominal (see the
failure note on band overlap lost over the mismatch seeds). DC sweeps of vctl
against the seed's own vmid were made at tt for seeds 7 and 16, with bias, DAC
and the stopped ring drawn as the bench draws them, band 19 and the DAC held
at code 8 for vmid. A script outside the project ran them on 2026-12-22 with
the committed header of the tt corner.

The sweeps gave the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - nominal
     - seed 7
     - seed 16
   * - vmid (mV)
     - 378.9
     - 226.9
     - 521.2
   * - vctl at code 8 (mV)
     - 378.7
     - 230.9
     - 536.0
   * - nbias_ring (mV)
     - 287.8
     - 293.2
     - 273.4
   * - Control current with vctl at vmid (uA)
     - 870
     - about 1075
     - 578
   * - Tuning slope near vctl = vmid (mS)
     - 1.17
     - 0.81
     - 1.15
   * - Tail node sr near vctl = vmid (V)
     - 0.194
     - 0.055
     - 0.341

**Cause.** Two faults add up. First, the DAC line current moves to 0.60 and
1.38 of nominal at these seeds. Imin, the units and the mid-code replica share
it, so vctl and vmid move together by -152 and +142 mV while the DAC's span
scales with the line. The common move is absorbed by the pair, but the span is not,
so the reach follows the DAC line. At seed 7 the common level of about 0.23 V
also leaves the pair's tails with 55 to 70 mV across them, so they leave
saturation and the tuning slope falls by 31 %. Together they give the
0.31 of nominal reach. Second, the ring's control current follows the ring
line, which took its current as a 10-fin share of Rv (7.9 mV in one sigma on
a follower in weak inversion) and passed it through 40-fin mirrors. Over the
16 seeds at band 19 code 8 it moved by 21 % in one sigma (0.68 to 1.45 of
nominal). The pair's own offset and degeneration contribute little, as
estimated before.

**Fix.** The ring line now takes Vgs/R from its own 160-fin follower into
Rvr, turned round by 640-fin mirrors at 240 nm and fed into a 160-fin diode
(four times the former current at the same density). The former follower
keeps its share of Rv, so the other lines are unchanged. At tt the control
current at band 19 code 8 then moved by 5.9 % in one sigma over the 16 seeds
(0.90 to 1.12 of nominal), from the same script. The rest of that spread
follows the DAC line's common level through the tails' output conductance.

With the new line alone the ring bench at ss gave a DAC reach of 1.296 band
steps at 4 GHz, below the 1.3 that band search needs, and 29.6 % overlap. The
tuning mirror was therefore raised from 224:392 to 224:420, which adds 7 % of
reach, and the base from 798 to 884 fins, which keeps band 31 code 14 above
6 GHz at the seed with the lowest control current. The ring bench at ss then
gave 1.389 steps, 38.9 % overlap, 2.46 to 7.23 GHz and a kick ratio of 0.789
to 0.923 (``signoff sim signoff/ustrel.toml ring --corner ss`` on
2026-12-22, schematic).

**Still open.** The overlap with mismatch stays below zero (-97.7, -53.3 and
-138.4 % at tt, ss and ff by the ring mismatch bench). The range ends hold at
every seed at tt and ss, but at ff band 0 code 1 reaches 4.35 GHz at the seed
with the highest control current (1.15 of nominal, 7.8 % in one sigma there),
so the raised base costs the low end at ff. At ss the reach falls to 0.43 to
0.65 of nominal at seeds 5, 8, 13 and 14. The same script with the DAC and
the DAC line's own devices (Nvr, Nvp, Nvfd, Nmd, Npdd) drawn without
mismatch still left seed 14 at 0.45 of its reach at tt (new ring line,
former mirror), so part of the loss is not explained yet. The PTAT core and
the shared followers, which also set the DAC line, were drawn in that run,
and a run with only the ring and its line drawn was not made. The band units
(28 fins, 4.7 mV in one sigma) are unchanged.

**Later.** Every control device of the ring was doubled for the jitter
estimate, which took the band units to 56 fins, and the base then rose to
1856 fins. The ring mismatch bench gave a least overlap of 19.1, 3.9 and
18.2 % at tt, ss and ff, band 0 code 1 at most 3.44, 2.97 and 3.99 GHz, and
band 31 code 14 at least 7.35, 6.16 and 7.95 GHz over the seeds
(``signoff sim signoff/ustrel.toml ring_mismatch`` on 2026-12-23, commit
8be9927), so its three rows are met. With the base at 1768 fins band 31
code 14 reached only 5.97 GHz at ss. The ring line's current still spreads
7.5 % in one sigma at ss against the architecture's 5 %, so the ff low end
keeps only 0.2 % of margin.

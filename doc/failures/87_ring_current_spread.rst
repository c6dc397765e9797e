.. ---------------------------------------------------------------------------
.. 87_ring_current_spread.rst: ring control current spread with mismatch
.. ---------------------------------------------------------------------------

Ring control current spread with mismatch
=========================================

**Seen.** Over mismatch seeds 1 to 16 the ring's control current at mid-code
spread 7.8, 7.5 and 8.6 % in one sigma at tt, ss and ff, against 5 % in the
architecture's mismatch budget, and band 0 code 1 reached 3.99 GHz at ff
against 4.0 (ring mismatch bench on the schematic, 2026-12-23, commit
8be9927). On seeds 17 to 32 it reached 4.377 GHz at ff (design review, review of the
release candidate). The spread scales
every band of a part alike.

**Cause.** The ring line's reference and its diode. A script outside the
project ran the ring mismatch bench's DC deck at tt, band 17, with the draw
limited to one group of devices at a time over seeds 1 to 16, and with one
device at a time shifted by one sigma (schematic of commit 35e3993,
2026-12-23). The groups gave the sigmas in the next table.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Devices drawn
     - Sigma at mid-code (%)
   * - Every device
     - 7.82
   * - Ring line: Nvfs, Npr, Nmr, Ndr
     - 7.82
   * - Core: Nn1, Nn2, Np1, Np2 and start-up
     - 4.01
   * - Shared Vgs reference: Nvp, Nvr, the four followers
     - 3.13
   * - DAC, mostly the mid-code replica Nrep
     - 2.22
   * - Ring base and sum diode
     - 1.65
   * - Tuning transconductor
     - 1.30
   * - Band units
     - 1.17
   * - DAC line reference
     - 0.16

One sigma on the ring line diode Ndr (160 fins) moved the current by
-4.45 %, on Np2 of the core by -3.46 %, on Nn1 by -2.46 %, on Nrep by
-2.52 %, on Nvr by -2.13 % and on each of Npr and Nmr by about 1.8 %. The
line took vr from the shared reference node vd, so the core's spread reached
it through Nvr's Vgs and the shared followers' offsets added to it. The
diode's offset moves every consumer of the line at once, and at 160 fins
and gm/Id near 22 /V it was the largest single term.

**Attempts.** The ring line's follower took its gate from vdr inside the
DAC line's reference loop, so the core reached it only through a quarter of
that loop's current, and the line carried four times its current with Ndr
at 640 fins and Npr and Nmr at 2560, with Rvr at 0.64 kOhm (commit 29a8334).
The same script then gave 3.50 % at tt, with the core at 0.89 % and Ndr at
2.24 % for one sigma. With the base at 1856 fins the ring mismatch bench gave
a sigma of 3.67 % at tt, band 0 code 1 at most 3.419 GHz at tt and 3.886 GHz
at ff, and band 31 code 14 at least 7.025 GHz at ss. On seeds 17 to 32 it
gave 4.78, 3.24 and 6.54 % at tt, ss and ff, and band 0 code 1 reached
4.125 GHz at ff (``signoff sim signoff/ustrel.toml ring_mismatch``, with
``USTREL_SEEDS=17-32`` for the second draw, schematic, 2026-12-23, commit
f30049d). The ring bench at ff then stopped at ``ring_41``, band 13 code 15
with dn held on, with no operating point and the trouble inside the kit
inverter of the ``high`` line, the signature of the ring kick run without an
operating point, which the former ring line solved at the same setting
(``signoff sim signoff/ustrel.toml ring --corner ff``, same commit). The
ring line went back to its former follower and sizes (commit a761448), so
the spread of 7.8 to 8.6 % stands until the held kick solves with the new
line.

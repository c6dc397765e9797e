.. ---------------------------------------------------------------------------
.. 94_ring_line_four_times_alone.rst: the ring line at four times its current
.. ---------------------------------------------------------------------------

The ring line at four times its current, alone
==============================================

**Seen.** The ring line on its own follower from vd at four times its
current and fins (Nvfs 640 fins, Rvr a quarter of its value, Npr and Nmr
2560 fins, Ndr 640 fins, 592 uA at tt), with the base at 1856 fins and
the bias core as it was, lowered the control current's spread but missed
the high-end aim. The ring mismatch bench on seeds 1 to 16 gave a sigma of
6.52 % at tt and 6.70 % at ss (against 7.8 and 7.5 %), band 0 code 1 at
most 3.355 GHz at tt and band 31 code 14 at least 6.064 GHz at ss, under
the 6.18 GHz aim and under the present design's 6.16 GHz. At ff the bench
did not finish within its 10 minutes beside eight other runs (``signoff
sim signoff/ustrel.toml ring_mismatch --corner C`` in a clean copy, commit
7e39141 with the change applied, schematic, 2026-12-23).

**Cause.** The line's own devices were only part of the spread. The split
by part in the failure note on the ring control current spread gave the
core 4.0 % and the shared Vgs reference 3.1 %, and both still reach the
line through vd, so the line's four times took its own 4.5 % to about
2.2 % and left the rest: the root sum falls from 7.8 % to about 6.5 %, as
seen. Why the top end at ss fell below the present design's was not
traced.

**Fix.** None kept alone. The bias core and the Vgs reference device went
to four times their current and fins as well (failure note on the ring line
and the bias core at four times their current).

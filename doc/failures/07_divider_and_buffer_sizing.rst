.. ---------------------------------------------------------------------------
.. 07_divider_and_buffer_sizing.rst: first divider and buffer too weak
.. ---------------------------------------------------------------------------

Divider and reference buffer too weak with doubled wires
========================================================

**Seen.** The first divider, sized mostly with 1-fin devices, failed to
divide at 10 GHz at ss with every wire load doubled. The first reference
buffer, a BUFx4, gave a 22.9 ps edge at ss with doubled wires.

**Cause.** The 1 fF route on each divided-clock net is much larger than the
gate loads that the first sizes were chosen for.

**Fix.** The first stage and the output drive of every divider stage were
widened, and the reference buffer ends in a BUFx6f. The divider now divides
by 16 from 2 to 16 GHz at ss with doubled wires.

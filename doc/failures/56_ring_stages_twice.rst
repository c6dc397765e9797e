.. ---------------------------------------------------------------------------
.. 56_ring_stages_twice.rst: jitter just over its margin with ring stages at twice the width
.. ---------------------------------------------------------------------------

Jitter just over its margin with ring stages at twice the width
===============================================================

**Seen.** With the reworked DAC line and the ring's three stages at twice
their width (starvers 512 fins, switches 256), the model bench at tt gave
4.57 ps against the 4.5 ps margin (``signoff sim signoff/ustrel.toml model
--corner tt`` of 2026-12-22, estimate). Its terms were ring stages 2.16 ps,
ring control current 2.16, bias lines 1.46, DAC 0.73 and modulator 2.94 at
1.27 nominal steps, with the operating code at 2.87 in band 18.

**Cause.** The modulator term did not fall as far as the step figure,
because the DAC step in Hz rose from 17.3 to 19.9 MHz once the units' gate
leakage no longer lowered it at DC, and the operating code moved near the
bottom of the DAC.

**Fix.** The stages went to three times their former width (starvers 768
fins, switches 384). The same bench gave 4.39 ps, with the ring stages at
1.92 ps and the modulator at 2.82 ps at code 5.03 in band 17.
Those wider stages were later taken back, because their start-up missed the
ring's creep row (failure note on the ring's start-up creep).

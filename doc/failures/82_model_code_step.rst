.. ---------------------------------------------------------------------------
.. 82_model_code_step.rst: model's code step in the loop's step checks
.. ---------------------------------------------------------------------------

Model's code step in the loop's step checks
===========================================

**Seen.** With the PFD of hand-sized devices the loop bench at ff missed
``model_agreement`` with 22.83 % against 20 (``signoff sim
signoff/ustrel.toml loop --corner ff --at wire=1`` from ``make
wire-doubled-runs`` at commit ab1d06b, 2026-12-23, transistors). The same
runs gave 16.26 % at tt and 12.11 % at ss. Every other loop row was met.

**Cause.** The largest gap sat at the one cycle inside the +30 ps step's
window where the modulator put code 8 in place of 7. The model moved the
phase by -23.89 ps there and the run by -30.14 ps. The model took its code
step from the sweep, 24.80 MHz, an average over codes 0 to 15, while the
rate runs at codes 7 and 8 measured 31.46 MHz and the run's own cycles
31.67 MHz. At ff the DAC's step near mid code is the largest.

**Fix.** The step checks take the code step of the rate runs around the
lock code, as the printed drift on the rate runs' step already did. The
same waves were judged again by the bench (``python3 benches/loop.py
--rejudge FOLDER``): 16.27, 12.06 and 15.08 % at tt, ss and ff, and 10.32 %
in place of 10.23 % for the run at ss with the kit-cell PFD (commit
71789ea).

**Left.** The rest of the gap at tt comes from the PFD. For skews of 10 to
30 ps its net width exceeds the skew by 10 to 20 % at ff (up 24.0 ps and
dn 11.9 ps for fb 9.9 ps late, in the transistor run above), while the
model takes the net width to equal the skew. With the kit-cell PFD the
row read 9.3, 10.2 and 13.9 %.

.. ---------------------------------------------------------------------------
.. 18_prop_line_leakage.rst: proportional current a third of its value at ss
.. ---------------------------------------------------------------------------

Proportional current a third of its value at ss
===============================================

**Seen.** The ring bench at ss gave kicks of 0.30 to 0.34 GHz at the
highest gain, against 0.85 to 0.94 GHz at tt, although Kv was only 18 %
lower. With the proportional path forced up or down, vctl moved by 0.05 V
at ss and by 0.1 V at tt. An operating point of the bias and proportional
path with vctl held at 0.40 V gave 93 uA at gain 1.5 at ss, 248 uA at tt
and 331 uA at ff.

**Cause.** The PMOS pull-ups that hold a disabled source unit off (lvt,
2 fins, gate high when the unit is enabled) leak from vdd into the enabled
unit gates at 125 C, and that current can only return through the 1.9 MOhm
filter resistor of the source line. The filtered line sat 49 mV above its
diode at ss, which in weak inversion cuts the source current by about
three. The other filtered lines carry no such pull-ups and dropped 2 mV or
less.

**Fix.** The pull-ups are rvt at l=60n with one fin, which leak about
twenty times less. The same operating point now gives 193 uA at ss,
253 uA at tt and 331 uA at ff, so Ip times R is 0.116, 0.127 and
0.132 V. A bias line behind a high-resistance filter must see no DC load.

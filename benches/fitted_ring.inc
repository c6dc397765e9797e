* ----------------------------------------------------------------------------
* fitted_ring.inc: behavioural ring and divider fitted to one corner
* ----------------------------------------------------------------------------
* Bench-only stand-in for the ring and divider, fitted to the transistor ring
* at one corner. The rate is a quadratic in vctl through the up and down kicks,
* after a first-order lag for the control pole, and the phase is integrated
* continuously, so every proportional pulse moves it. The integrating
* capacitors are unit values of the model, so they do not follow cfac. The
* pair is held while div_rst is high.

.subckt fitted_ring vctl div_rst fb vdd vss f_zero=1e9 v_zero=0.3 k_lin=0 k_quad=0 tau=1p
blag vss vlag i = 1p*(v(vctl) - v(vlag))/tau
clag vlag vss 1p
.func rate() {6.283185*(f_zero + k_lin*(v(vlag) - v_zero) + k_quad*(v(vlag) - v_zero)^2)
+ *0.5*(1 - tanh(40*(v(div_rst) - vdd/2)))}
.func hold_radius() {1e9*(1 - v(osc_x)*v(osc_x) - v(osc_y)*v(osc_y))}
bosc_x vss osc_x i = 1p*(-rate()*v(osc_y) + hold_radius()*v(osc_x))
bosc_y vss osc_y i = 1p*(rate()*v(osc_x) + hold_radius()*v(osc_y))
cosc_x osc_x vss 1p
cosc_y osc_y vss 1p

* A kit cell input driven straight from a behavioural source stalls Newton, so
* a resistor separates them
bfb     fb_a vss v = {vdd/2}*(1 + tanh(50*v(osc_x)))
rfb     fb_a fb_r 2k
xbuf_fb fb_r fb vdd vss div16_fb
.ends fitted_ring

* ----------------------------------------------------------------------------
* loop_bench.inc: supplies, drivers, logic bridges and loads of the loop decks
* ----------------------------------------------------------------------------

.param tref       = {1/375e6}
.param ring_start = 20p
.param release    = 50p

* ---------------------------------------------------------------- supplies
* The IP draws from vdd alone, the bench drivers and loads from vdd_b
vsup   vdd   0 {vdd}
vbench vdd_b 0 {vdd}

* ---------------------------------------------------------------- static lines
* Static lines share one kit tie cell per level
xtie_high 0 vdd_b tie_high TIEHIx1_ASAP7_75t_R
xtie_low  0 vdd_b tie_low  TIELOx1_ASAP7_75t_R

* ---------------------------------------------------------------- drivers
* Every bench source reaches a kit cell through 1 kOhm, so no kit input sees
* an ideal source. Each source carries the complement of its line.
rref_in ref_src ref_drive 1k
xi_ref  0 vdd_b ref_drive ref_in INVx1_ASAP7_75t_R

vdiv_rst_in div_rst_src 0 pwl(0 0 {release-10p} 0 {release+10p} {vdd})
rdiv_rst_in div_rst_src div_rst_in 1k
xi_div_rst  0 vdd_b div_rst_in div_rst INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- integral path
* The logic runs on the buffered reference. Equal bridge thresholds, because
* between unequal ones the bridge passes X, which Icarus takes as an edge.
.model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abridge [ref_clk bb rst_in load_in hold_in trk_in] [clk_d bb_d rst_d load_d hold_d trk_d] to_digital
ahigh dhigh tie_one
alow  dlow  tie_zero
.model tie_one  d_pullup   (load=1f)
.model tie_zero d_pulldown (load=1f)

* Each code line leaves through a kit inverter, so the bridge carries the complement
.model to_analog dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p)
acode [d3 d2 d1 d0] [c3_a c2_a c1_a c0_a] to_analog
rcode0 c0_a c0_r 1k
rcode1 c1_a c1_r 1k
rcode2 c2_a c2_r 1k
rcode3 c3_a c3_r 1k
xi_code0 0 vdd_b c0_r dac_code0 INVx1_ASAP7_75t_R
xi_code1 0 vdd_b c1_r dac_code1 INVx1_ASAP7_75t_R
xi_code2 0 vdd_b c2_r dac_code2 INVx1_ASAP7_75t_R
xi_code3 0 vdd_b c3_r dac_code3 INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- loads
* The logic's kit inverter input on every line that it reads
xload_ref_clk 0 vdd_b ref_clk ref_clk_logic INVx1_ASAP7_75t_R
xload_fb_clk  0 vdd_b fb_clk  fb_clk_logic  INVx1_ASAP7_75t_R
xload_bb      0 vdd_b bb      bb_logic      INVx1_ASAP7_75t_R

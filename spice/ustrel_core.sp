* ----------------------------------------------------------------------------
* ustrel_core.sp: top-level netlist of the clocking IP
* ----------------------------------------------------------------------------
* Not a listed cell, so the decks include it by path. The leaf blocks carry
* their own wire loads, and nothing is added at this level.

* ---------------------------------------------------------------- front end
* Everything but the ring, divider and output path. The settling run places
* its fitted oscillator on fb, vctl, vmid and nbias_ring.
.subckt ustrel_front ref_in fb ref bb vctl vmid nbias_ring
+ dac_code0 dac_code1 dac_code2 dac_code3 prop_gain0 prop_gain1
+ bias_en bias_settle prop_en vdd vss

xrefbuf ref_in ref vdd vss refbuf
xpfd    ref fb up upb dn dnb vdd vss pfd
xbbpd   ref fb bb vdd vss bbpd
xbias   bias_en bias_settle nbias_ring pbias_dac pbias_prop nbias_prop vdd vss bias
xdac    dac_code0 dac_code1 dac_code2 dac_code3 pbias_dac vctl vmid vdd vss dac
xprop   up upb dn dnb prop_en prop_gain0 prop_gain1 pbias_prop nbias_prop vctl vdd vss prop

.ends ustrel_front

* ---------------------------------------------------------------- whole core
* ref_clk is the buffered reference that also clocks the logic.
.subckt ustrel_core ref_in clk_out ref_clk fb_clk bb duty_cmp
+ band_therm0  band_therm1  band_therm2  band_therm3  band_therm4  band_therm5
+ band_therm6  band_therm7  band_therm8  band_therm9  band_therm10 band_therm11
+ band_therm12 band_therm13 band_therm14 band_therm15 band_therm16 band_therm17
+ band_therm18 band_therm19 band_therm20 band_therm21 band_therm22 band_therm23
+ band_therm24 band_therm25 band_therm26 band_therm27 band_therm28 band_therm29
+ band_therm30
+ dac_code0 dac_code1 dac_code2 dac_code3
+ dcc_code0 dcc_code1 dcc_code2 dcc_code3 dcc_code4 dcc_code5
+ prop_gain0 prop_gain1 dcc_swap sclk bias_en bias_settle ring_en prop_en div_rst
+ vdd vss

xfront  ref_in fb_clk ref_clk bb vctl vmid nbias_ring
+ dac_code0 dac_code1 dac_code2 dac_code3 prop_gain0 prop_gain1
+ bias_en bias_settle prop_en vdd vss ustrel_front

xring   vctl vmid ring_en ck ckb nbias_ring
+ band_therm0  band_therm1  band_therm2  band_therm3  band_therm4  band_therm5
+ band_therm6  band_therm7  band_therm8  band_therm9  band_therm10 band_therm11
+ band_therm12 band_therm13 band_therm14 band_therm15 band_therm16 band_therm17
+ band_therm18 band_therm19 band_therm20 band_therm21 band_therm22 band_therm23
+ band_therm24 band_therm25 band_therm26 band_therm27 band_therm28 band_therm29
+ band_therm30
+ vdd vss ring

* The divider takes ckb and the output path ck, so neither loads the other
xdiv    ckb div_rst fb_clk div2 vdd vss div16
xtrim   ck dcc_code0 dcc_code1 dcc_code2 dcc_code3 dcc_code4 dcc_code5 cko vdd vss dcc_trim
xclkbuf cko clk_out vdd vss clkbuf
xduty   clk_out dcc_swap sclk duty_cmp vdd vss duty_det

.ends ustrel_core

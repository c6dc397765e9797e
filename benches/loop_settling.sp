Ustrel loop settling run: the front end on transistors around a fitted ring
* ----------------------------------------------------------------------------
* loop_settling.sp: front end on transistors, fitted ring and divider
* ----------------------------------------------------------------------------
* The loop bench writes corner.inc (the corner's models and cells) and loop.inc
* (the ring's fit at this corner, presets, initial conditions, reference and
* logic stimuli, stop time) into the run folder and runs this deck from there.

.include corner.inc
.include ../spice/ustrel_core.sp
.include loop_bench.inc
.include fitted_ring.inc
.include loop.inc

* ngspice's default charge tolerance (1e-14 C) is a hundred times the charge on
* a local node, so at a 5 ps step the truncation error limits no step and the
* detectors diverge within one (failure note on the BBPD's numerical collapse).
* At 1e-16 C the step follows every node of the front end.
.option klu method=gear chgtol=1e-16

* ---------------------------------------------------------------- front end
* Highest proportional gain, filters in circuit
xfront ref_in fb_clk ref_clk bb vctl vmid nbias_ring dac_code0 dac_code1 dac_code2 dac_code3
+ tie_high tie_high tie_high tie_low tie_high vdd 0 ustrel_front

* ---------------------------------------------------------------- fitted ring and divider
xfit vctl div_rst fb_clk vdd 0 fitted_ring f_zero={f_zero} v_zero={v_zero} k_lin={k_lin} k_quad={k_quad} tau={tau}

.save v(ref_clk) v(fb_clk) v(vctl) i(vsup) v(xfront.up) v(xfront.dn)
+ v(dac_code0) v(dac_code1) v(dac_code2) v(dac_code3)

.control
set num_threads=1
run
rusage traniter tranpoints trantime
wrdata loop.txt v(ref_clk) v(fb_clk) v(vctl) i(vsup) v(xfront.up) v(xfront.dn) v(dac_code0) v(dac_code1) v(dac_code2) v(dac_code3)
echo run_done = 1
.endc

.end

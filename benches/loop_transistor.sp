Ustrel loop on transistors: the core with its integral-path logic
* ----------------------------------------------------------------------------
* loop_transistor.sp: whole loop on transistors, started near lock
* ----------------------------------------------------------------------------
* The loop bench writes corner.inc (the corner's models and cells) and loop.inc
* (band, proportional enable, presets, initial conditions, reference and logic
* stimuli, stop time)
* into the run folder and runs this deck from there.

.include corner.inc
.include ../spice/ustrel_core.sp
.include loop_bench.inc
.include loop.inc

.option klu method=gear

* ---------------------------------------------------------------- band
* Each band unit is joined to one tie cell by a 1 Ohm wire and held off the
* other by 1 TOhm, as the band parameter selects
.subckt band_line line high low unit=0
rhigh line high {band > unit + 0.5 ? 1 : 1e12}
rlow  line low  {band > unit + 0.5 ? 1e12 : 1}
.ends band_line

xband0  band_therm0  tie_high tie_low band_line unit=0
xband1  band_therm1  tie_high tie_low band_line unit=1
xband2  band_therm2  tie_high tie_low band_line unit=2
xband3  band_therm3  tie_high tie_low band_line unit=3
xband4  band_therm4  tie_high tie_low band_line unit=4
xband5  band_therm5  tie_high tie_low band_line unit=5
xband6  band_therm6  tie_high tie_low band_line unit=6
xband7  band_therm7  tie_high tie_low band_line unit=7
xband8  band_therm8  tie_high tie_low band_line unit=8
xband9  band_therm9  tie_high tie_low band_line unit=9
xband10 band_therm10 tie_high tie_low band_line unit=10
xband11 band_therm11 tie_high tie_low band_line unit=11
xband12 band_therm12 tie_high tie_low band_line unit=12
xband13 band_therm13 tie_high tie_low band_line unit=13
xband14 band_therm14 tie_high tie_low band_line unit=14
xband15 band_therm15 tie_high tie_low band_line unit=15
xband16 band_therm16 tie_high tie_low band_line unit=16
xband17 band_therm17 tie_high tie_low band_line unit=17
xband18 band_therm18 tie_high tie_low band_line unit=18
xband19 band_therm19 tie_high tie_low band_line unit=19
xband20 band_therm20 tie_high tie_low band_line unit=20
xband21 band_therm21 tie_high tie_low band_line unit=21
xband22 band_therm22 tie_high tie_low band_line unit=22
xband23 band_therm23 tie_high tie_low band_line unit=23
xband24 band_therm24 tie_high tie_low band_line unit=24
xband25 band_therm25 tie_high tie_low band_line unit=25
xband26 band_therm26 tie_high tie_low band_line unit=26
xband27 band_therm27 tie_high tie_low band_line unit=27
xband28 band_therm28 tie_high tie_low band_line unit=28
xband29 band_therm29 tie_high tie_low band_line unit=29
xband30 band_therm30 tie_high tie_low band_line unit=30

* ---------------------------------------------------------------- ring enable and comparator clock
vring_en_in ring_en_src 0 pwl(0 {vdd} {ring_start-10p} {vdd} {ring_start+10p} 0)
rring_en_in ring_en_src ring_en_in 1k
xi_ring_en  0 vdd_b ring_en_in ring_en INVx1_ASAP7_75t_R

vsclk_in sclk_src 0 pulse({vdd} 0 {load_edge+0.5n} 20p 20p {4*tref} {8*tref})
rsclk_in sclk_src sclk_in 1k
xi_sclk  0 vdd_b sclk_in sclk INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- core
* Highest proportional gain, duty trim at its neutral code 32, filters in circuit
xcore ref_in clk_out ref_clk fb_clk bb duty_cmp
+ band_therm0  band_therm1  band_therm2  band_therm3  band_therm4  band_therm5
+ band_therm6  band_therm7  band_therm8  band_therm9  band_therm10 band_therm11
+ band_therm12 band_therm13 band_therm14 band_therm15 band_therm16 band_therm17
+ band_therm18 band_therm19 band_therm20 band_therm21 band_therm22 band_therm23
+ band_therm24 band_therm25 band_therm26 band_therm27 band_therm28 band_therm29
+ band_therm30
+ dac_code0 dac_code1 dac_code2 dac_code3
+ tie_low tie_low tie_low tie_low tie_low tie_high
+ tie_high tie_high tie_low sclk tie_high tie_low ring_en prop_en div_rst
+ vdd 0 ustrel_core

* ---------------------------------------------------------------- output load
* The ADC's sampling switch and its hold capacitor
xload_duty 0 vdd_b duty_cmp duty_cmp_logic INVx1_ASAP7_75t_R
Nsw   hold clk_out vin 0 nmos_rvt l=20n nfin=16
chold hold 0 20f
rin   vin vmid_adc 1k
vadc  vmid_adc 0 {vdd/2}

.save v(ref_clk) v(fb_clk) v(clk_out) v(xcore.vctl) i(vsup) v(xcore.xfront.up) v(xcore.xfront.dn)
+ v(dac_code0) v(dac_code1) v(dac_code2) v(dac_code3)

.control
set num_threads=1
run
rusage traniter tranpoints trantime
wrdata loop.txt v(ref_clk) v(fb_clk) v(clk_out) v(xcore.vctl) i(vsup) v(xcore.xfront.up) v(xcore.xfront.dn) v(dac_code0) v(dac_code1) v(dac_code2) v(dac_code3)
echo run_done = 1
.endc

.end

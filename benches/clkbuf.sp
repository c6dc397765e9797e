clkbuf bench: edges, duty cycle and power of trim and buffer at 6 and 4 GHz
* ----------------------------------------------------------------------------
* clkbuf.sp: buffer edges, duty and power at code 32
* ----------------------------------------------------------------------------

* The kit inverter that forms ck takes about 0.36 % off the duty cycle under
* the trim's input, so the source pulse is set that much below 50 %. The duty
* cycle of ck is printed.
.param fast   = 166.667p
.param slow   = 250p
.param edge   = 20p
.param skew   = -0.0036

* ---------------------------------------------------------------- supplies
* Vdut feeds the trim and buffer of the 6 GHz chain alone, for its power.
Vdd     vdd     0     {vdd}
Vdut    vdut    0     {vdd}
Vmid    vmid    0     {vdd/2}

* ---------------------------------------------------------------- clocks
* The kit inverters stand in for the ring output and carry its clock wire.
Vfast   srcfast 0     pulse(0 {vdd} 0 {edge} {edge} {(0.5 + skew)*fast - edge} {fast})
Vslow   srcslow 0     pulse(0 {vdd} 0 {edge} {edge} {(0.5 + skew)*slow - edge} {slow})
xckfast 0 vdd srcfast ckfast INVx2_ASAP7_75t_R
xckslow 0 vdd srcslow ckslow INVx2_ASAP7_75t_R
Cwfast  ckfast  0     {1f*wire*cfac}
Cwslow  ckslow  0     {1f*wire*cfac}

* ---------------------------------------------------------------- code 32 and idle detector controls
xone    0 vdd vdd one   BUFx2_ASAP7_75t_R
xzero   0 vdd 0   zero  BUFx2_ASAP7_75t_R
xidle   0 vdd vdd sclk  INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- 6 GHz chain
xtrimfast ckfast zero zero zero zero zero one ckofast vdut 0 dcc_trim
xbuffast  ckofast clkfast vdut 0 clkbuf
xdetfast  clkfast zero sclk cmpfast vdd 0 duty_det
Nswfast   holdfast clkfast vinfast 0 nmos_rvt l=20n nfin=16
Choldfast holdfast 0 20f
Rinfast   vinfast vmid 1k

* ---------------------------------------------------------------- 4 GHz chain
xtrimslow ckslow zero zero zero zero zero one ckoslow vdd 0 dcc_trim
xbufslow  ckoslow clkslow vdd 0 clkbuf
xdetslow  clkslow zero sclk cmpslow vdd 0 duty_det
Nswslow   holdslow clkslow vinslow 0 nmos_rvt l=20n nfin=16
Choldslow holdslow 0 20f
Rinslow   vinslow vmid 1k

* The default abstol of 1 pA costs about fifteen Newton iterations a time
* point on the gate leakage of the kit devices, so it is relaxed to 100 pA.
.option method=trap abstol=1e-10

.control
set num_threads=1

* Start from zero (uic). The operating point of many chains of kit cells in
* parallel did not converge reliably, and every figure is taken 2 ns in.
tran 1p 4n uic

let vsupply = v(vdd)[0]
let mid = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* ---------------------------------------------------------------- 6 GHz
* Taken on the cycle that starts at rise 12 of ck, about 2 ns in, with
* every later edge found after the one before it.
meas tran ckrise6g when v(ckfast)=mid rise=12
meas tran ckfall6g when v(ckfast)=mid fall=1 td=$&ckrise6g
meas tran ckend6g  when v(ckfast)=mid rise=1 td=$&ckfall6g
meas tran inrise6g when v(ckofast)=mid rise=1 td=$&ckrise6g
meas tran outrise6g when v(clkfast)=mid rise=1 td=$&inrise6g
meas tran infall6g when v(ckofast)=mid fall=1 td=$&outrise6g
meas tran outfall6g when v(clkfast)=mid fall=1 td=$&infall6g
meas tran outend6g when v(clkfast)=mid rise=1 td=$&outfall6g
meas tran edgerise6g trig v(clkfast) val=low rise=1 td=$&inrise6g targ v(clkfast) val=high rise=1 td=$&inrise6g
meas tran edgefall6g trig v(clkfast) val=high fall=1 td=$&infall6g targ v(clkfast) val=low fall=1 td=$&infall6g

let clkbuf_rise_ps_6g = 1e12*edgerise6g
let clkbuf_fall_ps_6g = 1e12*edgefall6g
let clkbuf_duty_in_pct_6g = 100*(ckfall6g - ckrise6g)/(ckend6g - ckrise6g)
let clkbuf_duty_pct_6g = 100*(outfall6g - outrise6g)/(outend6g - outrise6g)
let clkbuf_tplh_ps_6g = 1e12*(outrise6g - inrise6g)
let clkbuf_tphl_ps_6g = 1e12*(outfall6g - infall6g)
echo "clkbuf_rise_ps_6g = $&clkbuf_rise_ps_6g"
echo "clkbuf_fall_ps_6g = $&clkbuf_fall_ps_6g"
echo "clkbuf_duty_in_pct_6g = $&clkbuf_duty_in_pct_6g"
echo "clkbuf_duty_pct_6g = $&clkbuf_duty_pct_6g"
echo "clkbuf_tplh_ps_6g = $&clkbuf_tplh_ps_6g"
echo "clkbuf_tphl_ps_6g = $&clkbuf_tphl_ps_6g"

* ---------------------------------------------------------------- 4 GHz
* Taken on the cycle that starts at rise 8 of ck, about 2 ns in, with
* every later edge found after the one before it.
meas tran ckrise4g when v(ckslow)=mid rise=8
meas tran ckfall4g when v(ckslow)=mid fall=1 td=$&ckrise4g
meas tran ckend4g  when v(ckslow)=mid rise=1 td=$&ckfall4g
meas tran inrise4g when v(ckoslow)=mid rise=1 td=$&ckrise4g
meas tran outrise4g when v(clkslow)=mid rise=1 td=$&inrise4g
meas tran infall4g when v(ckoslow)=mid fall=1 td=$&outrise4g
meas tran outfall4g when v(clkslow)=mid fall=1 td=$&infall4g
meas tran outend4g when v(clkslow)=mid rise=1 td=$&outfall4g
meas tran edgerise4g trig v(clkslow) val=low rise=1 td=$&inrise4g targ v(clkslow) val=high rise=1 td=$&inrise4g
meas tran edgefall4g trig v(clkslow) val=high fall=1 td=$&infall4g targ v(clkslow) val=low fall=1 td=$&infall4g

let clkbuf_rise_ps_4g = 1e12*edgerise4g
let clkbuf_fall_ps_4g = 1e12*edgefall4g
let clkbuf_duty_in_pct_4g = 100*(ckfall4g - ckrise4g)/(ckend4g - ckrise4g)
let clkbuf_duty_pct_4g = 100*(outfall4g - outrise4g)/(outend4g - outrise4g)
let clkbuf_tplh_ps_4g = 1e12*(outrise4g - inrise4g)
let clkbuf_tphl_ps_4g = 1e12*(outfall4g - infall4g)
echo "clkbuf_rise_ps_4g = $&clkbuf_rise_ps_4g"
echo "clkbuf_fall_ps_4g = $&clkbuf_fall_ps_4g"
echo "clkbuf_duty_in_pct_4g = $&clkbuf_duty_in_pct_4g"
echo "clkbuf_duty_pct_4g = $&clkbuf_duty_pct_4g"
echo "clkbuf_tplh_ps_4g = $&clkbuf_tplh_ps_4g"
echo "clkbuf_tphl_ps_4g = $&clkbuf_tphl_ps_4g"

* ---------------------------------------------------------------- power at 6 GHz
* Ten whole cycles of the trim and buffer supply.
meas tran supply avg i(Vdut) from=2n to=3.666667n
let clkbuf_power_uw = -1e6*supply*vsupply
echo "clkbuf_power_uw = $&clkbuf_power_uw"
.endc

.end

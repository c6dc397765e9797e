bbpd bench: decision sign and clock-to-output delay at 375 MHz
* ----------------------------------------------------------------------------
* bbpd.sp: BBPD sign at six fb offsets and clk-to-q
* ----------------------------------------------------------------------------

.option method=gear chgtol=1e-16

* The default charge tolerance (1e-14 C) exceeds the charge on every node of
* the detector, which leaves the step unchecked through the StrongARM's
* decision. At 1e-16 C, the charge on one 0.15 fF wire, the step follows the
* decision. That adds time points at the edges, which the 2 ps largest step
* (1 ps before) more than repays.

.param tref   = {1/375e6}
.param tedge  = 20p
.param tstart = 0.3n
.param tlook  = {tstart+2.1*tref}

* ---------------------------------------------------------------- one offset
* Every offset gets its own drivers, detector and load, so the cases run side
* by side in one transient. skew > 0 means fb is late.
.subckt bbcase bb vdd vss skew=0
vref  refs vss pulse(0 {vdd} {tstart}      {tedge} {tedge} {tref/2-tedge} {tref})
vfb   fbs  vss pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
xdr1  vss vdd refs refb INVx1_ASAP7_75t_R
xdr2  vss vdd refb ref  INVx2_ASAP7_75t_R
xdf1  vss vdd fbs  fbb  INVx1_ASAP7_75t_R
xdf2  vss vdd fbb  fb   INVx2_ASAP7_75t_R
cwr   ref vss {1f*wire*cfac}
cwf   fb  vss {1f*wire*cfac}
xdut  ref fb bb vdd vss bbpd
xld   vss vdd bb bbo BUFx2_ASAP7_75t_R
.ends bbcase

* ---------------------------------------------------------------- toggling case
* fb is 5 ps late, early, then late again at the first three ref edges, so bb
* falls after the second edge and rises after the third.
.subckt bbtoggle ref bb vdd vss
.param late = 5p
vref  refs vss pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfb   fbs  vss pwl(0 0
+ {tstart+late}        0  {tstart+late+tedge}        {vdd}
+ {tstart+tref/2}  {vdd}  {tstart+tref/2+tedge}      0
+ {tstart+tref-late}   0  {tstart+tref-late+tedge}   {vdd}
+ {tstart+1.5*tref} {vdd} {tstart+1.5*tref+tedge}    0
+ {tstart+2*tref+late} 0  {tstart+2*tref+late+tedge} {vdd}
+ {tstart+2.5*tref} {vdd} {tstart+2.5*tref+tedge}    0)
xdr1  vss vdd refs refb INVx1_ASAP7_75t_R
xdr2  vss vdd refb ref  INVx2_ASAP7_75t_R
xdf1  vss vdd fbs  fbb  INVx1_ASAP7_75t_R
xdf2  vss vdd fbb  fb   INVx2_ASAP7_75t_R
cwr   ref vss {1f*wire*cfac}
cwf   fb  vss {1f*wire*cfac}
xdut  ref fb bb vdd vss bbpd
xld   vss vdd bb bbo BUFx2_ASAP7_75t_R
.ends bbtoggle

vdd vdd 0 {vdd}

xp20 bbp20 vdd 0 bbcase skew=20p
xp5  bbp5  vdd 0 bbcase skew=5p
xp1  bbp1  vdd 0 bbcase skew=1p
xm1  bbm1  vdd 0 bbcase skew=-1p
xm5  bbm5  vdd 0 bbcase skew=-5p
xm20 bbm20 vdd 0 bbcase skew=-20p
xtg  reft bbt vdd 0 bbtoggle

* ---------------------------------------------------------------- sign
.meas tran vp20 find v(bbp20) at={tlook}
.meas tran vp5  find v(bbp5)  at={tlook}
.meas tran vp1  find v(bbp1)  at={tlook}
.meas tran vm1  find v(bbm1)  at={tlook}
.meas tran vm5  find v(bbm5)  at={tlook}
.meas tran vm20 find v(bbm20) at={tlook}

.meas tran bb_p20 param='vp20 > vdd/2 ? 1 : 0'
.meas tran bb_p5  param='vp5  > vdd/2 ? 1 : 0'
.meas tran bb_p1  param='vp1  > vdd/2 ? 1 : 0'
.meas tran bb_m1  param='vm1  > vdd/2 ? 1 : 0'
.meas tran bb_m5  param='vm5  > vdd/2 ? 1 : 0'
.meas tran bb_m20 param='vm20 > vdd/2 ? 1 : 0'
.meas tran bbpd_sign_ok param='bb_p20*bb_p5*bb_p1*(1-bb_m1)*(1-bb_m5)*(1-bb_m20)'

* ---------------------------------------------------------------- clk-to-q
* The SR latch can start from its metastable DC point and settle either way,
* so each measure opens half a period before the edge that it times.
.meas tran tq_fall trig v(reft) val={vdd/2} rise=1 td={tstart+0.5*tref}
+                  targ v(bbt)  val={vdd/2} fall=1 td={tstart+0.5*tref}
.meas tran tq_rise trig v(reft) val={vdd/2} rise=1 td={tstart+1.5*tref}
+                  targ v(bbt)  val={vdd/2} rise=1 td={tstart+1.5*tref}
.meas tran bbpd_clk_to_q_ps param='max(tq_fall, tq_rise)*1e12'

.control
set num_threads=1
* Stop time is tstart plus 2.14 reference periods.
tran 1p 6n 0 2p
quit
.endc

.end

pfd bench: net pulse width against fb offset at 375 MHz
* ----------------------------------------------------------------------------
* pfd.sp: PFD net width, reset pulse and dead zone
* ----------------------------------------------------------------------------

.option method=trap

.param tref   = {1/375e6}
.param tedge  = 20p
.param tstart = 0.3n
.param ncyc   = 3
.param tfrom  = {tstart+0.5*tref}
.param tto    = {tfrom+ncyc*tref}

* ---------------------------------------------------------------- one offset
* Every offset gets its own drivers, detector and loads, so the cases run side
* by side in one transient. skew > 0 means fb is late.
.subckt pfdcase up dn vdd vss skew=0
vref  refs vss pulse(0 {vdd} {tstart}      {tedge} {tedge} {tref/2-tedge} {tref})
vfb   fbs  vss pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
xdr1  vss vdd refs refb INVx1_ASAP7_75t_R
xdr2  vss vdd refb ref  INVx2_ASAP7_75t_R
xdf1  vss vdd fbs  fbb  INVx1_ASAP7_75t_R
xdf2  vss vdd fbb  fb   INVx2_ASAP7_75t_R
cwr   ref vss {1f*wire*cfac}
cwf   fb  vss {1f*wire*cfac}
xdut  ref fb up upb dn dnb vdd vss pfd
Nlup  vss up  vss vss nmos_lvt l=20n nfin=4
Nlupb vss upb vss vss nmos_lvt l=20n nfin=4
Nldn  vss dn  vss vss nmos_lvt l=20n nfin=4
Nldnb vss dnb vss vss nmos_lvt l=20n nfin=4
.ends pfdcase

vdd vdd 0 {vdd}

xm40 upm40 dnm40 vdd 0 pfdcase skew=-40p
xm10 upm10 dnm10 vdd 0 pfdcase skew=-10p
xm3  upm3  dnm3  vdd 0 pfdcase skew=-3p
x0   up0   dn0   vdd 0 pfdcase skew=0
xp3  upp3  dnp3  vdd 0 pfdcase skew=3p
xp10 upp10 dnp10 vdd 0 pfdcase skew=10p
xp40 upp40 dnp40 vdd 0 pfdcase skew=40p

* ---------------------------------------------------------------- net width
* Pulse area over vdd is the charge-equivalent width, and an integral cannot
* fail the way a crossing can.
.meas tran aum40 integ v(upm40) from={tfrom} to={tto}
.meas tran adm40 integ v(dnm40) from={tfrom} to={tto}
.meas tran aum10 integ v(upm10) from={tfrom} to={tto}
.meas tran adm10 integ v(dnm10) from={tfrom} to={tto}
.meas tran aum3  integ v(upm3)  from={tfrom} to={tto}
.meas tran adm3  integ v(dnm3)  from={tfrom} to={tto}
.meas tran au0   integ v(up0)   from={tfrom} to={tto}
.meas tran ad0   integ v(dn0)   from={tfrom} to={tto}
.meas tran aup3  integ v(upp3)  from={tfrom} to={tto}
.meas tran adp3  integ v(dnp3)  from={tfrom} to={tto}
.meas tran aup10 integ v(upp10) from={tfrom} to={tto}
.meas tran adp10 integ v(dnp10) from={tfrom} to={tto}
.meas tran aup40 integ v(upp40) from={tfrom} to={tto}
.meas tran adp40 integ v(dnp40) from={tfrom} to={tto}

.meas tran net_m40_ps param='(aum40-adm40)/(vdd*ncyc)*1e12'
.meas tran net_m10_ps param='(aum10-adm10)/(vdd*ncyc)*1e12'
.meas tran net_m3_ps  param='(aum3-adm3)/(vdd*ncyc)*1e12'
.meas tran net_0_ps   param='(au0-ad0)/(vdd*ncyc)*1e12'
.meas tran net_p3_ps  param='(aup3-adp3)/(vdd*ncyc)*1e12'
.meas tran net_p10_ps param='(aup10-adp10)/(vdd*ncyc)*1e12'
.meas tran net_p40_ps param='(aup40-adp40)/(vdd*ncyc)*1e12'
.meas tran reset_ps   param='(au0+ad0)/(2*vdd*ncyc)*1e12'

* ---------------------------------------------------------------- gain check
* Each width must be within 2 ps or 20 % of its offset, the larger.
.meas tran ok_m40 param='abs(net_m40_ps+40) <= max(2, 0.2*40) ? 1 : 0'
.meas tran ok_m10 param='abs(net_m10_ps+10) <= max(2, 0.2*10) ? 1 : 0'
.meas tran ok_m3  param='abs(net_m3_ps+3)   <= max(2, 0.2*3)  ? 1 : 0'
.meas tran ok_0   param='abs(net_0_ps)      <= 2              ? 1 : 0'
.meas tran ok_p3  param='abs(net_p3_ps-3)   <= max(2, 0.2*3)  ? 1 : 0'
.meas tran ok_p10 param='abs(net_p10_ps-10) <= max(2, 0.2*10) ? 1 : 0'
.meas tran ok_p40 param='abs(net_p40_ps-40) <= max(2, 0.2*40) ? 1 : 0'
.meas tran pfd_gain_ok param='ok_m40*ok_m10*ok_m3*ok_0*ok_p3*ok_p10*ok_p40'

* ---------------------------------------------------------------- reset delay
.meas tran reset_delay trig v(x0.xdut.both_n) val={vdd/2} fall=1 td={tfrom}
+                      targ v(x0.xdut.rstn)   val={vdd/2} fall=1 td={tfrom}
.meas tran reset_delay_ps param='reset_delay*1e12'

* ---------------------------------------------------------------- complements
.meas tran skew_on  trig v(up0)      val={vdd/2} rise=1 td={tfrom}
+                   targ v(x0.upb)   val={vdd/2} fall=1 td={tfrom}
.meas tran skew_off trig v(up0)      val={vdd/2} fall=1 td={tfrom}
+                   targ v(x0.upb)   val={vdd/2} rise=1 td={tfrom}
.meas tran upb_skew_ps param='max(abs(skew_on), abs(skew_off))*1e12'

.control
set num_threads=1
* The DC solution of seven flop pairs does not converge, so the run starts
* from zero with uic. The first reference edge sets the flops and is not
* measured. The stop time is tto plus 0.1 ns.
tran 5p 9.73n uic
quit
.endc

.end

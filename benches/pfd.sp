Ustrel pfd bench: proportional charge into vctl against fb offset at 375 MHz
* ----------------------------------------------------------------------------
* pfd.sp: PFD and proportional path into the vctl load
* ----------------------------------------------------------------------------

.option klu method=gear

.param tref   = {1/375e6}
.param tedge  = 20p
.param tstart = 1.5n
.param ncyc   = 2
.param tfrom  = {tstart+1.5*tref}
.param tto    = {tfrom+ncyc*tref}
.param tstop  = {tto+0.1n}
.param iline  = {10u/rfac}

* ---------------------------------------------------------------- bias lines
* Ideal references stand in for the bias block, scaled by 1/rfac as its
* output is, so Ip*R stays at 0.1 V at every corner.
vdd   vdd   0 {vdd}
ipb   pbias 0 {iline}
Npb   pbias pbias vdd vdd pmos_lvt l=60n nfin=10   $ 1 uA a fin, as the bias block
inb   vdd   nbias {iline}
Nnb   nbias nbias 0   0   nmos_lvt l=60n nfin=10   $ 1 uA a fin, as the bias block

* ---------------------------------------------------------------- vctl load
* 500 Ohm with a PMOS source standing in for the DAC. idac sets the vctl
* level, about idac*500 Ohm. The capacitor stands in for the ring's tuning
* input. vm reads the charge the proportional path puts into vctl.
.subckt vload vin vctl qpos qneg vdd vss idac=0.7m
idl   pdac  vss {idac/70}
Npdl  pdac  pdac vdd vdd pmos_lvt l=60n nfin=10    $ diode of the stand-in mirror
Nsrc  vctl  pdac vdd vdd pmos_lvt l=60n nfin=700   $ 70 to 1 copy, the DAC's size
rdac  vctl  vss  {500*rfac}
cring vctl  vss  {20f*cfac}
bpos  qpos  vss  v=max(i(vm), 0)
bneg  qneg  vss  v=min(i(vm), 0)
vm    vin   vctl 0
.ends vload

* ---------------------------------------------------------------- one offset
* Every case gets its own drivers, detector, path and load, so the cases run
* side by side in one transient. skew > 0 means fb is late.
.subckt pfdcase vctl qpos qneg pbias nbias vdd vss skew=0 idac=0.7m
vref  refs vss pulse(0 {vdd} {tstart}      {tedge} {tedge} {tref/2-tedge} {tref})
vfb   fbs  vss pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
xdr1  vss vdd refs refb INVx1_ASAP7_75t_R
xdr2  vss vdd refb ref  INVx2_ASAP7_75t_R
xdf1  vss vdd fbs  fbb  INVx1_ASAP7_75t_R
xdf2  vss vdd fbb  fb   INVx2_ASAP7_75t_R
xhi   vss vdd high      TIEHIx1_ASAP7_75t_R
xlo   vss vdd low       TIELOx1_ASAP7_75t_R
cwr   ref vss {1f*wire*cfac}
cwf   fb  vss {1f*wire*cfac}
xpfd  ref fb up upb dn dnb vdd vss pfd
xprop up upb dn dnb high high low pbias nbias vin vdd vss prop
xload vin vctl qpos qneg vdd vss vload idac={idac}
.ends pfdcase


* ---------------------------------------------------------------- cases
xc0    v0    p0    n0    pbias nbias vdd 0 pfdcase skew=0
xp20   vp20  pp20  np20  pbias nbias vdd 0 pfdcase skew=20p
xm20   vm20  pm20  nm20  pbias nbias vdd 0 pfdcase skew=-20p
xp40   vp40  pp40  np40  pbias nbias vdd 0 pfdcase skew=40p
xm40   vm40  pm40  nm40  pbias nbias vdd 0 pfdcase skew=-40p
xp100  vp100 pp100 np100 pbias nbias vdd 0 pfdcase skew=100p
xm100  vm100 pm100 nm100 pbias nbias vdd 0 pfdcase skew=-100p
xlp    vlp   plp   nlp   pbias nbias vdd 0 pfdcase skew=100p idac=0.4m
xlm    vlm   plm   nlm   pbias nbias vdd 0 pfdcase skew=-100p idac=0.4m
xhp    vhp   php   nhp   pbias nbias vdd 0 pfdcase skew=100p idac=1.1m
xhm    vhm   phm   nhm   pbias nbias vdd 0 pfdcase skew=-100p idac=1.1m

* ---------------------------------------------------------------- held vctl
* Each path held up or down with vctl pinned at 0.2, 0.35 or 0.55 V gives
* the static kick currents.
xhi   0 vdd high TIEHIx1_ASAP7_75t_R
xlo   0 vdd low  TIELOx1_ASAP7_75t_R
xfu20 high low low high high high low pbias nbias fu20 vdd 0 prop
xfd20 low high high low high high low pbias nbias fd20 vdd 0 prop
xfu35 high low low high high high low pbias nbias fu35 vdd 0 prop
xfd35 low high high low high high low pbias nbias fd35 vdd 0 prop
xfu55 high low low high high high low pbias nbias fu55 vdd 0 prop
xfd55 low high high low high high low pbias nbias fd55 vdd 0 prop
vfu20 fu20 0 0.20
vfd20 fd20 0 0.20
vfu35 fu35 0 0.35
vfd35 fd35 0 0.35
vfu55 fu55 0 0.55
vfd55 fd55 0 0.55

* ---------------------------------------------------------------- static kicks
.meas tran iup35 find i(vfu35) at={tto}
.meas tran idn35 find i(vfd35) at={tto}
.meas tran iup20 find i(vfu20) at={tto}
.meas tran idn20 find i(vfd20) at={tto}
.meas tran iup55 find i(vfu55) at={tto}
.meas tran idn55 find i(vfd55) at={tto}
.meas tran ip_ua        param='(iup35-idn35)/2*1e6'
.meas tran kick_dc_020  param='-iup20/idn20'
.meas tran kick_dc_035  param='-iup35/idn35'
.meas tran kick_dc_055  param='-iup55/idn55'

* ---------------------------------------------------------------- charge
* Charge a cycle over Ip, in ps of pulse
.meas tran q0    integ i(v.xc0.xload.vm)   from={tfrom} to={tto}
.meas tran q0p   integ v(p0)             from={tfrom} to={tto}
.meas tran q0n   integ v(n0)             from={tfrom} to={tto}
.meas tran qp20  integ i(v.xp20.xload.vm)  from={tfrom} to={tto}
.meas tran qm20  integ i(v.xm20.xload.vm)  from={tfrom} to={tto}
.meas tran qp40  integ i(v.xp40.xload.vm)  from={tfrom} to={tto}
.meas tran qm40  integ i(v.xm40.xload.vm)  from={tfrom} to={tto}
.meas tran qp100 integ i(v.xp100.xload.vm) from={tfrom} to={tto}
.meas tran qm100 integ i(v.xm100.xload.vm) from={tfrom} to={tto}
.meas tran qlp   integ i(v.xlp.xload.vm)   from={tfrom} to={tto}
.meas tran qlm   integ i(v.xlm.xload.vm)   from={tfrom} to={tto}
.meas tran qhp   integ i(v.xhp.xload.vm)   from={tfrom} to={tto}
.meas tran qhm   integ i(v.xhm.xload.vm)   from={tfrom} to={tto}

.meas tran lock_net_ps    param='q0/(ncyc*ip_ua*1e-6)*1e12'
.meas tran lock_source_ps param='q0p/(ncyc*ip_ua*1e-6)*1e12'
.meas tran lock_sink_ps   param='-q0n/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p20_ps     param='qp20/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m20_ps     param='qm20/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p40_ps     param='qp40/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m40_ps     param='qm40/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p100_ps    param='qp100/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m100_ps    param='qm100/(ncyc*ip_ua*1e-6)*1e12'

* ---------------------------------------------------------------- linearity
* Every width must be within 20 % of its offset and of the same sign
.meas tran gain_p20  param='net_p20_ps/20'
.meas tran gain_m20  param='net_m20_ps/(-20)'
.meas tran gain_p40  param='net_p40_ps/40'
.meas tran gain_m40  param='net_m40_ps/(-40)'
.meas tran gain_p100 param='net_p100_ps/100'
.meas tran gain_m100 param='net_m100_ps/(-100)'
.meas tran pfd_gain_ok param='(abs(gain_p20-1)<=0.2)*(abs(gain_m20-1)<=0.2)*(abs(gain_p40-1)<=0.2)*(abs(gain_m40-1)<=0.2)*(abs(gain_p100-1)<=0.2)*(abs(gain_m100-1)<=0.2)'

* ---------------------------------------------------------------- kick ratio
* Up over down charge of 100 ps pulses at vctl near 0.2, 0.35 and 0.55 V
.meas tran vctl_low  find v(vlp)  at={tfrom}
.meas tran vctl_mid  find v(vp100) at={tfrom}
.meas tran vctl_high find v(vhp)  at={tfrom}
.meas tran kick_020  param='-qlp/qlm'
.meas tran kick_035  param='-qp100/qm100'
.meas tran kick_055  param='-qhp/qhm'
.meas tran kick_ok   param='(kick_020>=0.8)*(kick_020<=1.25)*(kick_035>=0.8)*(kick_035<=1.25)*(kick_055>=0.8)*(kick_055<=1.25)'

* ---------------------------------------------------------------- excursions
* vctl and dump node swing of one 100 ps pulse, from their level before it
.meas tran vbase_p   find v(vp100) at={tfrom}
.meas tran vbase_m   find v(vm100) at={tfrom}
.meas tran vmax_p    max  v(vp100) from={tfrom} to={tfrom+tref}
.meas tran vmin_m    min  v(vm100) from={tfrom} to={tfrom+tref}
.meas tran dbase_p   find v(xp100.xprop.dump) at={tfrom}
.meas tran dbase_m   find v(xm100.xprop.dump) at={tfrom}
.meas tran dmin_p    min  v(xp100.xprop.dump) from={tfrom} to={tfrom+tref}
.meas tran dmax_m    max  v(xm100.xprop.dump) from={tfrom} to={tfrom+tref}
.meas tran dlock     find v(xc0.xprop.dump) at={tfrom}
.meas tran vlock     find v(v0) at={tfrom}
.meas tran vctl_up_mv   param='(vmax_p-vbase_p)*1e3'
.meas tran vctl_dn_mv   param='(vmin_m-vbase_m)*1e3'
.meas tran dump_up_mv   param='(dmin_p-dbase_p)*1e3'
.meas tran dump_dn_mv   param='(dmax_m-dbase_m)*1e3'
.meas tran dump_lock_mv param='(dlock-vlock)*1e3'

.control
set num_threads=1
* The kit flops have no DC solution at every corner, so the run starts from
* zero with uic. The first reference edge sets the flops, and the dump
* follower settles before the measured cycles. The stop time is tstop.
tran 1p 10.94n 0 2p uic
quit
.endc

.end

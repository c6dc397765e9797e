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
.param iline  = {100u/rfac}

* ---------------------------------------------------------------- bias lines
* Ideal references stand in for the bias block, scaled by 1/rfac as its
* output is, so Ip*R stays at 0.1 V at every corner. The lines feed every
* case's path, so they run at ten times the bias block's current to charge
* those gates within the first nanosecond.
vdd   vdd   0 {vdd}
ipb   pbias 0 {iline}
Npb   pbias pbias vdd vdd pmos_lvt l=60n nfin=100  $ 1 uA a fin, as the bias block
inb   vdd   nbias {iline}
Nnb   nbias nbias 0   0   nmos_lvt l=60n nfin=100  $ 1 uA a fin, as the bias block

* ---------------------------------------------------------------- vctl load
* The DAC and its 500 Ohm resistor are replaced by their Thevenin equivalent,
* so vctl rests at vlev at every corner. The capacitor stands in for the
* ring's tuning input. vm reads the current the proportional path puts
* into vctl.
.subckt vload vin vctl vdd vss vlev=0.35
vdac  vth   vss  {vlev}
rdac  vctl  vth  {500*rfac}
cring vctl  vss  {20f*cfac}
vm    vin   vctl 0
.ends vload

* ---------------------------------------------------------------- one offset
* Every case gets its own drivers, detector, path and load, so the cases run
* side by side in one transient. skew > 0 means fb is late.
.subckt pfdcase vctl pbias nbias vdd vss skew=0 vlev=0.35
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
xload vin vctl vdd vss vload vlev={vlev}
.ends pfdcase

* ---------------------------------------------------------------- cases
* The kick pairs at 0.35 and 0.42 V swing vctl by about Ip*R, so between
* them they cover the loop's range of 0.25 to 0.52 V.
xc0    v0    pbias nbias vdd 0 pfdcase skew=0
xp20   vp20  pbias nbias vdd 0 pfdcase skew=20p
xm20   vm20  pbias nbias vdd 0 pfdcase skew=-20p
xp40   vp40  pbias nbias vdd 0 pfdcase skew=40p
xm40   vm40  pbias nbias vdd 0 pfdcase skew=-40p
xp100  vp100 pbias nbias vdd 0 pfdcase skew=100p
xm100  vm100 pbias nbias vdd 0 pfdcase skew=-100p
xhp    vhp   pbias nbias vdd 0 pfdcase skew=100p  vlev=0.42
xhm    vhm   pbias nbias vdd 0 pfdcase skew=-100p vlev=0.42

* ---------------------------------------------------------------- held vctl
* Each path is held up or down with vctl pinned, which gives the static kick
* currents at gain 1 and gain 1.5, and one disabled path held up.
xhi   0 vdd high TIEHIx1_ASAP7_75t_R
xlo   0 vdd low  TIELOx1_ASAP7_75t_R
xfu20 high low low high high high low  pbias nbias fu20 vdd 0 prop
xfd20 low high high low high high low  pbias nbias fd20 vdd 0 prop
xfu25 high low low high high high low  pbias nbias fu25 vdd 0 prop
xfd25 low high high low high high low  pbias nbias fd25 vdd 0 prop
xfu35 high low low high high high low  pbias nbias fu35 vdd 0 prop
xfd35 low high high low high high low  pbias nbias fd35 vdd 0 prop
xfu42 high low low high high high low  pbias nbias fu42 vdd 0 prop
xfd42 low high high low high high low  pbias nbias fd42 vdd 0 prop
xfu52 high low low high high high low  pbias nbias fu52 vdd 0 prop
xfd52 low high high low high high low  pbias nbias fd52 vdd 0 prop
xfu55 high low low high high high low  pbias nbias fu55 vdd 0 prop
xfd55 low high high low high high low  pbias nbias fd55 vdd 0 prop
xgu25 high low low high high high high pbias nbias gu25 vdd 0 prop
xgd25 low high high low high high high pbias nbias gd25 vdd 0 prop
xgu35 high low low high high high high pbias nbias gu35 vdd 0 prop
xgd35 low high high low high high high pbias nbias gd35 vdd 0 prop
xgu52 high low low high high high high pbias nbias gu52 vdd 0 prop
xgd52 low high high low high high high pbias nbias gd52 vdd 0 prop
xoff  high low low high low  high low  pbias nbias foff vdd 0 prop
vfu20 fu20 0 0.20
vfd20 fd20 0 0.20
vfu25 fu25 0 0.25
vfd25 fd25 0 0.25
vfu35 fu35 0 0.35
vfd35 fd35 0 0.35
vfu42 fu42 0 0.42
vfd42 fd42 0 0.42
vfu52 fu52 0 0.52
vfd52 fd52 0 0.52
vfu55 fu55 0 0.55
vfd55 fd55 0 0.55
vgu25 gu25 0 0.25
vgd25 gd25 0 0.25
vgu35 gu35 0 0.35
vgd35 gd35 0 0.35
vgu52 gu52 0 0.52
vgd52 gd52 0 0.52
vfoff foff 0 0.35

* ---------------------------------------------------------------- static kicks
.meas tran iup20 find i(vfu20) at={tto}
.meas tran idn20 find i(vfd20) at={tto}
.meas tran iup25 find i(vfu25) at={tto}
.meas tran idn25 find i(vfd25) at={tto}
.meas tran iup35 find i(vfu35) at={tto}
.meas tran idn35 find i(vfd35) at={tto}
.meas tran iup42 find i(vfu42) at={tto}
.meas tran idn42 find i(vfd42) at={tto}
.meas tran iup52 find i(vfu52) at={tto}
.meas tran idn52 find i(vfd52) at={tto}
.meas tran iup55 find i(vfu55) at={tto}
.meas tran idn55 find i(vfd55) at={tto}
.meas tran gup25 find i(vgu25) at={tto}
.meas tran gdn25 find i(vgd25) at={tto}
.meas tran gup35 find i(vgu35) at={tto}
.meas tran gdn35 find i(vgd35) at={tto}
.meas tran gup52 find i(vgu52) at={tto}
.meas tran gdn52 find i(vgd52) at={tto}
.meas tran ioff  find i(vfoff) at={tto}
.meas tran ip_ua          param='(iup35-idn35)/2*1e6'
.meas tran ip_g15_ua      param='(gup35-gdn35)/2*1e6'
.meas tran ioff_ua        param='abs(ioff)*1e6'
.meas tran kick_dc_020    param='-iup20/idn20'
.meas tran kick_dc_025    param='-iup25/idn25'
.meas tran kick_dc_035    param='-iup35/idn35'
.meas tran kick_dc_042    param='-iup42/idn42'
.meas tran kick_dc_052    param='-iup52/idn52'
.meas tran kick_dc_055    param='-iup55/idn55'
.meas tran kick_g15_025   param='-gup25/gdn25'
.meas tran kick_g15_035   param='-gup35/gdn35'
.meas tran kick_g15_052   param='-gup52/gdn52'

* ---------------------------------------------------------------- charge
* Charge a cycle over Ip, in ps of pulse
.meas tran q0    integ i(v.xc0.xload.vm)   from={tfrom} to={tto}
.meas tran qp20  integ i(v.xp20.xload.vm)  from={tfrom} to={tto}
.meas tran qm20  integ i(v.xm20.xload.vm)  from={tfrom} to={tto}
.meas tran qp40  integ i(v.xp40.xload.vm)  from={tfrom} to={tto}
.meas tran qm40  integ i(v.xm40.xload.vm)  from={tfrom} to={tto}
.meas tran qp100 integ i(v.xp100.xload.vm) from={tfrom} to={tto}
.meas tran qm100 integ i(v.xm100.xload.vm) from={tfrom} to={tto}
.meas tran qhp   integ i(v.xhp.xload.vm)   from={tfrom} to={tto}
.meas tran qhm   integ i(v.xhm.xload.vm)   from={tfrom} to={tto}

.meas tran lock_net_ps    param='q0/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p20_ps     param='qp20/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m20_ps     param='qm20/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p40_ps     param='qp40/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m40_ps     param='qm40/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_p100_ps    param='qp100/(ncyc*ip_ua*1e-6)*1e12'
.meas tran net_m100_ps    param='qm100/(ncyc*ip_ua*1e-6)*1e12'

* ---------------------------------------------------------------- linearity
* Every net charge must be within 20 % of its offset and of the same sign
.meas tran gain_p20  param='net_p20_ps/20'
.meas tran gain_m20  param='net_m20_ps/(-20)'
.meas tran gain_p40  param='net_p40_ps/40'
.meas tran gain_m40  param='net_m40_ps/(-40)'
.meas tran gain_p100 param='net_p100_ps/100'
.meas tran gain_m100 param='net_m100_ps/(-100)'
.meas tran pfd_gain_ok param='(abs(gain_p20-1)<=0.2)*(abs(gain_m20-1)<=0.2)*(abs(gain_p40-1)<=0.2)*(abs(gain_m40-1)<=0.2)*(abs(gain_p100-1)<=0.2)*(abs(gain_m100-1)<=0.2)'
.meas tran lock_ok   param='(abs(lock_net_ps)<1)'

* ---------------------------------------------------------------- kick ratio
* Up over down, static at 0.25 to 0.52 V and for 100 ps pulses from 0.35 and
* 0.42 V, all within 0.8 to 1.25
.meas tran kick_035  param='-qp100/qm100'
.meas tran kick_042  param='-qhp/qhm'
.meas tran kick_min  param='min(min(min(kick_dc_025,kick_dc_035),min(kick_dc_042,kick_dc_052)),min(kick_035,kick_042))'
.meas tran kick_max  param='max(max(max(kick_dc_025,kick_dc_035),max(kick_dc_042,kick_dc_052)),max(kick_035,kick_042))'
.meas tran kick_ok   param='(kick_min>=0.8)*(kick_max<=1.25)'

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
* follower and sink replica settle before the measured cycles. The stop time
* is tstop.
save all @n.xc0.xprop.nspv[ids] @n.xc0.xprop.nsnv[ids]
tran 1p 10.94n 0 2p uic

* Time a cycle in lock during which the source and the sink both pass more
* than half of Ip into vctl. The control section cannot read the deck's
* parameters, so tfrom (5.5 ns) and tto (10.833 ns) are written out.
meas tran ip_src find i(vfu35) at=10.8n
let isrc = abs(@n.xc0.xprop.nspv[ids])
let isnk = abs(@n.xc0.xprop.nsnv[ids])
let both = (isrc gt 0.5*ip_src) * (isnk gt 0.5*ip_src)
let src_on = isrc gt 0.5*ip_src
let snk_on = isnk gt 0.5*ip_src
meas tran t_both integ both   from=5.5n to=10.833n
meas tran t_src  integ src_on from=5.5n to=10.833n
meas tran t_snk  integ snk_on from=5.5n to=10.833n
let lock_both_on_ps = t_both/2*1e12
let lock_source_on_ps = t_src/2*1e12
let lock_sink_on_ps = t_snk/2*1e12
print lock_both_on_ps lock_source_on_ps lock_sink_on_ps
quit
.endc

.end

Ustrel pfd bench: proportional charge into vctl against fb offset at 375 MHz
* ----------------------------------------------------------------------------
* pfd.sp: PFD and proportional path into the vctl load
* ----------------------------------------------------------------------------

* The kit flip-flops of the former PFD had no operating point at ff with
* the default shunt of 1 TOhm, because their stored nodes hung on leakage
* alone at -40 C. The shunt of 10 GOhm on every node is kept for the held
* nodes of the present PFD, and was not tried without. It costs at most
* 74 pA a node, under 1e-4 of the charge of a 20 ps pulse. The default abstol of 1 pA costs
* Newton iterations on the gate leakage of the kit devices, so it is relaxed
* to 100 pA, 5e-7 of Ip.
.option klu method=gear rshunt=1e10 abstol=1e-10

.param tref   = {1/375e6}
.param tedge  = 20p
.param tstart = 0.1n
.param iline  = {100u/rfac}

* ---------------------------------------------------------------- supply
vdd   vdd   0 {vdd}

* ---------------------------------------------------------------- bias lines
* Ideal references stand in for the bias block, scaled by 1/rfac as its
* output is, so Ip*R stays at 0.1 V at every corner. Every path has its own
* pair, so no case's pulses reach another through shared lines.
.subckt lines pbias nbias vdd vss
ipb   pbias vss {iline}
Npb   pbias pbias vdd vdd pmos_lvt l=60n nfin=100  $ 1 uA a fin, as the bias block
inb   vdd   nbias {iline}
Nnb   nbias nbias vss vss nmos_lvt l=60n nfin=100  $ 1 uA a fin, as the bias block
.ends lines

* ---------------------------------------------------------------- vctl load
* The DAC and its 500 Ohm resistor are replaced by their Thevenin equivalent,
* so vctl rests at vlev at every corner. The capacitor stands in for the
* ring's tuning input.
.subckt vload vctl vdd vss vlev=0.35
vdac  vth   vss  {vlev}
rdac  vctl  vth  {500*rfac}
cring vctl  vss  {20f*cfac}
.ends vload

* ---------------------------------------------------------------- one offset
* Every case gets its own drivers, detector, path and load, so the cases run
* side by side in one transient. skew > 0 means fb is late.
.subckt pfdcase vctl vdd vss skew=0 vlev=0.35
xln   pbias nbias vdd vss lines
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
xprop up upb dn dnb high high low pbias nbias vctl vdd vss prop
xload vctl vdd vss vload vlev={vlev}
.ends pfdcase

* ---------------------------------------------------------------- cases
xp20   vp20  vdd 0 pfdcase skew=20p
xm20   vm20  vdd 0 pfdcase skew=-20p
xp40   vp40  vdd 0 pfdcase skew=40p
xm40   vm40  vdd 0 pfdcase skew=-40p
xp100  vp100 vdd 0 pfdcase skew=100p
xm100  vm100 vdd 0 pfdcase skew=-100p

* ---------------------------------------------------------------- held paths
* One path is held up and one down through kit tie cells, with vctl at vheld,
* which the DC sweep takes over the loop's range of 0.25 to 0.52 V. vmup and
* vmdn read the current each puts into vctl.
xln   pbias nbias vdd 0 lines
xhi   0 vdd high TIEHIx1_ASAP7_75t_R
xlo   0 vdd low  TIELOx1_ASAP7_75t_R
xup   high low low high high high low pbias nbias hup vdd 0 prop
xdn   low high high low high high low pbias nbias hdn vdd 0 prop
vheld held 0   0.35
vmup  hup  held 0
vmdn  hdn  held 0

.control
set num_threads=1

* ---------------------------------------------------------------- static kicks
dc vheld 0.25 0.5201 0.03
let kick_dc = -i(vmup)/i(vmdn)
let kick_dc_min = vecmin(kick_dc)
let kick_dc_max = vecmax(kick_dc)
print held i(vmup) i(vmdn) kick_dc
print kick_dc_min kick_dc_max

* ---------------------------------------------------------------- charge
* The run starts from the operating point, where the held paths give Ip at
* 0.35 V. A path's slow nodes carry about 1.5 % of one pulse's charge into
* the next cycle, so the first edges only set them up and the net charge is
* taken over the next whole cycle, from 0.667 ns after the first edges to
* 0.667 ns after the second. The control section cannot read the deck's
* parameters, so tstart (0.1 ns), tref and vlev (0.35 V) are written out.
*
* The charge is read from the load, as its resistor current integrated over
* the cycle plus the charge its capacitor gained, which depends less on the
* step than the integral of the switched current. The largest step is 1 ps.
* At 3 ps the PFD of hand-sized devices read the 20 ps early case 1.0 ps of
* Ip low at tt and stopped at ff with "timestep too small" as fb rose.
tran 1p 3.48n 0 1p
let ip_ua = (i(vmup)[0] - i(vmdn)[0])/2*1e6
let rload = @r.xp20.xload.rdac[resistance]
let cload = @c.xp20.xload.cring[capacitance]
foreach case p20 m20 p40 m40 p100 m100
  meas tran s{$case} integ v(v{$case}) from=0.7667n to=3.4333n
  meas tran a{$case} find  v(v{$case}) at=0.7667n
  meas tran b{$case} find  v(v{$case}) at=3.4333n
  let q{$case} = (s{$case} - 0.35*2.6666e-9)/rload + cload*(b{$case} - a{$case})
end
let ip = ip_ua*1e-6
let net_p20_ps  = qp20/ip*1e12
let net_m20_ps  = qm20/ip*1e12
let net_p40_ps  = qp40/ip*1e12
let net_m40_ps  = qm40/ip*1e12
let net_p100_ps = qp100/ip*1e12
let net_m100_ps = qm100/ip*1e12
print ip_ua net_p20_ps net_m20_ps net_p40_ps net_m40_ps net_p100_ps net_m100_ps

* ---------------------------------------------------------------- linearity
* Every net charge must be within 20 % of its offset and of the same sign
let gain_p20    = net_p20_ps/20
let gain_m20    = net_m20_ps/(-20)
let gain_p40    = net_p40_ps/40
let gain_m40    = net_m40_ps/(-40)
let gain_p100   = net_p100_ps/100
let gain_m100   = net_m100_ps/(-100)
let pfd_gain_ok = (abs(gain_p20-1) le 0.2) and (abs(gain_m20-1) le 0.2) and (abs(gain_p40-1) le 0.2) and (abs(gain_m40-1) le 0.2) and (abs(gain_p100-1) le 0.2) and (abs(gain_m100-1) le 0.2)
print gain_p20 gain_m20 gain_p40 gain_m40 gain_p100 gain_m100 pfd_gain_ok

* ---------------------------------------------------------------- kick ratio
* Up over down, static from 0.25 to 0.52 V and for 100 ps pulses at 0.35 V,
* all within 0.8 to 1.25
let kick_035 = -qp100/qm100
let kick_min = (dc1.kick_dc_min + kick_035 - abs(dc1.kick_dc_min - kick_035))/2
let kick_max = (dc1.kick_dc_max + kick_035 + abs(dc1.kick_dc_max - kick_035))/2
let kick_ok  = (kick_min ge 0.8) and (kick_max le 1.25)
print kick_035 kick_min kick_max kick_ok

* ---------------------------------------------------------------- excursions
* vctl and dump node swing of the second 100 ps pulse, from their level
* before it
meas tran vbase_p find v(vp100) at=2.6667n
meas tran vbase_m find v(vm100) at=2.5667n
meas tran vmax_p  max  v(vp100) from=2.6667n to=3.4333n
meas tran vmin_m  min  v(vm100) from=2.5667n to=3.4333n
meas tran dbase_p find v(xp100.xprop.dump) at=2.6667n
meas tran dbase_m find v(xm100.xprop.dump) at=2.5667n
meas tran dmin_p  min  v(xp100.xprop.dump) from=2.6667n to=3.4333n
meas tran dmax_m  max  v(xm100.xprop.dump) from=2.5667n to=3.4333n
let vctl_up_mv = (vmax_p - vbase_p)*1e3
let vctl_dn_mv = (vmin_m - vbase_m)*1e3
let dump_up_mv = (dmin_p - dbase_p)*1e3
let dump_dn_mv = (dmax_m - dbase_m)*1e3
print vctl_up_mv vctl_dn_mv dump_up_mv dump_dn_mv
.endc

.end

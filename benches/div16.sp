Ustrel div16 testbench: division ratio from 2 to 12 GHz, power at 6 GHz
* ----------------------------------------------------------------------------
* div16.sp: divide-by-16 ratio and power testbench
* ----------------------------------------------------------------------------

.param tck  = 166.67p
.param trel = {2.7*tck}

* ---------------------------------------------------------------- supplies
* The supplies ramp up from zero, because ngspice finds no operating point
* for the two kit flip-flops at the fast corner.
vsup   vdd    0  pwl(0 0 40p {vdd})
vdut   vdddut 0  pwl(0 0 40p {vdd})

* ---------------------------------------------------------------- stimulus
* rst is released in a low phase of ck, so the first rising edge after it
* finds the first stage precharged.
* The kit clock driver is fed through 2 kOhm. Straight from the ideal source
* its step collapsed at ff (4 GHz with doubled wires on the trapezoidal rule,
* 2 GHz with single wires on gear).
vck    ckpulse 0      pulse(0 {vdd} 0 20p 20p {tck/2-20p} {tck})
rck    ckpulse cksrc  2k
xckb   0 vdd cksrc ckb INVx2_ASAP7_75t_R
xck    0 vdd ckb   ck  INVx3_ASAP7_75t_R
vrst   rstsrc 0  pwl(0 0 {trel} 0 {trel+20p} {vdd})
xrst   0 vdd rstsrc rst INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- divider
xdut   ck rst fb div2 vdddut 0 div16

* ---------------------------------------------------------------- loads
* Two kit flip-flops and an inverter stand in for the PFD and the BBPD
* on fb. The PFD's input loads fb as one kit clock pin, so the load is
* one clock pin on the heavy side.
xpfdr  0 vdd fb vdd vdd vdd qnr DFFASRHQNx1_ASAP7_75t_R
xpfdf  0 vdd fb vdd vdd vdd qnf DFFASRHQNx1_ASAP7_75t_R
xsa    0 vdd fb sa INVx2_ASAP7_75t_R
cfb    fb 0  {1f*wire*cfac}
xd2    0 vdd div2 d2 INVx1_ASAP7_75t_R

* Gear integration, because the trapezoidal rule leaves the kit cells'
* extracted networks ringing from step to step. KLU, because the default
* solver stalled on the kit flip-flops at ff with steps of 4 ps. A charge
* tolerance of 1e-16 C, because with the default the step collapsed at the
* clock driver's input at tt and ff as the fb stage's edge met a clock edge.
.option method=gear klu chgtol=1e-16

.control
set num_threads=1
set okall = 1

foreach f 2 4 6 8 10 12
  let tck = 1e-9/$f
  alterparam tck = $&tck
  reset

  * two fb periods from the first edge after release, one at 2 GHz. The
  * first fb edge comes 0.3 to 0.45 ns after release at ss, and 0.47 ns with
  * doubled wire loads, inside the two spare cycles and 400 ps, and a missing
  * fb edge fails the check.
  let periods = 2
  if $f < 3
    let periods = 1
  end
  let t0 = 2.7*tck
  let tstop = t0 + (periods*16 + 2)*tck + 400p
  let tmax = tck/50
  if tmax > 4p
    let tmax = 4p
  end
  tran $&tmax $&tstop 0 $&tmax

  * rising crossings at vdd/2, interpolated
  let vth = 0.5*vecmax(v(vdd))
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let cka = v(ck)[0,n-2]
  let ckz = v(ck)[1,n-1]
  let fba = v(fb)[0,n-2]
  let fbz = v(fb)[1,n-1]
  let ckup = (cka lt vth)*(ckz ge vth)
  let fbup = (fba lt vth)*(fbz ge vth)
  let ckt = ta + (vth - cka)*(tb - ta)/(ckz - cka + 1 - ckup)
  let fbt = ta + (vth - fba)*(tb - ta)/(fbz - fba + 1 - fbup)

  * window from the first to the last fb edge after release
  let fbin = fbup*(fbt gt t0)
  let fbn = mean(fbin)*(n-1)
  let first = vecmin(fbt*fbin + (1 - fbin))
  let last = vecmax(fbt*fbin)

  * ck edges over a window of the same length, placed between ck edges
  let ratio = 0
  if abs(fbn - periods - 1) < 0.5
    let ckprev = vecmax(ckt*ckup*(ckt le first))
    let w0 = ckprev + tck/2
    let w1 = w0 + last - first
    let ckn = mean(ckup*(ckt gt w0)*(ckt le w1))*(n-1)
    let ratio = ckn/(fbn - 1)
  end
  if abs(ratio - 16) > 0.016
    set okall = 0
  end
  set name = ratio_{$f}g
  let $name = ratio
  print $name

  * divider supply power over the same fb periods
  if $f = 6
    let ia = -i(vdut)[0,n-2]
    let iz = -i(vdut)[1,n-1]
    let va = v(vdddut)[0,n-2]
    let inside = (ta ge first)*(tb le last)
    let energy = mean(0.5*(ia + iz)*va*(tb - ta)*inside)*(n-1)
    let div_power_uw = 1e6*energy/(last - first)
    print div_power_uw
  end
end

echo "div_ok = $okall"
.endc

.end

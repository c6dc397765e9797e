duty_det bench: decisions at 48.5 and 51.5 percent duty in both swap states
* ----------------------------------------------------------------------------
* duty_det.sp: duty detector decisions on a 6 GHz clock
* ----------------------------------------------------------------------------

* The clocks come from kit inverters, which take about 0.3 % off the duty
* cycle under this load, so the sources are set 0.3 % narrower than the
* complement of the target. The duty cycle that reaches each detector is
* measured and printed.
.param period = 166.667p
.param edge   = 20p
.param skew   = -0.003
.param below  = {(1 - 0.485 + skew)*period - edge}
.param above  = {(1 - 0.515 + skew)*period - edge}

* ---------------------------------------------------------------- supplies
Vdd     vdd     0     {vdd}
Vmid    vmid    0     {vdd/2}

* ---------------------------------------------------------------- stimuli
* The kit inverters stand in for the clock buffer and carry its output wire.
* swap is 0 for the decision at 20 ns and rises at 23 ns, 10 ns before the
* decision at 33 ns, so the averages recover from the chopper's kickback.
Vbelow  srcbelow 0    pulse(0 {vdd} 0 {edge} {edge} {below} {period})
Vabove  srcabove 0    pulse(0 {vdd} 0 {edge} {edge} {above} {period})
Vsclk   srcsclk  0    pulse({vdd} 0 20n {edge} {edge} 2.5n 13n)
Vswap   srcswap  0    pwl(0 0 23n 0 {23n + edge} {vdd})
xsclk   0 vdd srcsclk sclk  INVx2_ASAP7_75t_R
xswap   0 vdd srcswap swap  BUFx2_ASAP7_75t_R
xbelow  0 vdd srcbelow clkbelow INVx4_ASAP7_75t_R
xabove  0 vdd srcabove clkabove INVx4_ASAP7_75t_R
Cwbelow clkbelow 0    {1f*wire*cfac}
Cwabove clkabove 0    {1f*wire*cfac}

* ---------------------------------------------------------------- detectors
xdetbelow clkbelow swap sclk cmpbelow vdd 0 duty_det
xdetabove clkabove swap sclk cmpabove vdd 0 duty_det

* ---------------------------------------------------------------- ADC sampling switches
Nswbelow  holdbelow clkbelow vinbelow 0 nmos_rvt l=20n nfin=16
Nswabove  holdabove clkabove vinabove 0 nmos_rvt l=20n nfin=16
Choldbelow holdbelow 0 20f
Choldabove holdabove 0 20f
Rinbelow  vinbelow vmid 1k
Rinabove  vinabove vmid 1k

* ---------------------------------------------------------------- start at mid-rail
* The averages start at vdd/2, so each must walk to its own side first.
.ic v(xdetbelow.avg1)={vdd/2} v(xdetbelow.avg)={vdd/2} v(xdetbelow.half)={vdd/2}
.ic v(xdetabove.avg1)={vdd/2} v(xdetabove.avg)={vdd/2} v(xdetabove.half)={vdd/2}

* The default abstol of 1 pA costs about fifteen Newton iterations a time
* point on the gate leakage of the kit devices, so it is relaxed to 100 pA.
.option method=trap abstol=1e-10

.control
set num_threads=1
tran 2p 35.5n

* ---------------------------------------------------------------- duty at the detector inputs
* The clocks start high, so fall 100 precedes rise 100 by the low time.
let mid = v(vdd)[0]/2
meas tran fallbelow when v(clkbelow)=mid fall=100
meas tran risebelow when v(clkbelow)=mid rise=100
meas tran endbelow  when v(clkbelow)=mid fall=110
meas tran fallabove when v(clkabove)=mid fall=100
meas tran riseabove when v(clkabove)=mid rise=100
meas tran endabove  when v(clkabove)=mid fall=110
let dutybelow = 100*(1 - (risebelow - fallbelow)/((endbelow - fallbelow)/10))
let dutyabove = 100*(1 - (riseabove - fallabove)/((endabove - fallabove)/10))
echo "duty_in_d485 = $&dutybelow"
echo "duty_in_d515 = $&dutyabove"

* The detector sees the area under the clock, which moves away from the
* crossing duty cycle when the two edges differ in shape.
meas tran areabelow avg v(clkbelow) from=$&fallbelow to=$&endbelow
meas tran areaabove avg v(clkabove) from=$&fallabove to=$&endabove
let areabelowpct = 100*areabelow/v(vdd)[0]
let areaabovepct = 100*areaabove/v(vdd)[0]
echo "duty_area_d485 = $&areabelowpct"
echo "duty_area_d515 = $&areaabovepct"

* ---------------------------------------------------------------- separation at the comparator
meas tran sepbelow find v(xdetbelow.avg) at=19n
meas tran refbelow find v(xdetbelow.half) at=19n
meas tran sepabove find v(xdetabove.avg) at=19n
meas tran refabove find v(xdetabove.half) at=19n
let sepbelowmv = 1000*(sepbelow - refbelow)
let sepabovemv = 1000*(sepabove - refabove)
echo "sep_d485_mv = $&sepbelowmv"
echo "sep_d515_mv = $&sepabovemv"

* ---------------------------------------------------------------- decisions
* Read each decision while the latch holds it, 2 ns after the sclk edge.
meas tran below0 find v(cmpbelow) at=22n
meas tran above0 find v(cmpabove) at=22n
meas tran below1 find v(cmpbelow) at=35n
meas tran above1 find v(cmpabove) at=35n
let cmp_d485_s0 = below0 gt mid
let cmp_d515_s0 = above0 gt mid
let cmp_d485_s1 = below1 gt mid
let cmp_d515_s1 = above1 gt mid
echo "cmp_d485_s0 = $&cmp_d485_s0"
echo "cmp_d515_s0 = $&cmp_d515_s0"
echo "cmp_d485_s1 = $&cmp_d485_s1"
echo "cmp_d515_s1 = $&cmp_d515_s1"

* A level less than 80 % of the way from mid-rail to a rail is an unfinished
* decision and counts as wrong.
let settled = abs(below0 - mid) gt 0.8*mid and abs(above0 - mid) gt 0.8*mid and abs(below1 - mid) gt 0.8*mid and abs(above1 - mid) gt 0.8*mid
let right = (not cmp_d485_s0) and cmp_d515_s0 and (not cmp_d485_s1) and cmp_d515_s1
let duty_det_ok = settled and right
echo "duty_det_ok = $&duty_det_ok"
.endc

.end

dcc_trim bench: duty cycle at the buffer output against trim code at 6 GHz
* ----------------------------------------------------------------------------
* dcc_trim.sp: trim curve through the clock buffer at 6 GHz
* ----------------------------------------------------------------------------

* Eight chains, one for each code, each from its own kit inverter.
* The kit inverter that forms ck takes about 0.36 % off the duty cycle under
* the trim's input, so the source pulse is set that much below 50 %. The duty
* cycle of ck is printed.
.param period = 166.667p
.param edge   = 20p
.param skew   = -0.0036

* ---------------------------------------------------------------- supplies and stimuli
Vdd     vdd     0     {vdd}
Vmid    vmid    0     {vdd/2}
Vck     srcck   0     pulse(0 {vdd} 0 {edge} {edge} {(0.5 + skew)*period - edge} {period})
xone    0 vdd vdd one   BUFx2_ASAP7_75t_R
xzero   0 vdd 0   zero  BUFx2_ASAP7_75t_R
xidle   0 vdd vdd sclk  INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- chains
* Each kit inverter stands in for the ring output and carries its clock wire.
* Code bits are listed LSB first.
xck0    0 vdd srcck ck0  INVx2_ASAP7_75t_R
Cwck0   ck0   0 {1f*wire*cfac}
xtrim0  ck0  zero zero zero zero zero zero cko0  vdd 0 dcc_trim
xck15   0 vdd srcck ck15 INVx2_ASAP7_75t_R
Cwck15  ck15  0 {1f*wire*cfac}
xtrim15 ck15 one  one  one  one  zero zero cko15 vdd 0 dcc_trim
xck16   0 vdd srcck ck16 INVx2_ASAP7_75t_R
Cwck16  ck16  0 {1f*wire*cfac}
xtrim16 ck16 zero zero zero zero one  zero cko16 vdd 0 dcc_trim
xck31   0 vdd srcck ck31 INVx2_ASAP7_75t_R
Cwck31  ck31  0 {1f*wire*cfac}
xtrim31 ck31 one  one  one  one  one  zero cko31 vdd 0 dcc_trim
xck32   0 vdd srcck ck32 INVx2_ASAP7_75t_R
Cwck32  ck32  0 {1f*wire*cfac}
xtrim32 ck32 zero zero zero zero zero one  cko32 vdd 0 dcc_trim
xck33   0 vdd srcck ck33 INVx2_ASAP7_75t_R
Cwck33  ck33  0 {1f*wire*cfac}
xtrim33 ck33 one  zero zero zero zero one  cko33 vdd 0 dcc_trim
xck48   0 vdd srcck ck48 INVx2_ASAP7_75t_R
Cwck48  ck48  0 {1f*wire*cfac}
xtrim48 ck48 zero zero zero zero one  one  cko48 vdd 0 dcc_trim
xck63   0 vdd srcck ck63 INVx2_ASAP7_75t_R
Cwck63  ck63  0 {1f*wire*cfac}
xtrim63 ck63 one  one  one  one  one  one  cko63 vdd 0 dcc_trim

* ---------------------------------------------------------------- buffers and their loads
xbuf0   cko0  clk0  vdd 0 clkbuf
xbuf15  cko15 clk15 vdd 0 clkbuf
xbuf16  cko16 clk16 vdd 0 clkbuf
xbuf31  cko31 clk31 vdd 0 clkbuf
xbuf32  cko32 clk32 vdd 0 clkbuf
xbuf33  cko33 clk33 vdd 0 clkbuf
xbuf48  cko48 clk48 vdd 0 clkbuf
xbuf63  cko63 clk63 vdd 0 clkbuf

xdet0   clk0  zero sclk cmp0  vdd 0 duty_det
xdet15  clk15 zero sclk cmp15 vdd 0 duty_det
xdet16  clk16 zero sclk cmp16 vdd 0 duty_det
xdet31  clk31 zero sclk cmp31 vdd 0 duty_det
xdet32  clk32 zero sclk cmp32 vdd 0 duty_det
xdet33  clk33 zero sclk cmp33 vdd 0 duty_det
xdet48  clk48 zero sclk cmp48 vdd 0 duty_det
xdet63  clk63 zero sclk cmp63 vdd 0 duty_det

Nsw0    hold0  clk0  vin0  0 nmos_rvt l=20n nfin=16
Nsw15   hold15 clk15 vin15 0 nmos_rvt l=20n nfin=16
Nsw16   hold16 clk16 vin16 0 nmos_rvt l=20n nfin=16
Nsw31   hold31 clk31 vin31 0 nmos_rvt l=20n nfin=16
Nsw32   hold32 clk32 vin32 0 nmos_rvt l=20n nfin=16
Nsw33   hold33 clk33 vin33 0 nmos_rvt l=20n nfin=16
Nsw48   hold48 clk48 vin48 0 nmos_rvt l=20n nfin=16
Nsw63   hold63 clk63 vin63 0 nmos_rvt l=20n nfin=16
Chold0  hold0  0 20f
Chold15 hold15 0 20f
Chold16 hold16 0 20f
Chold31 hold31 0 20f
Chold32 hold32 0 20f
Chold33 hold33 0 20f
Chold48 hold48 0 20f
Chold63 hold63 0 20f
Rin0    vin0   vmid 1k
Rin15   vin15  vmid 1k
Rin16   vin16  vmid 1k
Rin31   vin31  vmid 1k
Rin32   vin32  vmid 1k
Rin33   vin33  vmid 1k
Rin48   vin48  vmid 1k
Rin63   vin63  vmid 1k

* The default abstol of 1 pA costs about fifteen Newton iterations a time
* point on the gate leakage of the kit devices, so it is relaxed to 100 pA.
.option method=trap abstol=1e-10

.control
set num_threads=1

* Start from zero (uic). The operating point of many chains of kit cells in
* parallel did not converge reliably, and every figure is taken about
* 1.5 ns in.
tran 1p 2n uic

* ---------------------------------------------------------------- duty cycles
* Each duty cycle is taken over the cycle that starts at rise 10, about
* 1.5 ns in. The duty cycles still creep up by about 0.02 % a cycle while
* the detectors' averages charge, but the step and the range move by under
* 0.6 % from rise 10 to rise 16.
let mid = v(vdd)[0]/2
meas tran ckrise when v(ck32)=mid rise=10
meas tran ckfall when v(ck32)=mid fall=1 td=$&ckrise
meas tran ckend  when v(ck32)=mid rise=1 td=$&ckfall
let duty_ck = 100*(ckfall - ckrise)/(ckend - ckrise)
echo "duty_ck = $&duty_ck"

foreach code 0 15 16 31 32 33 48 63
  meas tran rise$code when v(clk$code)=mid rise=10
  let start = rise$code
  meas tran fall$code when v(clk$code)=mid fall=1 td=$&start
  let start = fall$code
  meas tran end$code  when v(clk$code)=mid rise=1 td=$&start
  let duty_c$code = 100*(fall$code - rise$code)/(end$code - rise$code)
  let value = duty_c$code
  echo "duty_c$code = $&value"
end

* ---------------------------------------------------------------- trim figures
let trim_step_ps = (duty_c33 - duty_c31)/2/100*1e12*(end32 - rise32)
let trim_range_pct = duty_c63 - duty_c0
let trim_monotonic = (duty_c15 gt duty_c0) and (duty_c16 gt duty_c15) and (duty_c31 gt duty_c16) and (duty_c32 gt duty_c31) and (duty_c33 gt duty_c32) and (duty_c48 gt duty_c33) and (duty_c63 gt duty_c48)
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_pct = $&trim_range_pct"
echo "trim_monotonic = $&trim_monotonic"
.endc

.end

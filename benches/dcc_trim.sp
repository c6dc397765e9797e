dcc_trim bench: duty cycle at the buffer output against trim code at 6 GHz
* ----------------------------------------------------------------------------
* dcc_trim.sp: trim curve through the clock buffer at 6 GHz
* ----------------------------------------------------------------------------

* One chain for each code, each from its own kit inverter. The codes hold both
* ends of every segment, the steps around code 32 and the carries into bit 2
* and bit 3 on the outer segments, where a code steps five units. The run time
* per chain grows with the number of chains, so the 64 codes are not all run.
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

* The code levels are ideal. One pair of kit buffers shared by every chain
* coupled the chains through their code inputs and moved the duty cycle at ss
* by up to 0.3 % with 27 chains against a chain on its own.
Vone    one     0     {vdd}
Vzero   zero    0     0

* ---------------------------------------------------------------- chains
* Each kit inverter stands in for the ring output and carries its clock wire.
* Code bits are listed LSB first.
xck0    0 vdd srcck ck0   INVx2_ASAP7_75t_R
Cwck0   ck0   0 {1f*wire*cfac}
xtrim0  ck0   zero zero zero zero zero zero cko0  vdd 0 dcc_trim
xck3    0 vdd srcck ck3   INVx2_ASAP7_75t_R
Cwck3   ck3   0 {1f*wire*cfac}
xtrim3  ck3   one  one  zero zero zero zero cko3  vdd 0 dcc_trim
xck4    0 vdd srcck ck4   INVx2_ASAP7_75t_R
Cwck4   ck4   0 {1f*wire*cfac}
xtrim4  ck4   zero zero one  zero zero zero cko4  vdd 0 dcc_trim
xck15   0 vdd srcck ck15  INVx2_ASAP7_75t_R
Cwck15  ck15  0 {1f*wire*cfac}
xtrim15 ck15  one  one  one  one  zero zero cko15 vdd 0 dcc_trim
xck16   0 vdd srcck ck16  INVx2_ASAP7_75t_R
Cwck16  ck16  0 {1f*wire*cfac}
xtrim16 ck16  zero zero zero zero one  zero cko16 vdd 0 dcc_trim
xck31   0 vdd srcck ck31  INVx2_ASAP7_75t_R
Cwck31  ck31  0 {1f*wire*cfac}
xtrim31 ck31  one  one  one  one  one  zero cko31 vdd 0 dcc_trim
xck32   0 vdd srcck ck32  INVx2_ASAP7_75t_R
Cwck32  ck32  0 {1f*wire*cfac}
xtrim32 ck32  zero zero zero zero zero one  cko32 vdd 0 dcc_trim
xck33   0 vdd srcck ck33  INVx2_ASAP7_75t_R
Cwck33  ck33  0 {1f*wire*cfac}
xtrim33 ck33  one  zero zero zero zero one  cko33 vdd 0 dcc_trim
xck47   0 vdd srcck ck47  INVx2_ASAP7_75t_R
Cwck47  ck47  0 {1f*wire*cfac}
xtrim47 ck47  one  one  one  one  zero one  cko47 vdd 0 dcc_trim
xck48   0 vdd srcck ck48  INVx2_ASAP7_75t_R
Cwck48  ck48  0 {1f*wire*cfac}
xtrim48 ck48  zero zero zero zero one  one  cko48 vdd 0 dcc_trim
xck55   0 vdd srcck ck55  INVx2_ASAP7_75t_R
Cwck55  ck55  0 {1f*wire*cfac}
xtrim55 ck55  one  one  one  zero one  one  cko55 vdd 0 dcc_trim
xck56   0 vdd srcck ck56  INVx2_ASAP7_75t_R
Cwck56  ck56  0 {1f*wire*cfac}
xtrim56 ck56  zero zero zero one  one  one  cko56 vdd 0 dcc_trim
xck63   0 vdd srcck ck63  INVx2_ASAP7_75t_R
Cwck63  ck63  0 {1f*wire*cfac}
xtrim63 ck63  one  one  one  one  one  one  cko63 vdd 0 dcc_trim

* ---------------------------------------------------------------- buffers and their loads
* The duty detector is left off. Its 20 kOhm input averages over tens of ns,
* and read within 2 ns its charging current took about 1 % off the duty cycle
* at ss.
xbuf0   cko0  clk0  vdd 0 clkbuf
xbuf3   cko3  clk3  vdd 0 clkbuf
xbuf4   cko4  clk4  vdd 0 clkbuf
xbuf15  cko15 clk15 vdd 0 clkbuf
xbuf16  cko16 clk16 vdd 0 clkbuf
xbuf31  cko31 clk31 vdd 0 clkbuf
xbuf32  cko32 clk32 vdd 0 clkbuf
xbuf33  cko33 clk33 vdd 0 clkbuf
xbuf47  cko47 clk47 vdd 0 clkbuf
xbuf48  cko48 clk48 vdd 0 clkbuf
xbuf55  cko55 clk55 vdd 0 clkbuf
xbuf56  cko56 clk56 vdd 0 clkbuf
xbuf63  cko63 clk63 vdd 0 clkbuf

Nsw0    hold0  clk0  vin0  0 nmos_rvt l=20n nfin=16
Nsw3    hold3  clk3  vin3  0 nmos_rvt l=20n nfin=16
Nsw4    hold4  clk4  vin4  0 nmos_rvt l=20n nfin=16
Nsw15   hold15 clk15 vin15 0 nmos_rvt l=20n nfin=16
Nsw16   hold16 clk16 vin16 0 nmos_rvt l=20n nfin=16
Nsw31   hold31 clk31 vin31 0 nmos_rvt l=20n nfin=16
Nsw32   hold32 clk32 vin32 0 nmos_rvt l=20n nfin=16
Nsw33   hold33 clk33 vin33 0 nmos_rvt l=20n nfin=16
Nsw47   hold47 clk47 vin47 0 nmos_rvt l=20n nfin=16
Nsw48   hold48 clk48 vin48 0 nmos_rvt l=20n nfin=16
Nsw55   hold55 clk55 vin55 0 nmos_rvt l=20n nfin=16
Nsw56   hold56 clk56 vin56 0 nmos_rvt l=20n nfin=16
Nsw63   hold63 clk63 vin63 0 nmos_rvt l=20n nfin=16
Chold0  hold0  0 20f
Chold3  hold3  0 20f
Chold4  hold4  0 20f
Chold15 hold15 0 20f
Chold16 hold16 0 20f
Chold31 hold31 0 20f
Chold32 hold32 0 20f
Chold33 hold33 0 20f
Chold47 hold47 0 20f
Chold48 hold48 0 20f
Chold55 hold55 0 20f
Chold56 hold56 0 20f
Chold63 hold63 0 20f
Rin0    vin0   vmid 1k
Rin3    vin3   vmid 1k
Rin4    vin4   vmid 1k
Rin15   vin15  vmid 1k
Rin16   vin16  vmid 1k
Rin31   vin31  vmid 1k
Rin32   vin32  vmid 1k
Rin33   vin33  vmid 1k
Rin47   vin47  vmid 1k
Rin48   vin48  vmid 1k
Rin55   vin55  vmid 1k
Rin56   vin56  vmid 1k
Rin63   vin63  vmid 1k

* The default abstol of 1 pA costs about fifteen Newton iterations a time
* point on the gate leakage of the kit devices, so it is relaxed to 100 pA.
.option method=trap abstol=1e-10

.control
set num_threads=1

* Start from zero (uic). The operating point of many chains of kit cells in
* parallel did not converge reliably. The chains settle to within 0.03 % of
* duty cycle by 0.7 ns.
tran 1p 1.05n uic

* ---------------------------------------------------------------- duty cycles
* Each duty cycle is taken over the first whole cycle after 0.7 ns. Edges are
* not counted from zero, because the number of edges while the supply comes
* up differed between decks.
let mid = v(vdd)[0]/2
meas tran ckrise when v(ck32)=mid rise=1 td=0.7n
meas tran ckfall when v(ck32)=mid fall=1 td=$&ckrise
meas tran ckend  when v(ck32)=mid rise=1 td=$&ckfall
let duty_ck = 100*(ckfall - ckrise)/(ckend - ckrise)
echo "duty_ck = $&duty_ck"

foreach code 0 3 4 15 16 31 32 33 47 48 55 56 63
  meas tran rise$code when v(clk$code)=mid rise=1 td=0.7n
  let start = rise$code
  meas tran fall$code when v(clk$code)=mid fall=1 td=$&start
  let start = fall$code
  meas tran end$code  when v(clk$code)=mid rise=1 td=$&start
  let duty_c$code = 100*(fall$code - rise$code)/(end$code - rise$code)
  let value = duty_c$code
  echo "duty_c$code = $&value"
end

* ---------------------------------------------------------------- trim figures
* The worst step is taken over neighbouring codes only, and the duty cycle
* must rise from each code run to the next. The reach below and above code 32
* is also given in ps, for the duty corrector at 4 GHz.
let trim_monotonic = 1
let trim_worst_step_pct = 0
let previous = -1
let last = 0
foreach code 0 3 4 15 16 31 32 33 47 48 55 56 63
  let this = duty_c$code
  if previous ge 0
    if this le last
      let trim_monotonic = 0
    end
    let gap = $code - previous
    if gap eq 1
      let jump = abs(this - last)
      if jump gt trim_worst_step_pct
        let trim_worst_step_pct = jump
      end
    end
  end
  let previous = $code
  let last = this
end
let cycle = end32 - rise32
let trim_step_ps = (duty_c33 - duty_c31)/2/100*1e12*cycle
let trim_range_pct = duty_c63 - duty_c0
let trim_down_ps = (duty_c32 - duty_c0)/100*1e12*cycle
let trim_up_ps = (duty_c63 - duty_c32)/100*1e12*cycle
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_pct = $&trim_range_pct"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_worst_step_pct = $&trim_worst_step_pct"
echo "trim_down_ps = $&trim_down_ps"
echo "trim_up_ps = $&trim_up_ps"
.endc

.end

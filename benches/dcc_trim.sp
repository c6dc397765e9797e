dcc_trim bench: duty cycle at the buffer output against trim code at 6 GHz
* ----------------------------------------------------------------------------
* dcc_trim.sp: trim curve through the clock buffer at 6 GHz
* ----------------------------------------------------------------------------

* One chain for each code, each from its own kit inverter. The codes hold both
* ends of every segment, the first and last step, every carry into bit 2 or 3
* on the outer segments, which step five units a code, and the carries into
* bit 3 on the inner ones, which step one unit. The run time grows faster than
* the number of chains, so the 64 codes are not all run.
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
xck1    0 vdd srcck ck1   INVx2_ASAP7_75t_R
Cwck1   ck1   0 {1f*wire*cfac}
xtrim1  ck1   one  zero zero zero zero zero cko1  vdd 0 dcc_trim
xck3    0 vdd srcck ck3   INVx2_ASAP7_75t_R
Cwck3   ck3   0 {1f*wire*cfac}
xtrim3  ck3   one  one  zero zero zero zero cko3  vdd 0 dcc_trim
xck4    0 vdd srcck ck4   INVx2_ASAP7_75t_R
Cwck4   ck4   0 {1f*wire*cfac}
xtrim4  ck4   zero zero one  zero zero zero cko4  vdd 0 dcc_trim
xck7    0 vdd srcck ck7   INVx2_ASAP7_75t_R
Cwck7   ck7   0 {1f*wire*cfac}
xtrim7  ck7   one  one  one  zero zero zero cko7  vdd 0 dcc_trim
xck8    0 vdd srcck ck8   INVx2_ASAP7_75t_R
Cwck8   ck8   0 {1f*wire*cfac}
xtrim8  ck8   zero zero zero one  zero zero cko8  vdd 0 dcc_trim
xck11   0 vdd srcck ck11  INVx2_ASAP7_75t_R
Cwck11  ck11  0 {1f*wire*cfac}
xtrim11 ck11  one  one  zero one  zero zero cko11 vdd 0 dcc_trim
xck12   0 vdd srcck ck12  INVx2_ASAP7_75t_R
Cwck12  ck12  0 {1f*wire*cfac}
xtrim12 ck12  zero zero one  one  zero zero cko12 vdd 0 dcc_trim
xck15   0 vdd srcck ck15  INVx2_ASAP7_75t_R
Cwck15  ck15  0 {1f*wire*cfac}
xtrim15 ck15  one  one  one  one  zero zero cko15 vdd 0 dcc_trim
xck16   0 vdd srcck ck16  INVx2_ASAP7_75t_R
Cwck16  ck16  0 {1f*wire*cfac}
xtrim16 ck16  zero zero zero zero one  zero cko16 vdd 0 dcc_trim
xck23   0 vdd srcck ck23  INVx2_ASAP7_75t_R
Cwck23  ck23  0 {1f*wire*cfac}
xtrim23 ck23  one  one  one  zero one  zero cko23 vdd 0 dcc_trim
xck24   0 vdd srcck ck24  INVx2_ASAP7_75t_R
Cwck24  ck24  0 {1f*wire*cfac}
xtrim24 ck24  zero zero zero one  one  zero cko24 vdd 0 dcc_trim
xck31   0 vdd srcck ck31  INVx2_ASAP7_75t_R
Cwck31  ck31  0 {1f*wire*cfac}
xtrim31 ck31  one  one  one  one  one  zero cko31 vdd 0 dcc_trim
xck32   0 vdd srcck ck32  INVx2_ASAP7_75t_R
Cwck32  ck32  0 {1f*wire*cfac}
xtrim32 ck32  zero zero zero zero zero one  cko32 vdd 0 dcc_trim
xck33   0 vdd srcck ck33  INVx2_ASAP7_75t_R
Cwck33  ck33  0 {1f*wire*cfac}
xtrim33 ck33  one  zero zero zero zero one  cko33 vdd 0 dcc_trim
xck39   0 vdd srcck ck39  INVx2_ASAP7_75t_R
Cwck39  ck39  0 {1f*wire*cfac}
xtrim39 ck39  one  one  one  zero zero one  cko39 vdd 0 dcc_trim
xck40   0 vdd srcck ck40  INVx2_ASAP7_75t_R
Cwck40  ck40  0 {1f*wire*cfac}
xtrim40 ck40  zero zero zero one  zero one  cko40 vdd 0 dcc_trim
xck47   0 vdd srcck ck47  INVx2_ASAP7_75t_R
Cwck47  ck47  0 {1f*wire*cfac}
xtrim47 ck47  one  one  one  one  zero one  cko47 vdd 0 dcc_trim
xck48   0 vdd srcck ck48  INVx2_ASAP7_75t_R
Cwck48  ck48  0 {1f*wire*cfac}
xtrim48 ck48  zero zero zero zero one  one  cko48 vdd 0 dcc_trim
xck51   0 vdd srcck ck51  INVx2_ASAP7_75t_R
Cwck51  ck51  0 {1f*wire*cfac}
xtrim51 ck51  one  one  zero zero one  one  cko51 vdd 0 dcc_trim
xck52   0 vdd srcck ck52  INVx2_ASAP7_75t_R
Cwck52  ck52  0 {1f*wire*cfac}
xtrim52 ck52  zero zero one  zero one  one  cko52 vdd 0 dcc_trim
xck55   0 vdd srcck ck55  INVx2_ASAP7_75t_R
Cwck55  ck55  0 {1f*wire*cfac}
xtrim55 ck55  one  one  one  zero one  one  cko55 vdd 0 dcc_trim
xck56   0 vdd srcck ck56  INVx2_ASAP7_75t_R
Cwck56  ck56  0 {1f*wire*cfac}
xtrim56 ck56  zero zero zero one  one  one  cko56 vdd 0 dcc_trim
xck59   0 vdd srcck ck59  INVx2_ASAP7_75t_R
Cwck59  ck59  0 {1f*wire*cfac}
xtrim59 ck59  one  one  zero one  one  one  cko59 vdd 0 dcc_trim
xck60   0 vdd srcck ck60  INVx2_ASAP7_75t_R
Cwck60  ck60  0 {1f*wire*cfac}
xtrim60 ck60  zero zero one  one  one  one  cko60 vdd 0 dcc_trim
xck62   0 vdd srcck ck62  INVx2_ASAP7_75t_R
Cwck62  ck62  0 {1f*wire*cfac}
xtrim62 ck62  zero one  one  one  one  one  cko62 vdd 0 dcc_trim
xck63   0 vdd srcck ck63  INVx2_ASAP7_75t_R
Cwck63  ck63  0 {1f*wire*cfac}
xtrim63 ck63  one  one  one  one  one  one  cko63 vdd 0 dcc_trim

* ---------------------------------------------------------------- buffers and their loads
* The duty detector is left off. Its 20 kOhm input averages over tens of ns,
* and read within 2 ns its charging current took about 1 % off the duty cycle
* at ss.
xbuf0   cko0  clk0  vdd 0 clkbuf
xbuf1   cko1  clk1  vdd 0 clkbuf
xbuf3   cko3  clk3  vdd 0 clkbuf
xbuf4   cko4  clk4  vdd 0 clkbuf
xbuf7   cko7  clk7  vdd 0 clkbuf
xbuf8   cko8  clk8  vdd 0 clkbuf
xbuf11  cko11 clk11 vdd 0 clkbuf
xbuf12  cko12 clk12 vdd 0 clkbuf
xbuf15  cko15 clk15 vdd 0 clkbuf
xbuf16  cko16 clk16 vdd 0 clkbuf
xbuf23  cko23 clk23 vdd 0 clkbuf
xbuf24  cko24 clk24 vdd 0 clkbuf
xbuf31  cko31 clk31 vdd 0 clkbuf
xbuf32  cko32 clk32 vdd 0 clkbuf
xbuf33  cko33 clk33 vdd 0 clkbuf
xbuf39  cko39 clk39 vdd 0 clkbuf
xbuf40  cko40 clk40 vdd 0 clkbuf
xbuf47  cko47 clk47 vdd 0 clkbuf
xbuf48  cko48 clk48 vdd 0 clkbuf
xbuf51  cko51 clk51 vdd 0 clkbuf
xbuf52  cko52 clk52 vdd 0 clkbuf
xbuf55  cko55 clk55 vdd 0 clkbuf
xbuf56  cko56 clk56 vdd 0 clkbuf
xbuf59  cko59 clk59 vdd 0 clkbuf
xbuf60  cko60 clk60 vdd 0 clkbuf
xbuf62  cko62 clk62 vdd 0 clkbuf
xbuf63  cko63 clk63 vdd 0 clkbuf

Nsw0    hold0  clk0  vin0  0 nmos_rvt l=20n nfin=16
Nsw1    hold1  clk1  vin1  0 nmos_rvt l=20n nfin=16
Nsw3    hold3  clk3  vin3  0 nmos_rvt l=20n nfin=16
Nsw4    hold4  clk4  vin4  0 nmos_rvt l=20n nfin=16
Nsw7    hold7  clk7  vin7  0 nmos_rvt l=20n nfin=16
Nsw8    hold8  clk8  vin8  0 nmos_rvt l=20n nfin=16
Nsw11   hold11 clk11 vin11 0 nmos_rvt l=20n nfin=16
Nsw12   hold12 clk12 vin12 0 nmos_rvt l=20n nfin=16
Nsw15   hold15 clk15 vin15 0 nmos_rvt l=20n nfin=16
Nsw16   hold16 clk16 vin16 0 nmos_rvt l=20n nfin=16
Nsw23   hold23 clk23 vin23 0 nmos_rvt l=20n nfin=16
Nsw24   hold24 clk24 vin24 0 nmos_rvt l=20n nfin=16
Nsw31   hold31 clk31 vin31 0 nmos_rvt l=20n nfin=16
Nsw32   hold32 clk32 vin32 0 nmos_rvt l=20n nfin=16
Nsw33   hold33 clk33 vin33 0 nmos_rvt l=20n nfin=16
Nsw39   hold39 clk39 vin39 0 nmos_rvt l=20n nfin=16
Nsw40   hold40 clk40 vin40 0 nmos_rvt l=20n nfin=16
Nsw47   hold47 clk47 vin47 0 nmos_rvt l=20n nfin=16
Nsw48   hold48 clk48 vin48 0 nmos_rvt l=20n nfin=16
Nsw51   hold51 clk51 vin51 0 nmos_rvt l=20n nfin=16
Nsw52   hold52 clk52 vin52 0 nmos_rvt l=20n nfin=16
Nsw55   hold55 clk55 vin55 0 nmos_rvt l=20n nfin=16
Nsw56   hold56 clk56 vin56 0 nmos_rvt l=20n nfin=16
Nsw59   hold59 clk59 vin59 0 nmos_rvt l=20n nfin=16
Nsw60   hold60 clk60 vin60 0 nmos_rvt l=20n nfin=16
Nsw62   hold62 clk62 vin62 0 nmos_rvt l=20n nfin=16
Nsw63   hold63 clk63 vin63 0 nmos_rvt l=20n nfin=16
Chold0  hold0  0 20f
Chold1  hold1  0 20f
Chold3  hold3  0 20f
Chold4  hold4  0 20f
Chold7  hold7  0 20f
Chold8  hold8  0 20f
Chold11 hold11 0 20f
Chold12 hold12 0 20f
Chold15 hold15 0 20f
Chold16 hold16 0 20f
Chold23 hold23 0 20f
Chold24 hold24 0 20f
Chold31 hold31 0 20f
Chold32 hold32 0 20f
Chold33 hold33 0 20f
Chold39 hold39 0 20f
Chold40 hold40 0 20f
Chold47 hold47 0 20f
Chold48 hold48 0 20f
Chold51 hold51 0 20f
Chold52 hold52 0 20f
Chold55 hold55 0 20f
Chold56 hold56 0 20f
Chold59 hold59 0 20f
Chold60 hold60 0 20f
Chold62 hold62 0 20f
Chold63 hold63 0 20f
Rin0    vin0   vmid 1k
Rin1    vin1   vmid 1k
Rin3    vin3   vmid 1k
Rin4    vin4   vmid 1k
Rin7    vin7   vmid 1k
Rin8    vin8   vmid 1k
Rin11   vin11  vmid 1k
Rin12   vin12  vmid 1k
Rin15   vin15  vmid 1k
Rin16   vin16  vmid 1k
Rin23   vin23  vmid 1k
Rin24   vin24  vmid 1k
Rin31   vin31  vmid 1k
Rin32   vin32  vmid 1k
Rin33   vin33  vmid 1k
Rin39   vin39  vmid 1k
Rin40   vin40  vmid 1k
Rin47   vin47  vmid 1k
Rin48   vin48  vmid 1k
Rin51   vin51  vmid 1k
Rin52   vin52  vmid 1k
Rin55   vin55  vmid 1k
Rin56   vin56  vmid 1k
Rin59   vin59  vmid 1k
Rin60   vin60  vmid 1k
Rin62   vin62  vmid 1k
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

foreach code 0 1 3 4 7 8 11 12 15 16 23 24 31 32 33 39 40 47 48 51 52 55 56 59 60 62 63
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
* must rise from each code run to the next.
let trim_monotonic = 1
let trim_worst_step_pct = 0
let previous = -1
let last = 0
foreach code 0 1 3 4 7 8 11 12 15 16 23 24 31 32 33 39 40 47 48 51 52 55 56 59 60 62 63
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
let trim_step_ps = (duty_c33 - duty_c31)/2/100*1e12*(end32 - rise32)
let trim_range_pct = duty_c63 - duty_c0
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_pct = $&trim_range_pct"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_worst_step_pct = $&trim_worst_step_pct"
.endc

.end

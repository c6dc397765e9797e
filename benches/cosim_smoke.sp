cosim_smoke: integral path co-simulated in Icarus through d_cosim
* ----------------------------------------------------------------------------
* cosim_smoke.sp: integral path co-simulated with Icarus
* ----------------------------------------------------------------------------
* Run from the project root (cd /work/main && ngspice -b benches/cosim_smoke.sp)
* after the logic is compiled to build/rtl/ustrel_integral.vvp. The path is
* relative to the project root because $ROOT is not expanded in a netlist.

.option method=trap

* ---------------------------------------------------------------- parameters
.param vsupply = 0.7
.param tref    = {1/375e6}
.param tedge   = 20p
.param tup     = {48*tref}
.param tdown   = {96*tref}
.param tbb     = {tref/2 + 100p}

.csparam tstop      = {tdown + tref}
.csparam tdown      = {tdown}
.csparam start_from = {2*tref}
.csparam start_to   = {10*tref}
.csparam up_from    = {tup - 6*tref}
.csparam up_to      = {tup + 2*tref}
.csparam down_from  = {tdown - 8*tref}

* ---------------------------------------------------------------- stimulus
* rst_n starts low and never falls, so it is held across the first clock edge
* to reset the registers. bb changes 100 ps after a clock edge, as a detector
* output would.
Vclk   clk_a  0  PULSE(0 {vsupply} {tref/2} {tedge} {tedge} {tref/2-tedge} {tref})
Vrst   rst_a  0  PWL(0 0  {tref} 0  {tref+tedge} {vsupply})
Vbb    bb_a   0  PWL(0 {vsupply}  {tbb+tup} {vsupply}  {tbb+tup+tedge} 0)

.model to_digital adc_bridge (in_low={vsupply/2} in_high={vsupply/2}
+                             rise_delay=1p fall_delay=1p)
Aclk   [clk_a rst_a bb_a]  [clk rst_n bb]  to_digital

* Unused controls held low
Alow   low  tie_low
.model tie_low d_pulldown (load=1f)

* ---------------------------------------------------------------- logic
.model integral d_cosim (simulation="ivlng"
+                        sim_args=["build/rtl/ustrel_integral.vvp"]
+                        delay=5p)
Alogic [clk rst_n bb low low low
+       low low low low low low low low low low low low low low]
+      [d3 d2 d1 d0
+       a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0]
+      integral

* ---------------------------------------------------------------- code back to analog
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5
+                            input_load=1f t_rise=1p t_fall=1p)
Acode  [d3 d2 d1 d0]  [c3 c2 c1 c0]  to_analog
Bcode  code 0  V = 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
Rcode  code 0  1meg

.control
set num_threads=1
tran 10p $&tstop

* Each measure is preceded by a sentinel, so a failed one spoils the figures
let t_end    = time[length(time)-1]
let complete = 0
if t_end >= tstop*0.9999
  let complete = 1
end

* Mean codes over eight cycles at start, after bb = 1 and after bb = 0
let code_start = 100
let code_up    = -100
let code_down  = 100
meas tran code_start avg v(code) from=$&start_from to=$&start_to
meas tran code_up    avg v(code) from=$&up_from    to=$&up_to
meas tran code_down  avg v(code) from=$&down_from  to=$&tdown

let code_rise = code_up - code_start
let code_fall = code_up - code_down
let cosim_ok  = 0
if complete > 0.5
  if code_rise > 2
    if code_fall > 2
      let cosim_ok = 1
    end
  end
end

echo "code_start = $&code_start"
echo "code_up = $&code_up"
echo "code_down = $&code_down"
echo "code_rise = $&code_rise"
echo "code_fall = $&code_fall"
echo "run_complete = $&complete"
echo "cosim_ok = $&cosim_ok"
.endc

.end

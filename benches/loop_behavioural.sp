loop_behavioural: behavioural loop around the co-simulated integral path
* ----------------------------------------------------------------------------
* loop_behavioural.sp: behavioural loop around the integral-path logic
* ----------------------------------------------------------------------------
* Run from the project root (cd /work/main && ngspice -b benches/loop_behavioural.sp)
* after the logic is compiled to build/rtl/ustrel_integral.vvp. Every block but
* the logic is an XSPICE or controlled-source stand-in that lives in this deck.

.option method=trap

* ---------------------------------------------------------------- loop plan
.param vsupply = 0.7
.param fref    = 375e6
.param tref    = {1/fref}
.param r       = 10k
.param imin    = 42u
.param iu      = 0.4u
.param ip      = 22u
.param kv      = 5e9
.param f6      = 6e9
.param acc6    = 7000
.param v6      = {imin*r + iu*r*acc6/1024}

* ---------------------------------------------------------------- run plan
* The first fb edge would come 118 ps after tfirst, and the up pulse that
* starts at tfirst pulls it in to the 100 ps that the detectors see
.param tfirst   = 2.4671n
.param tedge    = 2p
.param tload    = {tfirst + tref/2}
.param ttrack   = {tfirst + 39.5*tref}
.param cycles   = 100
.param tstop    = {tfirst + cycles*tref}

.csparam tref   = {tref}
.csparam tfirst = {tfirst}
.csparam tstop  = {tstop}
.csparam cycles = {cycles}
.csparam acc6   = {acc6}

* ---------------------------------------------------------------- reference and controls
* Reset is pulled low by an edge at 5 ps so that it acts before any clock edge
Vref    ref_a    0  PULSE(0 {vsupply} {tfirst-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Vrst    rst_a    0  PWL(0 {vsupply}  5p {vsupply}  7p 0  0.5n 0  0.502n {vsupply})
Vload   load_a   0  PWL(0 {vsupply}  {tload} {vsupply}  {tload+tedge} 0)
Vtrack  track_a  0  PWL(0 0  {ttrack} 0  {ttrack+tedge} {vsupply})

.model to_digital adc_bridge (in_low={vsupply/2} in_high={vsupply/2}
+                             rise_delay=1p fall_delay=1p)
Actl    [ref_a rst_a load_a track_a]  [ref rst_n load track]  to_digital

Ahigh   high  tie_high
Alow    low   tie_low
.model tie_high d_pullup   (load=1f)
.model tie_low  d_pulldown (load=1f)

* ---------------------------------------------------------------- oscillator and divider
* f = f6 + kv*(vctl - v6), written as two points of the oscillator table.
* The analog square model is used instead of d_osc. A +1.1 GHz control pulse
* of 40, 60 or 100 ps moved the d_osc edges by the same 12.9 ps, and one of
* 20 ps not at all, so d_osc cannot carry the proportional path.
Aosc    vctl  osc_v  ring
.model ring square (cntl_array=[{v6-0.2} {v6+0.2}]
+                   freq_array=[{f6-0.2*kv} {f6+0.2*kv}]
+                   out_low=0 out_high={vsupply} duty_cycle=0.5
+                   rise_time=1p fall_time=1p)
Aosc_d  [osc_v]  [osc]  to_digital

* i_count=1 starts fb high, so its first rising edge is the 16th of osc
Adiv    osc  fb  div16
.model div16 d_fdiv (div_factor=16 high_cycles=8 i_count=1
+                    rise_delay=1p fall_delay=1p)

* ---------------------------------------------------------------- detectors
* PFD of two flops reset through a 30 ps AND gate
Aup     high  ref  NULL  pfd_rst  up  upb  pfd_flop
Adn     high  fb   NULL  pfd_rst  dn  dnb  pfd_flop
Arst    [up dn]  pfd_rst  pfd_and
.model pfd_flop d_dff (clk_delay=5p set_delay=5p reset_delay=5p ic=0
+                      rise_delay=1p fall_delay=1p)
.model pfd_and  d_and (rise_delay=30p fall_delay=5p)

* Bang-bang detector: bb is the inverted sample of fb on the ref edge
Abbpd   fb  ref  NULL  NULL  sample  bb  bb_flop
.model bb_flop d_dff (clk_delay=10p set_delay=10p reset_delay=10p ic=0
+                     rise_delay=1p fall_delay=1p)

* ---------------------------------------------------------------- integral path
* Preset 6400 (code 6.25) on load_value[13:0]
.model integral d_cosim (simulation="ivlng"
+                        sim_args=["build/rtl/ustrel_integral.vvp"]
+                        delay=5p)
Alogic  [ref rst_n bb low track load
+        low high high low low high low low low low low low low low]
+       [d3 d2 d1 d0
+        a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0]
+       integral

* ---------------------------------------------------------------- DAC, proportional path and vctl
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5
+                            input_load=1f t_rise=1p t_fall=1p)
Acode   [d3 d2 d1 d0 up dn]  [c3 c2 c1 c0 up_a dn_a]  to_analog

Bdac    0  vctl  I = {imin} + {iu}*(8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))
Gprop   0  vctl  up_a  dn_a  {ip}
Rdac    vctl  0  {r}

* ---------------------------------------------------------------- probes
* Net up-minus-dn time, integrated in volts per picosecond
Gnet    0  net  up_a  dn_a  1m
Cnet    net  0  1p
Rnet    net  0  1e15

Acopy   [ref fb]  [ref_v fb_v]  to_analog
Bcode   code  0  V = 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)

.control
set num_threads=1
tran 5p $&tstop

* ---------------------------------------------------------------- lock check
* Each measure is preceded by a sentinel, so a failed one shows as a huge error
let t_end     = time[length(time)-1]
let complete  = 0
if t_end >= tstop*0.9999
  let complete = 1
end

let period_ps = tref*1e12
let limit_ps  = 0.01*period_ps
let worst_ps  = 0
let sum_ps    = 0
let edge      = cycles - 32
while edge < cycles
  let t_before = tfirst + (edge - 0.5)*tref
  let t_after  = tfirst + (edge + 0.5)*tref
  let q_before = 1e6
  let q_after  = -1e6
  meas tran q_before find v(net) at=$&t_before
  meas tran q_after  find v(net) at=$&t_after
  let error_ps = (q_after - q_before)*1000
  let sum_ps   = sum_ps + error_ps
  if abs(error_ps) > worst_ps
    let worst_ps = abs(error_ps)
  end
  let edge = edge + 1
end
let mean_ps = sum_ps/32

let t_start_before = tfirst - 0.5*tref
let t_start_after  = tfirst + 0.5*tref
let q_start_before = 1e6
let q_start_after  = -1e6
meas tran q_start_before find v(net) at=$&t_start_before
meas tran q_start_after  find v(net) at=$&t_start_after
let start_error_ps = (q_start_after - q_start_before)*1000

let t_window   = tfirst + (cycles - 32.5)*tref
let code_mean  = -1
meas tran code_mean avg v(code) from=$&t_window to=$&t_after
let code_lock  = acc6/1024

let locked = 0
if complete > 0.5
  if worst_ps < limit_ps
    let locked = 1
  end
end

echo "start_phase_error_ps = $&start_error_ps"
echo "final_phase_error_ps = $&error_ps"
echo "worst_phase_error_ps = $&worst_ps"
echo "mean_phase_error_ps = $&mean_ps"
echo "code_mean = $&code_mean"
echo "code_lock = $&code_lock"
echo "run_complete = $&complete"
echo "locked = $&locked"

* ---------------------------------------------------------------- waveforms
* Written on the 5 ps grid of the tran step, with one time column
set wr_singlescale
set wr_vecnames
linearize ref_v fb_v osc_v vctl c3 c2 c1 c0
wrdata loop_behavioural.data ref_v fb_v osc_v vctl c3 c2 c1 c0
.endc

.end

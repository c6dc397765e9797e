Ustrel bbpd skew bench: decision threshold over 81 fb offsets at the loop decks' steps
* ----------------------------------------------------------------------------
* bbpd_skew.sp: BBPD decisions over a 0.25 ps fb sweep
* ----------------------------------------------------------------------------

.option klu method=gear

* ngspice's default charge tolerance (1e-14 C) is larger than the charge on any
* node of this design, so the truncation error never limits the step and the
* StrongARM decides within one step. The two sweeps run as the loop decks do.
* The transistor deck keeps the default tolerance, which would cost it four
* times the CPU, and a largest step of 2 ps, or 1 ps above the nominal
* supply, where the edges are fastest: at 2 and at 1.5 ps this deck stopped
* at ff. benches/loop.py takes its step by the same rule. The settling deck
* runs at 5 ps with 1e-16 C, the charge on one 0.15 fF wire, at which the
* step follows the decision.

* ---------------------------------------------------------------- sweep
* fb runs at a period 0.25 ps longer than the reference, so each fb edge
* lands 0.25 ps later against its reference edge than the one before. The
* reference runs at 3.33 GHz, not 375 MHz, to keep the deck short. The BBPD
* precharges within 80 ps of the falling edge and its SR latch holds the
* decision through the precharge, so a 300 ps period leaves it settled and
* the decision is read just before the next edge.
.param tref   = 300p
.param tstep  = 0.25p
.param edges  = 81
.param tedge  = 20p
.param tstart = 0.3n
.param tstop  = {tstart + edges*tref}
* The reference buffer and the divider's fb stage are equal, so ref and fb
* reach the pins with equal edges and the thresholds lie within 1 ps of
* zero. fb starts 10 ps early at its source, so the sweep runs from about
* 10 ps early to 10 ps late at the pins.
.param early  = 10p

.csparam vdd    = {vdd}
.csparam tref   = {tref}
.csparam edges  = {edges}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------- divider fb stage
* The divider's fb stage is not a listed cell, so its file is included.
.include $ROOT/spice/div16.sp

* ---------------------------------------------------------------- supply
* The supply ramps up from zero, because ngspice finds no operating point
* for the kit flip-flops that load ref_clk and fb_clk at the fast corner.
vsup    vdd      0  pwl(0 0 40p {vdd})

* ---------------------------------------------------------------- reference
vref    ref_src  0  pulse({vdd} 0 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
rref    ref_src  ref_drive {1k*rfac}
xi_ref  0 vdd ref_drive ref_in INVx1_ASAP7_75t_R
xrefbuf ref_in ref_clk vdd 0 refbuf

* ---------------------------------------------------------------- fb
* The divider's last stage is a four-fin lvt inverter on a 1 fF route into
* its fb stage. INVx3 stands in for it.
vfb     fb_src   0  pulse({vdd} 0 {tstart-early} {tedge} {tedge} {(tref+tstep)/2-tedge} {tref+tstep})
rfb     fb_src   fb_drive {1k*rfac}
xi_fb   0 vdd fb_drive q4 INVx3_ASAP7_75t_R
cq4     q4       0  {1f*wire*cfac}
xfb     q4 fb_clk vdd 0 div16_fb

* ---------------------------------------------------------------- detectors
xbbpd   ref_clk fb_clk bb vdd 0 bbpd
* A kit flip-flop on each net loads ref_clk and fb_clk as the PFD's inputs
* do, since those match its clock pin within 0.04 fF. D, set and reset are
* tied high, so each output falls once and holds while the clock pins
* switch as in the loop. The PFD's reset path and output stages, which
* neither net sees, are left out, and with them five sixths of the deck's
* CPU. Without them the deck still stops at ff at a 2 ps step with the
* default tolerance (failure note on the BBPD's numerical collapse).
xtie_pfd 0 vdd pfd_high TIEHIx1_ASAP7_75t_R
xpfd_ref 0 vdd ref_clk pfd_high pfd_high pfd_high pfd_qn_ref DFFASRHQNx1_ASAP7_75t_R
xpfd_fb  0 vdd fb_clk  pfd_high pfd_high pfd_high pfd_qn_fb  DFFASRHQNx1_ASAP7_75t_R
cw_high pfd_high   0 {0.15f*wire*cfac}
cw_qref pfd_qn_ref 0 {0.15f*wire*cfac}
cw_qfb  pfd_qn_fb  0 {0.15f*wire*cfac}

* ---------------------------------------------------------------- logic loads
xload_ref 0 vdd ref_clk ref_logic INVx1_ASAP7_75t_R
xload_fb  0 vdd fb_clk  fb_logic  INVx1_ASAP7_75t_R
xload_bb  0 vdd bb      bb_logic  INVx1_ASAP7_75t_R

.control
set num_threads=1
let half = vdd/2
set swept = 0
let sweep = 0

* ---------------------------------------------------------------- both sweeps
* Each sweep reads every edge's skew at the pins and its decision 270 ps
* after the reference source's edge. A measure that fails keeps its old
* value, so each one is preset out of range and an edge counts as decided
* only when all three were found.
if vdd > 0.7005
  set transistor_step = 1p
else
  set transistor_step = 2p
end
foreach step $transistor_step 5p
  if sweep eq 0
    option chgtol=1e-14
  else
    option chgtol=1e-16
  end
  tran $step $&tstop 0 $step

  let decided = 0
  let flips = 0
  let rises = 0
  let threshold = 0
  let previous = 0
  let skew_before = 0
  let k = 0
  while k < edges
    let t0 = tstart + k*tref
    let ta = t0 - 0.1*tref
    let tb = t0 + 0.45*tref
    let tc = t0 + 0.9*tref
    let t_ref = -1
    let t_fb = -1
    let v_bb = -1
    meas tran t_ref when v(ref_clk)=$&half rise=1 from=$&ta to=$&tb > /dev/null
    meas tran t_fb  when v(fb_clk)=$&half  rise=1 from=$&ta to=$&tb > /dev/null
    meas tran v_bb  find v(bb) at=$&tc > /dev/null
    if t_ref gt 0
      if t_fb gt 0
        if v_bb gt -half
          let decided = decided + 1
        end
      end
    end
    let skew = 1e12*(t_fb - t_ref)
    let bit = v_bb gt half
    if k eq 0
      let first = bit
      let skew_first = skew
    else
      if bit ne previous
        let flips = flips + 1
      end
      if bit gt previous
        let rises = rises + 1
        let threshold = (skew + skew_before)/2
      end
    end
    let previous = bit
    let skew_before = skew
    let k = k + 1
  end

  * one rise from 0 to 1 and no other change
  let monotonic = (first eq 0) and (previous eq 1) and (flips eq 1) and (rises eq 1)
  let complete = decided eq edges
  let reached = $swept + complete
  set swept = "$&reached"
  if sweep eq 0
    set threshold_transistor = "$&threshold"
    set monotonic_transistor = "$&monotonic"
    set skew_first = "$&skew_first"
    set skew_last = "$&skew_before"
  else
    set threshold_settling = "$&threshold"
    set monotonic_settling = "$&monotonic"
  end
  let sweep = sweep + 1
end

* ---------------------------------------------------------------- figures
let transistor_step_ps = 1e12*$transistor_step
let bbpd_threshold_transistor_ps = $threshold_transistor
let bbpd_threshold_settling_ps = $threshold_settling
let bbpd_skew_first_ps = $skew_first
let bbpd_skew_last_ps = $skew_last
let sweeps_ok = $swept eq 2
let monotonic = $monotonic_transistor and $monotonic_settling
let step_shift_ps = abs(bbpd_threshold_settling_ps - bbpd_threshold_transistor_ps)
print transistor_step_ps bbpd_threshold_transistor_ps bbpd_threshold_settling_ps step_shift_ps
print bbpd_skew_first_ps bbpd_skew_last_ps sweeps_ok monotonic
.endc

.end

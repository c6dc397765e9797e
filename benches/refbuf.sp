Ustrel refbuf testbench: edge rates and delay at 375 MHz
* ----------------------------------------------------------------------------
* refbuf.sp: reference buffer edge and delay testbench
* ----------------------------------------------------------------------------

.param tref = 2.6667n

* ---------------------------------------------------------------- supplies
* The supply ramps up from zero, because ngspice finds no operating point
* for the two kit flip-flops at the fast corner.
vsup   vdd    0  pwl(0 0 40p {vdd})

* ---------------------------------------------------------------- stimulus
vref   refsrc 0  pulse(0 {vdd} 200p 100p 100p {tref/2-100p} {tref})
xdrv   0 vdd refsrc ref_in INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- buffer
xdut   ref_in ref vdd 0 refbuf

* ---------------------------------------------------------------- loads
* Two kit flip-flops and an inverter stand in for the PFD and the BBPD
* on ref. The PFD's input loads ref as one kit clock pin, so the load is
* one clock pin on the heavy side.
xpfdr  0 vdd ref vdd vdd vdd qnr DFFASRHQNx1_ASAP7_75t_R
xpfdf  0 vdd ref vdd vdd vdd qnf DFFASRHQNx1_ASAP7_75t_R
xsa    0 vdd ref sa INVx2_ASAP7_75t_R
cref   ref 0  {1f*wire*cfac}

* KLU is used because the default solver stalls on the kit flip-flops at the
* fast corner.
.option method=trap klu

.control
set num_threads=1
tran 1p 6n 0 2p

* edges of the second period, after the power-up
let vs  = vecmax(v(vdd))
let v20 = 0.2*vs
let v50 = 0.5*vs
let v80 = 0.8*vs
meas tran edge_rise_s  trig v(ref)    val=$&v20 rise=1 td=1n targ v(ref) val=$&v80 rise=1 td=1n
meas tran edge_fall_s  trig v(ref)    val=$&v80 fall=1 td=1n targ v(ref) val=$&v20 fall=1 td=1n
meas tran delay_rise_s trig v(ref_in) val=$&v50 rise=1 td=1n targ v(ref) val=$&v50 rise=1 td=1n
meas tran delay_fall_s trig v(ref_in) val=$&v50 fall=1 td=1n targ v(ref) val=$&v50 fall=1 td=1n

let ref_rise_ps = 1e12*edge_rise_s
let ref_fall_ps = 1e12*edge_fall_s
let refbuf_delay_ps = 1e12*max(delay_rise_s, delay_fall_s)
print ref_rise_ps ref_fall_ps refbuf_delay_ps
.endc

.end

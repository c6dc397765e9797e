Ustrel bias testbench: line filters, settling and DC drop
* ----------------------------------------------------------------------------
* bias.sp: bias line filter and settling testbench
* ----------------------------------------------------------------------------

* settle wait of the sequencer, 128 cycles of the fastest reference
.param twait = 341n

* ---------------------------------------------------------------- supplies
vsup    vdd     0  {vdd}

* Static levels through resistors, because a kit tie cell's internal gate
* node stopped the run at the enable edge
rhigh   vdd high 1k
rlow    low 0    1k

* ---------------------------------------------------------------- operating state
* Bias a is enabled with settle low, for the DC drop and the filter transfer
xbiasa  high low nra pda ppa npa vdd 0 bias
xdaca   low low low high pda vca vma vdd 0 dac
xpropa  low high low high high high high ppa npa vca vdd 0 prop
xringa  vca vma low cka ckba nra
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low vdd 0 ring
xtrima  cka low low low low low high ckoa vdd 0 dcc_trim
xdiva   ckba high fba div2a vdd 0 div16

* A small AC current into the Vgs reference node stands for the core's noise
iinj    xbiasa.vg 0 dc 0 ac 1u

* ---------------------------------------------------------------- settle state
* Bias c is enabled with settle high, for the lines' final values in that
* state. Only bias a carries a ring, with its trim and divider held in reset,
* because the ring's stopped state is what lets the operating point solve at
* ff; the ring line's gates are small beside its 8 pF filter capacitor.
xbiasc  high high nrc pdc ppc npc vdd 0 bias
xdacc   low low low high pdc vcc vmc vdd 0 dac
xpropc  low high low high high high high ppc npc vcc vdd 0 prop

* ---------------------------------------------------------------- start-up
* Bias b starts from zero at power-up with en and settle high, as the
* sequencer holds them, and its lines are compared with those of bias c
xbiasb  high high nrb pdb ppb npb vdd 0 bias
xdacb   low low low high pdb vcb vmb vdd 0 dac
xpropb  low high low high high high high ppb npb vcb vdd 0 prop

.option method=gear

.control
set num_threads=1

* DC drop across each filter resistor
op
let drop_ring = abs(v(xbiasa.rr) - v(nra))
let drop_dac  = abs(v(xbiasa.rd) - v(pda))
let drop_psrc = abs(v(xbiasa.rp) - v(ppa))
let drop_psnk = abs(v(xbiasa.rq) - v(npa))
let bias_drop_mv = 1e3*max(max(drop_ring, drop_dac), max(drop_psrc, drop_psnk))
print drop_ring drop_dac drop_psrc drop_psnk bias_drop_mv
let ring_final = v(nrc)
let dac_final  = v(pdc)
let psrc_final = v(ppc)
let psnk_final = v(npc)

* transfer from each diode to its filtered line at 1 MHz
ac dec 20 100k 10meg
meas ac line_ring find vdb(nra) at=1meg
meas ac core_ring find vdb(xbiasa.rr) at=1meg
meas ac line_dac  find vdb(pda) at=1meg
meas ac core_dac  find vdb(xbiasa.rd) at=1meg
meas ac line_psrc find vdb(ppa) at=1meg
meas ac core_psrc find vdb(xbiasa.rp) at=1meg
meas ac line_psnk find vdb(npa) at=1meg
meas ac core_psnk find vdb(xbiasa.rq) at=1meg
let filter_ring = core_ring - line_ring
let filter_dac  = core_dac - line_dac
let filter_psrc = core_psrc - line_psrc
let filter_psnk = core_psnk - line_psnk
let bias_filter_db = min(min(filter_ring, filter_dac), min(filter_psrc, filter_psnk))
print filter_ring filter_dac filter_psrc filter_psnk bias_filter_db

* lines of bias b against their settle-state values at the end of the wait
* Steps of 50 ps stopped the run at ff within the first 0.1 ns
tran 10p 345n 0 10p uic
meas tran ring_end find v(nrb) at=341n
meas tran dac_end  find v(pdb) at=341n
meas tran psrc_end find v(ppb) at=341n
meas tran psnk_end find v(npb) at=341n
let ring_error = ring_end - op1.ring_final
let dac_error  = dac_end - op1.dac_final
let psrc_error = psrc_end - op1.psrc_final
let psnk_error = psnk_end - op1.psnk_final
let bias_settle_mv = 1e3*max(max(abs(ring_error), abs(dac_error)), max(abs(psrc_error), abs(psnk_error)))
print ring_error dac_error psrc_error psnk_error bias_settle_mv
.endc

.end

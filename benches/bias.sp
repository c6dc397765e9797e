Ustrel bias testbench: line filters, settling and DC drop
* ----------------------------------------------------------------------------
* bias.sp: bias line filter and settling testbench
* ----------------------------------------------------------------------------

* settle wait of the sequencer, 128 cycles of the fastest reference
.param twait = 341n

* ---------------------------------------------------------------- supplies
* The operating points and the AC run take the DC values. The transient
* starts at power-up, so the supply and settle ramp up from zero together,
* with en held high as the sequencer holds it.
vsup    vdd     0  dc {vdd} pwl(0 0 40p {vdd})
vset    setsrc  0  dc 0     pwl(0 0 40p {vdd})

* Static levels through resistors, because a kit tie cell's internal gate
* node stopped the run at the enable edge
rhigh   vdd     high   1k
rlow    low     0      1k
rset    setsrc  settle 1k

* ---------------------------------------------------------------- bias and its loads
* One bias block with the DAC, the proportional path and the ring on its
* lines serves every analysis. The ring is stopped, which lets the operating
* point solve at ff, and its outputs drive nothing, because no later stage
* bears on the lines.
xbias   high settle nr pd pp pn vdd 0 bias
xdac    low low low high pd vc vm vdd 0 dac
xprop   low high low high high high high pp pn vc vdd 0 prop
xring   vc vm low ck ckb nr
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low vdd 0 ring

* A small AC current into each Vgs reference node stands for the core's noise.
* The DAC line has a reference of its own, which the shared one does not reach.
iinj    xbias.vg  0 dc 0 ac 1u
iinjd   xbias.vgd 0 dc 0 ac 1u

.option method=gear

.control
set num_threads=1

* DC drop across each filter resistor, operating state (settle low)
op
let drop_ring = abs(v(xbias.rr) - v(nr))
let drop_dac  = abs(v(xbias.rd) - v(pd))
let drop_psrc = abs(v(xbias.rp) - v(pp))
let drop_psnk = abs(v(xbias.rq) - v(pn))
let bias_drop_mv = 1e3*max(max(drop_ring, drop_dac), max(drop_psrc, drop_psnk))
print drop_ring drop_dac drop_psrc drop_psnk bias_drop_mv

* transfer from each diode to its filtered line at 1 MHz
ac dec 20 100k 10meg
meas ac line_ring find vdb(nr) at=1meg
meas ac core_ring find vdb(xbias.rr) at=1meg
meas ac line_dac  find vdb(pd) at=1meg
meas ac core_dac  find vdb(xbias.rd) at=1meg
meas ac line_psrc find vdb(pp) at=1meg
meas ac core_psrc find vdb(xbias.rp) at=1meg
meas ac line_psnk find vdb(pn) at=1meg
meas ac core_psnk find vdb(xbias.rq) at=1meg
let filter_ring = core_ring - line_ring
let filter_dac  = core_dac - line_dac
let filter_psrc = core_psrc - line_psrc
let filter_psnk = core_psnk - line_psnk
let bias_filter_db = min(min(filter_ring, filter_dac), min(filter_psrc, filter_psnk))
print filter_ring filter_dac filter_psrc filter_psnk bias_filter_db

* line values in the settle state (settle high)
let vsettle = op1.v(vdd)
alter vset dc = $&vsettle
op
let ring_final = v(nr)
let dac_final  = v(pd)
let psrc_final = v(pp)
let psnk_final = v(pn)
print ring_final dac_final psrc_final psnk_final

* lines at the end of the wait, from power-up
* Largest steps of 30 ps and more stopped the run at ff within the supply ramp
tran 10p 345n 0 10p
meas tran ring_end find v(nr) at=341n
meas tran dac_end  find v(pd) at=341n
meas tran psrc_end find v(pp) at=341n
meas tran psnk_end find v(pn) at=341n
let ring_error = ring_end - op2.ring_final
let dac_error  = dac_end - op2.dac_final
let psrc_error = psrc_end - op2.psrc_final
let psnk_error = psnk_end - op2.psnk_final
let bias_settle_mv = 1e3*max(max(abs(ring_error), abs(dac_error)), max(abs(psrc_error), abs(psnk_error)))
print ring_error dac_error psrc_error psnk_error bias_settle_mv
.endc

.end

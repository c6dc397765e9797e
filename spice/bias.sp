* ----------------------------------------------------------------------------
* bias.sp: current reference with Vgs/R lines and RC filters
* ----------------------------------------------------------------------------
* Every line is the gate of a diode carrying 10 uA in 10 fins at l=60n, so a
* consumer of the same flavour and length draws 1 uA a fin at tt and 25 C.

.subckt bias en settle nbias_ring pbias_dac pbias_prop nbias_prop vdd vss

* ---------------------------------------------------------------- control
xenb     vss vdd en      enb       INVx1_ASAP7_75t_R
xsetb    vss vdd settle  settleb   INVx1_ASAP7_75t_R
xbyp     vss vdd en settleb bypass  NAND2xp5_ASAP7_75t_R
xbypb    vss vdd bypass  bypassb   INVx1_ASAP7_75t_R
* bypass is high (filter shorted) while en is low or settle is high

* ---------------------------------------------------------------- core
* Weak-inversion beta multiplier, I = n*Vt*ln(8)/R, near 10 uA at 25 C
Nn1   nb   nb   vss  vss nmos_lvt l=60n nfin=4    $ unit side, 2.5 uA a fin
Nn2   pb   nb   sr   vss nmos_lvt l=60n nfin=32   $ 8x the unit, sets ln(8)
Rcore sr   vss  {10.4k*rfac}
Np1   nb   pb   vdd  vdd pmos_lvt l=60n nfin=8    $ equal PMOS pair forces equal currents
Np2   pb   pb   vdd  vdd pmos_lvt l=60n nfin=8

* ---------------------------------------------------------------- start-up
* The inverter trips low once nb passes about 0.2 V, so the kick stops in operation
Nsup  st   nb   vdd  vdd pmos_lvt l=100n nfin=1   $ weak pull-up, low trip point
Nsdn  st   nb   vss  vss nmos_lvt l=20n nfin=4
Nsoff st   enb  vss  vss nmos_lvt l=20n nfin=2    $ no kick while disabled
Nkick pb   st   nb   vss nmos_lvt l=20n nfin=1    $ pulls pb down and nb up from the dead state

* ---------------------------------------------------------------- disable
Noffn nb   enb  vss  vss nmos_lvt l=20n nfin=2
Noffp pb   en   vdd  vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- NMOS lines
Nmr   rr   pr   vdd  vdd pmos_lvt l=240n nfin=640 $ 1 to 1 with Npr, 1.0 mV sigma: long so its offset moves little current
Ndr   rr   rr   vss  vss nmos_lvt l=60n nfin=160  $ ring line diode, 1 uA a fin, 2.0 mV sigma on every consumer
Nmq   rq   pc   vdd  vdd pmos_lvt l=60n nfin=37   $ 37 to 40 trims the sink line to the former tt value
Ndq   rq   rq   vss  vss nmos_lvt l=60n nfin=10   $ prop sink line diode

* ---------------------------------------------------------------- Vgs reference
* Every line carries Vgs/Rv instead of the PTAT current, so its current times a
* resistor of the same type stays nearly flat over temperature. The DAC span, the
* proportional kick in volts, the band unit and the tuning slope then all scale
* as 1/R, and the DAC reach in band steps holds at every corner. Four followers
* share Rv's current by their fin counts, one for each line.
Nvp   vd   pb   vdd  vdd pmos_lvt l=60n nfin=8    $ 10 uA of the core biases the reference device
Nvr   vd   vg   vss  vss nmos_lvt l=60n nfin=16   $ low density keeps vd under the supply at ss
Rv    vg   vss  {8.1k*rfac}                      $ lines match the former PTAT lines at tt
Nvfx  vdd  vd   vg   vss nmos_slvt l=60n nfin=7   $ former DAC share, kept so the other lines keep theirs
Nvfp  rp   vd   vg   vss nmos_slvt l=60n nfin=10  $ followers: low threshold for headroom on vd
Nvfq  pc   vd   vg   vss nmos_slvt l=60n nfin=10
Nvfr  vdd  vd   vg   vss nmos_slvt l=60n nfin=10  $ keeps its share of Rv, so the other lines stay as they were
Npc   pc   pc   vdd  vdd pmos_lvt l=60n nfin=40   $ turns the sink line's share round

* ---------------------------------------------------------------- ring line reference
* The ring line takes Vgs/R from a follower of its own into Rvr rather than a
* share of Rv. A 10-fin share moved the ring's control current by about 20 % in
* one sigma, while the follower's offset here is 2.0 mV against about 0.3 V on Rvr.
Nvfs  pr   vd   vr   vss nmos_slvt l=60n nfin=160 $ same density as the shared followers, so vr sits near vg
Rvr   vr   vss  {2.03k*rfac}                     $ 148 uA at tt, the ring line's former 37 uA times four for Ndr
Npr   pr   pr   vdd  vdd pmos_lvt l=240n nfin=640 $ turns the ring line round, 1.0 mV sigma
Noffv vd   enb  vss  vss nmos_lvt l=20n nfin=2    $ holds the reference off while disabled

* ---------------------------------------------------------------- DAC line reference
* The DAC line has a Vgs/R reference of its own, because a share of Rv's current
* moves with the other followers and with the core. Nvrd takes three quarters of
* its current from the line itself and a quarter from the core, so the core's
* spread reaches the line only through the log of a quarter of it. A tenth from
* the core left the ring fixture's operating point unsolved at band 6, with the
* self-biased loop near its zero-current state.
Nvpd  vdr  pb   vdd  vdd pmos_lvt l=60n  nfin=6    $ 7.5 uA from the core, a quarter of the bias
Nvsd  vdr  rd   vdd  vdd pmos_lvt l=480n nfin=90   $ about 20 uA mirrored back from the line diode
Nvrd  vdr  vgd  vss  vss nmos_lvt l=120n nfin=72   $ sigma 2.9 mV, about 1 % of its Vgs
Rvd   vgd  vss  {1.78k*rfac}                       $ 154 uA, the unit's 4.5 uA at the diode's density
Nvfd  rd   vdr  vgd  vss nmos_slvt l=60n nfin=64   $ follower inside the loop, so its own Vt drops out
Noffd vdr  enb  vss  vss nmos_lvt l=20n nfin=2     $ holds the DAC line off while disabled

* ---------------------------------------------------------------- DAC line start-up
* The self-biased loop also has a state with vgd near 0 V, in which the settle-state
* operating point at ff landed. The inverter senses vgd and pulls vdr up only while
* vgd sits below about 0.2 V. In operation stdac stays under 40 mV at every corner,
* so Nkid is off with its gate 0.5 V under its source.
Nsud  stdac vgd  vdd  vdd pmos_lvt l=100n nfin=1   $ weak pull-up, low trip point
Nsdd  stdac vgd  vss  vss nmos_lvt l=20n  nfin=4
Nsod  stdac enb  vss  vss nmos_lvt l=20n  nfin=2   $ no kick while disabled
Nkid  vdd   stdac vdr vss nmos_lvt l=20n  nfin=1   $ lifts vdr and so the follower out of the dead state

* ---------------------------------------------------------------- PMOS lines
Npdd  rd   rd   vdd  vdd pmos_lvt l=480n nfin=620  $ DAC line diode at the units' density, sigma 1 mV
Npdp  rp   rp   vdd  vdd pmos_lvt l=60n nfin=10    $ prop source line diode

* ---------------------------------------------------------------- filters
* 1.6 MOhm and 2 pF put each pole at 50 kHz at tt and 73 kHz at ff, so the
* core is at least 20 dB down at 1 MHz at every corner. Gate leakage of the
* consumers returns through the resistor: 1.7 mV on the DAC line at ss. The
* ring line has 400 kOhm and 32 pF, a pole at 12 kHz, because the resistor's
* own noise above the pole, which falls as 1/(R*C^2), moved the ring most:
* with 8 pF it gave 1.45 ps of the 5.0 ps jitter estimate at tt.
Rfr   rr   nbias_ring {400k*rfac}                 $ the ring's gate fins on the line leak through it
Cfr   nbias_ring vss  {32p*cfac}                  $ the resistor's noise above the pole falls 16 times against 8 pF
Rfq   rq   nbias_prop {1.6meg*rfac}
Cfq   nbias_prop vss  {2p*cfac}
Rfd   rd   pbias_dac  {400k*rfac}                 $ the consumers' leakage drop stays under 2 mV at ss
Cfd   pbias_dac  vdd  {8p*cfac}                   $ same pole as the ring line, a quarter of the noise
Rfp   rp   pbias_prop {1.6meg*rfac}
Cfp   pbias_prop vdd  {2p*cfac}

* ---------------------------------------------------------------- bypass
Nbrn  rr   bypass  nbias_ring vss nmos_lvt l=20n nfin=32  $ sixteen times the others, for sixteen times the capacitor
Nbrp  rr   bypassb nbias_ring vdd pmos_lvt l=20n nfin=32
Nbqn  rq   bypass  nbias_prop vss nmos_lvt l=20n nfin=2
Nbqp  rq   bypassb nbias_prop vdd pmos_lvt l=20n nfin=2
Nbdn  rd   bypass  pbias_dac  vss nmos_lvt l=20n nfin=8
Nbdp  rd   bypassb pbias_dac  vdd pmos_lvt l=20n nfin=8
Nbpn  rp   bypass  pbias_prop vss nmos_lvt l=20n nfin=2
Nbpp  rp   bypassb pbias_prop vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- wire loads
Cw1   nb   vss {0.15f*wire*cfac}
Cw2   pb   vss {0.15f*wire*cfac}
Cw3   sr   vss {0.15f*wire*cfac}
Cw4   st   vss {0.15f*wire*cfac}
Cw5   rr   vss {0.15f*wire*cfac}
Cw6   rq   vss {0.15f*wire*cfac}
Cw7   rd   vss {0.15f*wire*cfac}
Cw8   rp   vss {0.15f*wire*cfac}
Cw9   enb  vss {0.15f*wire*cfac}
Cw10  bypass  vss {0.15f*wire*cfac}
Cw11  bypassb vss {0.15f*wire*cfac}
Cw12  settleb vss {0.15f*wire*cfac}
Cw13  vd   vss {0.15f*wire*cfac}
Cw14  vg   vss {0.15f*wire*cfac}
Cw15  pc   vss {0.15f*wire*cfac}
Cw16  pr   vss {0.15f*wire*cfac}
Cw17  vdr  vss {0.15f*wire*cfac}
Cw18  vgd  vss {0.15f*wire*cfac}
Cw19  vr   vss {0.15f*wire*cfac}
Cw20  stdac vss {0.15f*wire*cfac}

.ends bias

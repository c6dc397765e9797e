* ----------------------------------------------------------------------------
* bbpd.sp: bang-bang phase detector, StrongARM flop on ref
* ----------------------------------------------------------------------------

.subckt bbpd ref fb bb vdd vss

* ---------------------------------------------------------------- clock
* The dummy inverter gives ref the same input load as fb (12 fins each).
xrc1  vss vdd ref  refi  INVx1_ASAP7_75t_R
xrc2  vss vdd refi clk   INVx3_ASAP7_75t_R
xrdm  vss vdd ref  refx  INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- fb and its complement
* fb passes one stage more than the clock. That stage, with the sizes below,
* cancels part of the time from the clock edge to the latch decision. With
* the equal reference buffer and divider fb stage on its inputs it flips
* with fb 0.0 ps late at tt and 0.8 ps early at ss (BBPD skew deck, 2 ps
* step) and 0.4 ps late at ff (1 ps step).
xfd   vss vdd fb   fbd   INVx2_ASAP7_75t_R
xfn1  vss vdd fbd  fbi   INVx2_ASAP7_75t_R
xfn2  vss vdd fbi  fbn   INVx2_ASAP7_75t_R
Nftn  fbd vdd  fbt  vss nmos_lvt l=20n nfin=3  $ pass gate matched to the xfn1 stage
Nftp  fbd vss  fbt  vdd pmos_lvt l=20n nfin=6  $ pass gate matched to the xfn1 stage
xfp   vss vdd fbt  fbp   INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- StrongARM
* The inner nodes hold about 0.1 fC, a hundredth of ngspice's default charge
* tolerance, so the error never cuts a deck's step through the decision. A
* deck sets chgtol to 1e-16 or keeps its largest step at 1 ps (failure note
* on the BBPD's numerical collapse).
Ntail tail clk  vss  vss nmos_lvt l=20n nfin=8  $ lvt decides 1 ps sooner than rvt
Nin1  x1   fbp  tail vss nmos_rvt l=20n nfin=6  $ 10 mV sigma, 0.05 ps at 5 ps/V
Nin2  x2   fbn  tail vss nmos_rvt l=20n nfin=6  $ same as Nin1
Nsh   x1   vdd  x2   vss nmos_rvt l=20n nfin=1  $ keeps a discharge path when fb flips after the decision
Nlt1  outn outp x1   vss nmos_rvt l=20n nfin=4  $ most offset-sensitive pair (12 ps/V), 0.16 ps sigma
Nlt2  outp outn x2   vss nmos_rvt l=20n nfin=4  $ same as Nlt1
Nlp1  outn outp vdd  vdd pmos_rvt l=20n nfin=2  $ restores the losing side, 2.5 ps/V only
Nlp2  outp outn vdd  vdd pmos_rvt l=20n nfin=2  $ same as Nlp1
Npc1  outn clk  vdd  vdd pmos_rvt l=20n nfin=1  $ precharge, 1.3 ns available
Npc2  outp clk  vdd  vdd pmos_rvt l=20n nfin=1  $ same as Npc1
Npc3  x1   clk  vdd  vdd pmos_rvt l=20n nfin=1  $ precharge of the inner nodes clears memory
Npc4  x2   clk  vdd  vdd pmos_rvt l=20n nfin=1  $ same as Npc3

* ---------------------------------------------------------------- SR latch
* Both latch nodes see the same gates, and qb drives a dummy of the output
* inverter, so neither side is loaded more.
xsr1  vss vdd outn qb q  NAND2xp5_ASAP7_75t_R
xsr2  vss vdd outp q  qb NAND2xp5_ASAP7_75t_R
xob   vss vdd q  bb      INVx1_ASAP7_75t_R
xod   vss vdd qb spare   INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- wire loads
* ref nets carry the clock-net load as fb nets do, to keep the two sides equal.
cw1  refi  vss {1f*wire*cfac}
cw2  clk   vss {1f*wire*cfac}
cw3  refx  vss {1f*wire*cfac}
cw4  fbd   vss {1f*wire*cfac}
cw5  fbi   vss {1f*wire*cfac}
cw6  fbn   vss {1f*wire*cfac}
cw7  fbt   vss {1f*wire*cfac}
cw8  fbp   vss {1f*wire*cfac}
cw9  tail  vss {0.15f*wire*cfac}
cw10 x1    vss {0.15f*wire*cfac}
cw11 x2    vss {0.15f*wire*cfac}
cw12 outn  vss {0.15f*wire*cfac}
cw13 outp  vss {0.15f*wire*cfac}
cw14 q     vss {0.15f*wire*cfac}
cw15 qb    vss {0.15f*wire*cfac}
cw16 bb    vss {0.15f*wire*cfac}
cw17 spare vss {0.15f*wire*cfac}

.ends bbpd

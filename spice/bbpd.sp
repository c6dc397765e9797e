* ----------------------------------------------------------------------------
* bbpd.sp: bang-bang phase detector, StrongARM flop on ref
* ----------------------------------------------------------------------------

.subckt bbpd ref fb bb vdd vss

* ---------------------------------------------------------------- clock
* Every device up to the decision has twice the fins of the kit cells the
* detector first used, which takes the threshold's spread down by the root
* of two. The dummy inverter gives ref the same input load as fb (24 fins
* each).
Nrc1  refi ref  vss vss nmos_rvt l=20n nfin=8   $ times the clock edge, sets the threshold at the PFD's zero
Nprc1 refi ref  vdd vdd pmos_rvt l=20n nfin=8   $ same as nrc1
Nprc2 clk  refi vdd vdd pmos_rvt l=20n nfin=18  $ times the clock edge, tail and four precharge gates
Nrc2  clk  refi vss vss nmos_rvt l=20n nfin=18  $ same as nprc2
Nrdm  refx ref  vss vss nmos_rvt l=20n nfin=4   $ load balance only
Nprdm refx ref  vdd vdd pmos_rvt l=20n nfin=4   $ load balance only

* ---------------------------------------------------------------- fb and its complement
* fb passes one stage more than the clock. That stage, with the sizes below,
* cancels part of the time from the clock edge to the latch decision.
Nfd   fbd  fb   vss vss nmos_rvt l=20n nfin=12  $ times the fb edge
Npfd  fbd  fb   vdd vdd pmos_rvt l=20n nfin=12  $ same as nfd
Npfn1 fbi  fbd  vdd vdd pmos_rvt l=20n nfin=12  $ times fbn
Nfn1  fbi  fbd  vss vss nmos_rvt l=20n nfin=12  $ same as npfn1
Nfn2  fbn  fbi  vss vss nmos_rvt l=20n nfin=12  $ times fbn
Npfn2 fbn  fbi  vdd vdd pmos_rvt l=20n nfin=12  $ same as nfn2
Nftn  fbd vdd  fbt  vss nmos_lvt l=20n nfin=6   $ pass gate matched to the nfn1 stage
Nftp  fbd vss  fbt  vdd pmos_lvt l=20n nfin=12  $ pass gate matched to the nfn1 stage
Npfp  fbp  fbt  vdd vdd pmos_rvt l=20n nfin=12  $ times fbp
Nfp   fbp  fbt  vss vss nmos_rvt l=20n nfin=12  $ same as npfp

* ---------------------------------------------------------------- StrongARM
* The inner nodes hold about 0.2 fC, a fiftieth of ngspice's default charge
* tolerance, so the error never cuts a deck's step through the decision. A
* deck sets chgtol to 1e-16 or keeps its largest step at 1 ps (failure note
* on the BBPD's numerical collapse).
Ntail tail clk  vss  vss nmos_lvt l=20n nfin=16 $ lvt decides 1 ps sooner than rvt
Nin1  x1   fbp  tail vss nmos_rvt l=20n nfin=12 $ 7 mV sigma
Nin2  x2   fbn  tail vss nmos_rvt l=20n nfin=12 $ same as Nin1
Nsh   x1   vdd  x2   vss nmos_rvt l=20n nfin=2  $ keeps a discharge path when fb flips after the decision
Nlt1  outn outp x1   vss nmos_rvt l=20n nfin=8  $ most offset-sensitive pair (12 ps/V), 0.1 ps sigma
Nlt2  outp outn x2   vss nmos_rvt l=20n nfin=8  $ same as Nlt1
Nlp1  outn outp vdd  vdd pmos_rvt l=20n nfin=4  $ restores the losing side, 2.5 ps/V only
Nlp2  outp outn vdd  vdd pmos_rvt l=20n nfin=4  $ same as Nlp1
Npc1  outn clk  vdd  vdd pmos_rvt l=20n nfin=2  $ precharge, 1.3 ns available
Npc2  outp clk  vdd  vdd pmos_rvt l=20n nfin=2  $ same as Npc1
Npc3  x1   clk  vdd  vdd pmos_rvt l=20n nfin=2  $ precharge of the inner nodes clears memory
Npc4  x2   clk  vdd  vdd pmos_rvt l=20n nfin=2  $ same as Npc3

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

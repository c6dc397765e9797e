* ----------------------------------------------------------------------------
* prop.sp: proportional current steering with a vctl-level dump node
* ----------------------------------------------------------------------------

.subckt prop up upb dn dnb en gain0 gain1 pbias nbias vctl vdd vss

* ---------------------------------------------------------------- gain decode
xenb   vss vdd en           enb    INVx1_ASAP7_75t_R
xg0b   vss vdd en gain0     g0b    NAND2xp5_ASAP7_75t_R
xg1b   vss vdd en gain1     g1b    NAND2xp5_ASAP7_75t_R
xg0    vss vdd g0b          g0     INVx1_ASAP7_75t_R
xg1    vss vdd g1b          g1     INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- unit gates
* Units are turned off at their gates, so no enable switch costs headroom in
* the output path. Gain changes disturb the bias lines, which is acceptable
* because they come from register writes.
Npga   pbias en   gsa  vss nmos_slvt l=20n nfin=4    $ low threshold settles the gate to the line
Npgb   pbias g0   gsb  vss nmos_slvt l=20n nfin=4   $ as npga
Npgc   pbias g1   gsc  vss nmos_slvt l=20n nfin=4   $ as npga
* The pull-ups leak into the enabled gates, and that leakage returns through
* the line's 1.6 MOhm filter resistor. At ss and 125 C lvt devices dropped
* 49 mV there and cut Ip to a third, so they are rvt and long.
Npoa   gsa   en   vdd  vdd pmos_rvt l=60n nfin=1    $ holds a disabled source off, slowly
Npob   gsb   g0   vdd  vdd pmos_rvt l=60n nfin=1    $ as npoa
Npoc   gsc   g1   vdd  vdd pmos_rvt l=60n nfin=1    $ as npoa
Nnga   nref  en   gna  vss nmos_slvt l=20n nfin=4   $ low threshold settles the gate to the line
Nngb   nref  g0   gnb  vss nmos_slvt l=20n nfin=4   $ as nnga
Nngc   nref  g1   gnc  vss nmos_slvt l=20n nfin=4   $ as nnga
Nnoa   gna   enb  vss  vss nmos_lvt l=20n nfin=2    $ holds a disabled sink off
Nnob   gnb   g0b  vss  vss nmos_lvt l=20n nfin=2   $ as nnoa
Nnoc   gnc   g1b  vss  vss nmos_lvt l=20n nfin=2   $ as nnoa

* ---------------------------------------------------------------- source units
Nsa    psum  gsa  vdd  vdd pmos_lvt l=60n nfin=195  $ 195 uA, three quarters of Ip
Nsb    psum  gsb  vdd  vdd pmos_lvt l=60n nfin=65   $ 65 uA, gain0 quarter
Nsc    psum  gsc  vdd  vdd pmos_lvt l=60n nfin=130  $ 130 uA, gain1 quarters

* ---------------------------------------------------------------- sink units
Nka    nsum  gna  vss  vss nmos_lvt l=60n nfin=195  $ same ratios as the sources
Nkb    nsum  gnb  vss  vss nmos_lvt l=60n nfin=65  $ gain0 quarter
Nkc    nsum  gnc  vss  vss nmos_lvt l=60n nfin=130 $ gain1 quarters

* ---------------------------------------------------------------- steering
* The PFD keeps the reset overlap off its outputs, so one switch pair a side
* is enough.
* The switches are wide because their drop comes out of the sources' headroom
* at the top of the vctl range and the sinks' at the bottom.
Nspv   vctl  upb  psum vdd pmos_slvt l=20n nfin=84  $ about 30 mV at 260 uA near vctl 0.55 V
Nspd   dump  up   psum vdd pmos_slvt l=20n nfin=84  $ same as the vctl side, so psum does not move
Nsnv   vctl  dn   nsum vss nmos_slvt l=20n nfin=62  $ about 30 mV at 260 uA near vctl 0.2 V
Nsnd   dump  dnb  nsum vss nmos_slvt l=20n nfin=62 $ same as the vctl side, so nsum does not move

* ---------------------------------------------------------------- sink replica
* A quarter-size copy of the gain-1 source, its switch and the sink meet at
* rep. The amplifier sets the sink gate line so that rep sits at vctl, so
* every sink draws what the sources deliver at vctl's own level, including
* near the top of the range where the source runs out of headroom. Nothing
* here depends on the dump node. The copy stays on while en is low, so the
* sink gate line is already settled when the path is enabled.
Nrs    rsp   pbias vdd vdd pmos_lvt l=60n nfin=65    $ quarter of the 260-fin gain-1 source
Nrsw   rep   vss  rsp  vdd pmos_slvt l=20n nfin=21   $ quarter of nspv, always on
Nrkw   rep   vdd  rkn  vss nmos_slvt l=20n nfin=16   $ quarter of nsnv, always on
Nrk    rkn   nref vss  vss nmos_lvt l=60n nfin=65    $ quarter of the 260-fin gain-1 sink
Crep   rep   vss  {300f*cfac}                        $ dominant pole, start-up within 4 ns at ss

* ---------------------------------------------------------------- replica amplifier
* The rep side current is copied into the nref diode, so nref stays a low
* impedance node and the only slow pole is at rep. vctl reaches the
* amplifier through a 1 ns filter, so single proportional pulses do not
* move the sink gate line.
Rvf    vctl  vcf  {10k*rfac}
Cvf    vcf   vss  {100f*cfac}
Nat    atl   nbias vss vss nmos_lvt l=60n nfin=40    $ 40 uA tail, 1 uA a fin
Nar    aro   rep   atl vss nmos_slvt l=20n nfin=16   $ low threshold keeps the tail in saturation at vctl 0.25 V
Nav    avo   vcf   atl vss nmos_slvt l=20n nfin=16   $ matches nar
Napr   aro   aro   vdd vdd pmos_lvt l=60n nfin=20    $ diode load, 1 uA a fin at balance
Napv   avo   avo   vdd vdd pmos_lvt l=60n nfin=20    $ matches napr
Napm   nref  aro   vdd vdd pmos_lvt l=60n nfin=20    $ copies the rep side current
Nmd    nref  nref  vss vss nmos_lvt l=60n nfin=20    $ 1 uA a fin, puts the nref pole well above the loop's crossover
Cnref  nref  vss  {50f*cfac}                         $ holds the sink gates through switch edges

* ---------------------------------------------------------------- dump follower
* Two five-transistor amplifiers in parallel hold dump at vctl, the NMOS pair
* over the upper part of the range and the PMOS pair over the lower. The
* capacitor carries the dump node through a single-sided pulse.
Nftn   ftn   nbias vss vss nmos_lvt l=60n nfin=50   $ 50 uA tail, above the idle source-sink difference
Nfna   fna   vctl ftn  vss nmos_lvt l=20n nfin=20  $ 1.25 uA a fin, weak inversion for gm
Nfnb   dump  dump ftn  vss nmos_lvt l=20n nfin=20  $ matches nfna
Nfla   fna   fna  vdd  vdd pmos_slvt l=20n nfin=20  $ low drop keeps the pair in saturation near 0.55 V
Nflb   dump  fna  vdd  vdd pmos_slvt l=20n nfin=20 $ matches nfla
Nftp   ftp   pbias vdd vdd pmos_lvt l=60n nfin=50   $ 50 uA tail
Nfpa   fpa   vctl ftp  vdd pmos_slvt l=20n nfin=20 $ 1.25 uA a fin, weak inversion for gm
Nfpb   dump  dump ftp  vdd pmos_slvt l=20n nfin=20 $ matches nfpa
Nfma   fpa   fpa  vss  vss nmos_lvt l=60n nfin=25  $ 1 uA a fin, long for output resistance
Nfmb   dump  fpa  vss  vss nmos_lvt l=60n nfin=25  $ matches nfma
Cdump  dump  vss  {650f*cfac}                      $ 40 mV for 100 ps of 260 uA

* ---------------------------------------------------------------- wire loads
Cw1    gsa   vss {0.15f*wire*cfac}
Cw2    gsb   vss {0.15f*wire*cfac}
Cw3    gsc   vss {0.15f*wire*cfac}
Cw4    gna   vss {0.15f*wire*cfac}
Cw5    gnb   vss {0.15f*wire*cfac}
Cw6    gnc   vss {0.15f*wire*cfac}
Cw7    psum  vss {0.15f*wire*cfac}
Cw8    nsum  vss {0.15f*wire*cfac}
Cw9    dump  vss {0.15f*wire*cfac}
Cw10   nref  vss {0.15f*wire*cfac}
Cw11   ftn   vss {0.15f*wire*cfac}
Cw12   fna   vss {0.15f*wire*cfac}
Cw13   ftp   vss {0.15f*wire*cfac}
Cw14   fpa   vss {0.15f*wire*cfac}
Cw15   enb   vss {0.15f*wire*cfac}
Cw16   g0b   vss {0.15f*wire*cfac}
Cw17   g1b   vss {0.15f*wire*cfac}
Cw18   g0    vss {0.15f*wire*cfac}
Cw19   g1    vss {0.15f*wire*cfac}
Cw20   rsp   vss {0.15f*wire*cfac}
Cw21   rep   vss {0.15f*wire*cfac}
Cw22   rkn   vss {0.15f*wire*cfac}
Cw23   vcf   vss {0.15f*wire*cfac}
Cw24   atl   vss {0.15f*wire*cfac}
Cw25   aro   vss {0.15f*wire*cfac}
Cw26   avo   vss {0.15f*wire*cfac}

.ends prop

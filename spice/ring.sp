* ----------------------------------------------------------------------------
* ring.sp: three-stage current-starved ring with 31 band units
* ----------------------------------------------------------------------------
* The control current into the PMOS diode ps is the sum of a base current, the
* band units that are on (thermometer code, about 56 uA each) and the tuning
* current. The stages mirror it 256 to 2016, so frequency follows it almost
* linearly. The control path carries about eight times the starver current,
* because its devices' thermal noise, mirrored into every starver at once, set
* most of the ring's jitter when the stages mirrored it up 256 to 72. At four
* times, the control path still gave 2.1 ps of the 5.0 ps estimate at tt;
* doubling every control device and halving Rdeg keeps each operating point
* and the tuning slope, and takes its share down by about the root of two.
* The tuning slope, the band unit and the DAC span all scale as 1/R from the
* bias block, so the DAC reach in band steps holds at every corner.

.subckt ring vctl vmid en ck ckb nbias band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 vdd vss

* ---------------------------------------------------------------- control current
Npd   ps   ps    vdd  vdd pmos_lvt l=40n nfin=2016  $ sum diode, 2016 to 256 against a starver
Nbase ps   nbias vss  vss nmos_lvt l=60n nfin=1856  $ covers the transconductor's share, and keeps band 31 code 14 above 6 GHz at ss with mismatch, 0.6 mV sigma

* ---------------------------------------------------------------- tuning transconductor
* A degenerated pair compares vctl with the DAC's mid-code replica vmid. The vmid
* side's drain current falls as vctl rises, and 1.875 times it is sourced into ps, so
* the ring's control current rises with vctl. The vctl side's drain goes to vdd,
* which leaves it all the headroom at the top of the window.
Ntl   sl   nbias vss  vss nmos_lvt l=60n nfin=448   $ tails: about 400 uA a side, 1.7 times the largest swing current, 1.2 mV sigma
Ntr   sr   nbias vss  vss nmos_lvt l=60n nfin=448
Nil   vdd  vctl  sl   vss nmos_slvt l=20n nfin=512  $ input pair: low threshold and weak inversion keep sl above the tail's knee, 1.1 mV sigma
Nir   td   vmid  sr   vss nmos_slvt l=20n nfin=512
Rdeg  sl   sr    {0.5k*rfac}                      $ same type as the DAC resistor, so the reach follows no resistor corner; half, for twice the current
Ntd   td   td    vdd  vdd pmos_lvt l=60n nfin=448   $ mirror up 448 to 840, 1.2 mV sigma
Ntm   ps   td    vdd  vdd pmos_lvt l=60n nfin=840   $ 1.875 times the vmid side into ps, for 1.3 band steps of reach at ss, 0.9 mV sigma

* ---------------------------------------------------------------- band units
* One unit of about 56 uA a step (56 fins at 1 uA a fin), so a step never depends on matching many units.
* Each unit has 3.3 mV sigma, about 7 % of its step (estimated from its density).
Nbu0   u0   nbias vss vss nmos_lvt l=60n nfin=56
Nbw0   ps   band0   u0   vss nmos_lvt l=20n nfin=56
Nbu1   u1   nbias vss vss nmos_lvt l=60n nfin=56
Nbw1   ps   band1   u1   vss nmos_lvt l=20n nfin=56
Nbu2   u2   nbias vss vss nmos_lvt l=60n nfin=56
Nbw2   ps   band2   u2   vss nmos_lvt l=20n nfin=56
Nbu3   u3   nbias vss vss nmos_lvt l=60n nfin=56
Nbw3   ps   band3   u3   vss nmos_lvt l=20n nfin=56
Nbu4   u4   nbias vss vss nmos_lvt l=60n nfin=56
Nbw4   ps   band4   u4   vss nmos_lvt l=20n nfin=56
Nbu5   u5   nbias vss vss nmos_lvt l=60n nfin=56
Nbw5   ps   band5   u5   vss nmos_lvt l=20n nfin=56
Nbu6   u6   nbias vss vss nmos_lvt l=60n nfin=56
Nbw6   ps   band6   u6   vss nmos_lvt l=20n nfin=56
Nbu7   u7   nbias vss vss nmos_lvt l=60n nfin=56
Nbw7   ps   band7   u7   vss nmos_lvt l=20n nfin=56
Nbu8   u8   nbias vss vss nmos_lvt l=60n nfin=56
Nbw8   ps   band8   u8   vss nmos_lvt l=20n nfin=56
Nbu9   u9   nbias vss vss nmos_lvt l=60n nfin=56
Nbw9   ps   band9   u9   vss nmos_lvt l=20n nfin=56
Nbu10  u10  nbias vss vss nmos_lvt l=60n nfin=56
Nbw10  ps   band10  u10  vss nmos_lvt l=20n nfin=56
Nbu11  u11  nbias vss vss nmos_lvt l=60n nfin=56
Nbw11  ps   band11  u11  vss nmos_lvt l=20n nfin=56
Nbu12  u12  nbias vss vss nmos_lvt l=60n nfin=56
Nbw12  ps   band12  u12  vss nmos_lvt l=20n nfin=56
Nbu13  u13  nbias vss vss nmos_lvt l=60n nfin=56
Nbw13  ps   band13  u13  vss nmos_lvt l=20n nfin=56
Nbu14  u14  nbias vss vss nmos_lvt l=60n nfin=56
Nbw14  ps   band14  u14  vss nmos_lvt l=20n nfin=56
Nbu15  u15  nbias vss vss nmos_lvt l=60n nfin=56
Nbw15  ps   band15  u15  vss nmos_lvt l=20n nfin=56
Nbu16  u16  nbias vss vss nmos_lvt l=60n nfin=56
Nbw16  ps   band16  u16  vss nmos_lvt l=20n nfin=56
Nbu17  u17  nbias vss vss nmos_lvt l=60n nfin=56
Nbw17  ps   band17  u17  vss nmos_lvt l=20n nfin=56
Nbu18  u18  nbias vss vss nmos_lvt l=60n nfin=56
Nbw18  ps   band18  u18  vss nmos_lvt l=20n nfin=56
Nbu19  u19  nbias vss vss nmos_lvt l=60n nfin=56
Nbw19  ps   band19  u19  vss nmos_lvt l=20n nfin=56
Nbu20  u20  nbias vss vss nmos_lvt l=60n nfin=56
Nbw20  ps   band20  u20  vss nmos_lvt l=20n nfin=56
Nbu21  u21  nbias vss vss nmos_lvt l=60n nfin=56
Nbw21  ps   band21  u21  vss nmos_lvt l=20n nfin=56
Nbu22  u22  nbias vss vss nmos_lvt l=60n nfin=56
Nbw22  ps   band22  u22  vss nmos_lvt l=20n nfin=56
Nbu23  u23  nbias vss vss nmos_lvt l=60n nfin=56
Nbw23  ps   band23  u23  vss nmos_lvt l=20n nfin=56
Nbu24  u24  nbias vss vss nmos_lvt l=60n nfin=56
Nbw24  ps   band24  u24  vss nmos_lvt l=20n nfin=56
Nbu25  u25  nbias vss vss nmos_lvt l=60n nfin=56
Nbw25  ps   band25  u25  vss nmos_lvt l=20n nfin=56
Nbu26  u26  nbias vss vss nmos_lvt l=60n nfin=56
Nbw26  ps   band26  u26  vss nmos_lvt l=20n nfin=56
Nbu27  u27  nbias vss vss nmos_lvt l=60n nfin=56
Nbw27  ps   band27  u27  vss nmos_lvt l=20n nfin=56
Nbu28  u28  nbias vss vss nmos_lvt l=60n nfin=56
Nbw28  ps   band28  u28  vss nmos_lvt l=20n nfin=56
Nbu29  u29  nbias vss vss nmos_lvt l=60n nfin=56
Nbw29  ps   band29  u29  vss nmos_lvt l=20n nfin=56
Nbu30  u30  nbias vss vss nmos_lvt l=60n nfin=56
Nbw30  ps   band30  u30  vss nmos_lvt l=20n nfin=56

* ---------------------------------------------------------------- NMOS starver line
Npm   nx   ps    vdd  vdd pmos_lvt l=40n nfin=1792  $ copies the control current, same ratio to the diode as before
Nnx   nx   nx    vss  vss nmos_lvt l=40n nfin=1792  $ NMOS diode, 1792 to 256 against a starver

* ---------------------------------------------------------------- stage 1, held by en
* With en low, a is pulled high and the ring rests in a defined state
Nps1  sp1  ps    vdd  vdd pmos_lvt l=40n nfin=256   $ starvers: twice minimum length for flicker
Np1   a    c     sp1  vdd pmos_lvt l=20n nfin=128   $ switches: 2 to 1 against the starvers
Npe1  a    en    vdd  vdd pmos_lvt l=20n nfin=4     $ hold-high while disabled
Nn1   a    c     se1  vss nmos_lvt l=20n nfin=128
Nne1  se1  en    sn1  vss nmos_lvt l=20n nfin=256   $ wide so the series gate costs little speed
Nns1  sn1  nx    vss  vss nmos_lvt l=40n nfin=256

* ---------------------------------------------------------------- stage 2
Nps2  sp2  ps    vdd  vdd pmos_lvt l=40n nfin=256
Np2   b    a     sp2  vdd pmos_lvt l=20n nfin=128
Nn2   b    a     sn2  vss nmos_lvt l=20n nfin=128
Nns2  sn2  nx    vss  vss nmos_lvt l=40n nfin=256

* ---------------------------------------------------------------- stage 3
Nps3  sp3  ps    vdd  vdd pmos_lvt l=40n nfin=256
Np3   c    b     sp3  vdd pmos_lvt l=20n nfin=128
Nn3   c    b     sn3  vss nmos_lvt l=20n nfin=128
Nns3  sn3  nx    vss  vss nmos_lvt l=40n nfin=256

* ---------------------------------------------------------------- restorers
* Every ring node carries the same two restorer inputs, so the stages stay matched
Nra1p ra1  a     vdd  vdd pmos_lvt l=20n nfin=8
Nra1n ra1  a     vss  vss nmos_lvt l=20n nfin=8
Nra2p ra2  a     vdd  vdd pmos_lvt l=20n nfin=8
Nra2n ra2  a     vss  vss nmos_lvt l=20n nfin=8
Nrb1p rb1  b     vdd  vdd pmos_lvt l=20n nfin=8
Nrb1n rb1  b     vss  vss nmos_lvt l=20n nfin=8
Nrb2p rb2  b     vdd  vdd pmos_lvt l=20n nfin=8
Nrb2n rb2  b     vss  vss nmos_lvt l=20n nfin=8
Nrc1p rc1  c     vdd  vdd pmos_lvt l=20n nfin=8
Nrc1n rc1  c     vss  vss nmos_lvt l=20n nfin=8
Nrc2p rc2  c     vdd  vdd pmos_lvt l=20n nfin=8
Nrc2n rc2  c     vss  vss nmos_lvt l=20n nfin=8

* ---------------------------------------------------------------- outputs
* ck feeds the output path and ckb the divider, so neither loads the other
Nckp  ck   ra1   vdd  vdd pmos_lvt l=20n nfin=16    $ drives the duty trim
Nckn  ck   ra1   vss  vss nmos_lvt l=20n nfin=16
Nr3p  rx   ra2   vdd  vdd pmos_lvt l=20n nfin=8
Nr3n  rx   ra2   vss  vss nmos_lvt l=20n nfin=8
Nckbp ckb  rx    vdd  vdd pmos_lvt l=20n nfin=16    $ drives the divider
Nckbn ckb  rx    vss  vss nmos_lvt l=20n nfin=16

* ---------------------------------------------------------------- wire loads
Cwa   a    vss {1f*wire*cfac}
Cwb   b    vss {1f*wire*cfac}
Cwc   c    vss {1f*wire*cfac}
Cwra1 ra1  vss {1f*wire*cfac}
Cwra2 ra2  vss {1f*wire*cfac}
Cwrb1 rb1  vss {1f*wire*cfac}
Cwrb2 rb2  vss {1f*wire*cfac}
Cwrc1 rc1  vss {1f*wire*cfac}
Cwrc2 rc2  vss {1f*wire*cfac}
Cwrx  rx   vss {1f*wire*cfac}
Cwck  ck   vss {1f*wire*cfac}
Cwckb ckb  vss {1f*wire*cfac}
Cwps  ps   vss {0.15f*wire*cfac}
Cwnx  nx   vss {0.15f*wire*cfac}
Cwsl  sl   vss {0.15f*wire*cfac}
Cwsr  sr   vss {0.15f*wire*cfac}
Cwtd  td   vss {0.15f*wire*cfac}
Cwsp1 sp1  vss {0.15f*wire*cfac}
Cwsp2 sp2  vss {0.15f*wire*cfac}
Cwsp3 sp3  vss {0.15f*wire*cfac}
Cwsn1 sn1  vss {0.15f*wire*cfac}
Cwsn2 sn2  vss {0.15f*wire*cfac}
Cwsn3 sn3  vss {0.15f*wire*cfac}
Cwse1 se1  vss {0.15f*wire*cfac}
Cwu0   u0   vss {0.15f*wire*cfac}
Cwu1   u1   vss {0.15f*wire*cfac}
Cwu2   u2   vss {0.15f*wire*cfac}
Cwu3   u3   vss {0.15f*wire*cfac}
Cwu4   u4   vss {0.15f*wire*cfac}
Cwu5   u5   vss {0.15f*wire*cfac}
Cwu6   u6   vss {0.15f*wire*cfac}
Cwu7   u7   vss {0.15f*wire*cfac}
Cwu8   u8   vss {0.15f*wire*cfac}
Cwu9   u9   vss {0.15f*wire*cfac}
Cwu10  u10  vss {0.15f*wire*cfac}
Cwu11  u11  vss {0.15f*wire*cfac}
Cwu12  u12  vss {0.15f*wire*cfac}
Cwu13  u13  vss {0.15f*wire*cfac}
Cwu14  u14  vss {0.15f*wire*cfac}
Cwu15  u15  vss {0.15f*wire*cfac}
Cwu16  u16  vss {0.15f*wire*cfac}
Cwu17  u17  vss {0.15f*wire*cfac}
Cwu18  u18  vss {0.15f*wire*cfac}
Cwu19  u19  vss {0.15f*wire*cfac}
Cwu20  u20  vss {0.15f*wire*cfac}
Cwu21  u21  vss {0.15f*wire*cfac}
Cwu22  u22  vss {0.15f*wire*cfac}
Cwu23  u23  vss {0.15f*wire*cfac}
Cwu24  u24  vss {0.15f*wire*cfac}
Cwu25  u25  vss {0.15f*wire*cfac}
Cwu26  u26  vss {0.15f*wire*cfac}
Cwu27  u27  vss {0.15f*wire*cfac}
Cwu28  u28  vss {0.15f*wire*cfac}
Cwu29  u29  vss {0.15f*wire*cfac}
Cwu30  u30  vss {0.15f*wire*cfac}

.ends ring

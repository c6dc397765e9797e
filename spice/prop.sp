* ----------------------------------------------------------------------------
* prop.sp: proportional current steering into the DAC resistor
* ----------------------------------------------------------------------------
* Ip is 56 fins of the bias line at gain 1 (kick Kv*Ip*R about 1.2 GHz at tt). Three quarter-units are on
* whenever en is high; gain0 adds one quarter and gain1 two, for 0.75 to 1.5.
* With en low no current reaches vctl, which then holds its DAC value.

.subckt prop up upb dn dnb en gain0 gain1 pbias nbias vctl vdd vss

* ---------------------------------------------------------------- gain decode
xenb   vss vdd en           enb    INVx1_ASAP7_75t_R
xg0b   vss vdd en gain0     g0b    NAND2xp5_ASAP7_75t_R
xg1b   vss vdd en gain1     g1b    NAND2xp5_ASAP7_75t_R
xg0    vss vdd g0b          g0     INVx1_ASAP7_75t_R
xg1    vss vdd g1b          g1     INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- source side
Nsa    pa   pbias vdd  vdd pmos_lvt l=60n nfin=42   $ 42 uA, three quarters
Nsb    pb0  pbias vdd  vdd pmos_lvt l=60n nfin=14   $ 14 uA, gain0 quarter
Nsc    pc   pbias vdd  vdd pmos_lvt l=60n nfin=28   $ 28 uA, gain1 quarters
Nea    psum enb   pa   vdd pmos_lvt l=20n nfin=4    $ enable switches, small drop at 84 uA
Neb    psum g0b   pb0  vdd pmos_lvt l=20n nfin=4
Nec    psum g1b   pc   vdd pmos_lvt l=20n nfin=4
Nup    vctl upb   psum vdd pmos_lvt l=20n nfin=4    $ steer to vctl while up
Nupd   vss  up    psum vdd pmos_lvt l=20n nfin=4    $ dump path keeps the source running

* ---------------------------------------------------------------- sink side
Nka    na   nbias vss  vss nmos_lvt l=60n nfin=42
Nkb    nb0  nbias vss  vss nmos_lvt l=60n nfin=14
Nkc    nc   nbias vss  vss nmos_lvt l=60n nfin=28
Nfa    nsum en    na   vss nmos_lvt l=20n nfin=4
Nfb    nsum g0    nb0  vss nmos_lvt l=20n nfin=4
Nfc    nsum g1    nc   vss nmos_lvt l=20n nfin=4
Ndn    vctl dn    nsum vss nmos_lvt l=20n nfin=4    $ steer from vctl while dn
Ndnd   vdd  dnb   nsum vss nmos_lvt l=20n nfin=4

* ---------------------------------------------------------------- wire loads
Cw1    pa   vss {0.15f*wire*cfac}
Cw2    pb0  vss {0.15f*wire*cfac}
Cw3    pc   vss {0.15f*wire*cfac}
Cw4    psum vss {0.15f*wire*cfac}
Cw5    na   vss {0.15f*wire*cfac}
Cw6    nb0  vss {0.15f*wire*cfac}
Cw7    nc   vss {0.15f*wire*cfac}
Cw8    nsum vss {0.15f*wire*cfac}
Cw9    enb  vss {0.15f*wire*cfac}
Cw10   g0b  vss {0.15f*wire*cfac}
Cw11   g1b  vss {0.15f*wire*cfac}
Cw12   g0   vss {0.15f*wire*cfac}
Cw13   g1   vss {0.15f*wire*cfac}

.ends prop

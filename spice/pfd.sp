* ----------------------------------------------------------------------------
* pfd.sp: phase-frequency detector with exclusive up and dn pulses
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ---------------------------------------------------------------- flops
xtie  vss vdd high                        TIEHIx1_ASAP7_75t_R
xffu  vss vdd ref high rstn high qnu      DFFASRHQNx1_ASAP7_75t_R
xffd  vss vdd fb  high rstn high qnd      DFFASRHQNx1_ASAP7_75t_R

* ---------------------------------------------------------------- reset
* The OR of the two QN outputs is the AND of up and dn. The second OR, with
* its inputs swapped, gives qnu and qnd the same load.
xand  vss vdd qnd qnu both_n              OR2x2_ASAP7_75t_R
xbal  vss vdd qnu qnd spare               OR2x2_ASAP7_75t_R

* Three HB1 buffers delay the reset by 45 ps at the fast corner. The stacked
* HB2 to HB4 cells are avoided because their inner stack nodes keep ngspice
* from finding a DC solution.
xdel1 vss vdd both_n del1                 HB1xp67_ASAP7_75t_R
xdel2 vss vdd del1   del2                 HB1xp67_ASAP7_75t_R
xdel3 vss vdd del2   rstn                 HB1xp67_ASAP7_75t_R

* ---------------------------------------------------------------- flop outputs
* ubi and dbi go through two inverters, ui and di through an always-on pass
* gate and one inverter. The pass gate stands in for an inverter delay, so
* every true and complement pair crosses together.
xiu1  vss vdd qnu ub1                     INVx2_ASAP7_75t_R
xiu2  vss vdd ub1 ubi                     INVx2_ASAP7_75t_R
Ntnu  qnu vdd ut vss nmos_lvt l=20n nfin=1  $ 1 and 2 fins match the xiu1 delay at all corners
Ntpu  qnu vss ut vdd pmos_lvt l=20n nfin=2  $ 1 and 2 fins match the xiu1 delay at all corners
xiu3  vss vdd ut ui                       INVx2_ASAP7_75t_R
xid1  vss vdd qnd db1                     INVx2_ASAP7_75t_R
xid2  vss vdd db1 dbi                     INVx2_ASAP7_75t_R
Ntnd  qnd vdd dt vss nmos_lvt l=20n nfin=1  $ copy of the up side
Ntpd  qnd vss dt vdd pmos_lvt l=20n nfin=2  $ copy of the up side
xid3  vss vdd dt di                       INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- exclusive pulses
* up is ui and not di, dn is di and not ui, so the reset overlap never reaches
* the proportional path. The leading input of each gate is on pin A on both
* sides, so any pin skew widens or narrows both pulses alike and never shifts
* the lock point.
xxu   vss vdd ui dbi nu                   NAND2x1_ASAP7_75t_R
xxd   vss vdd di ubi nd                   NAND2x1_ASAP7_75t_R

* ---------------------------------------------------------------- up outputs
xou1  vss vdd nu ou1                      INVx2_ASAP7_75t_R
xou2  vss vdd ou1 upb                     INVx3_ASAP7_75t_R
Nonu  nu  vdd ot vss nmos_lvt l=20n nfin=1  $ stands in for the xou1 delay, as above
Nopu  nu  vss ot vdd pmos_lvt l=20n nfin=2  $ stands in for the xou1 delay, as above
xou3  vss vdd ot up                       INVx3_ASAP7_75t_R

* ---------------------------------------------------------------- dn outputs
xod1  vss vdd nd od1                      INVx2_ASAP7_75t_R
xod2  vss vdd od1 dnb                     INVx3_ASAP7_75t_R
Nond  nd  vdd pt vss nmos_lvt l=20n nfin=1  $ copy of the up side
Nopd  nd  vss pt vdd pmos_lvt l=20n nfin=2  $ copy of the up side
xod3  vss vdd pt dn                       INVx3_ASAP7_75t_R

* ---------------------------------------------------------------- wire loads
cw1   high   vss {0.15f*wire*cfac}
cw2   qnu    vss {0.15f*wire*cfac}
cw3   qnd    vss {0.15f*wire*cfac}
cw4   both_n vss {0.15f*wire*cfac}
cw5   spare  vss {0.15f*wire*cfac}
cw6   del1   vss {0.15f*wire*cfac}
cw7   del2   vss {0.15f*wire*cfac}
cw8   rstn   vss {0.15f*wire*cfac}
cw9   ub1    vss {0.15f*wire*cfac}
cw10  ubi    vss {0.15f*wire*cfac}
cw11  ut     vss {0.15f*wire*cfac}
cw12  ui     vss {0.15f*wire*cfac}
cw13  db1    vss {0.15f*wire*cfac}
cw14  dbi    vss {0.15f*wire*cfac}
cw15  dt     vss {0.15f*wire*cfac}
cw16  di     vss {0.15f*wire*cfac}
cw17  nu     vss {0.15f*wire*cfac}
cw18  nd     vss {0.15f*wire*cfac}
cw19  ou1    vss {0.15f*wire*cfac}
cw20  ot     vss {0.15f*wire*cfac}
cw21  od1    vss {0.15f*wire*cfac}
cw22  pt     vss {0.15f*wire*cfac}
cw23  up     vss {0.15f*wire*cfac}
cw24  upb    vss {0.15f*wire*cfac}
cw25  dn     vss {0.15f*wire*cfac}
cw26  dnb    vss {0.15f*wire*cfac}

.ends pfd

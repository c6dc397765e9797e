* ----------------------------------------------------------------------------
* pfd.sp: phase-frequency detector with delayed reset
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

* ---------------------------------------------------------------- up outputs
* upb goes through two inverters and up through an always-on pass gate and one
* inverter. The pass gate stands in for an inverter delay, so up and upb cross
* together within 2.5 ps.
xiu1  vss vdd qnu ub1                     INVx2_ASAP7_75t_R
xiu2  vss vdd ub1 upb                     INVx2_ASAP7_75t_R
Ntnu  qnu vdd ut vss nmos_lvt l=20n nfin=1  $ 1 and 2 fins match the xiu1 delay at all corners
Ntpu  qnu vss ut vdd pmos_lvt l=20n nfin=2  $ 1 and 2 fins match the xiu1 delay at all corners
xiu3  vss vdd ut up                       INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- dn outputs
xid1  vss vdd qnd db1                     INVx2_ASAP7_75t_R
xid2  vss vdd db1 dnb                     INVx2_ASAP7_75t_R
Ntnd  qnd vdd dt vss nmos_lvt l=20n nfin=1  $ copy of the up side
Ntpd  qnd vss dt vdd pmos_lvt l=20n nfin=2  $ copy of the up side
xid3  vss vdd dt dn                       INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- wire loads
cw1  high   vss {0.15f*wire*cfac}
cw2  qnu    vss {0.15f*wire*cfac}
cw3  qnd    vss {0.15f*wire*cfac}
cw4  both_n vss {0.15f*wire*cfac}
cw5  spare  vss {0.15f*wire*cfac}
cw6  del1   vss {0.15f*wire*cfac}
cw7  del2   vss {0.15f*wire*cfac}
cw8  rstn   vss {0.15f*wire*cfac}
cw9  ub1    vss {0.15f*wire*cfac}
cw10 ut     vss {0.15f*wire*cfac}
cw11 db1    vss {0.15f*wire*cfac}
cw12 dt     vss {0.15f*wire*cfac}
cw13 up     vss {0.15f*wire*cfac}
cw14 upb    vss {0.15f*wire*cfac}
cw15 dn     vss {0.15f*wire*cfac}
cw16 dnb    vss {0.15f*wire*cfac}

.ends pfd

* ----------------------------------------------------------------------------
* pfd.sp: phase-frequency detector whose pulses close before its reset
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ---------------------------------------------------------------- flops
xtie  vss vdd high                        TIEHIx1_ASAP7_75t_R
xffu  vss vdd ref high rstn high qnu      DFFASRHQNx1_ASAP7_75t_R
xffd  vss vdd fb  high rstn high qnd      DFFASRHQNx1_ASAP7_75t_R

* ---------------------------------------------------------------- reset
* The OR of the two QN outputs is low once both flops are set. The second
* OR, with its inputs swapped, gives qnu and qnd the same load.
xand  vss vdd qnd qnu both_n              OR2x2_ASAP7_75t_R
xbal  vss vdd qnu qnd spare               OR2x2_ASAP7_75t_R

* Three HB1 buffers delay the reset by 45 ps at the fast corner. The stacked
* HB2 to HB4 cells are avoided because their inner stack nodes keep ngspice
* from finding a DC solution.
xdel1 vss vdd both_n del1                 HB1xp67_ASAP7_75t_R
xdel2 vss vdd del1   del2                 HB1xp67_ASAP7_75t_R
xdel3 vss vdd del2   rstn                 HB1xp67_ASAP7_75t_R
xrst  vss vdd rstn   rst                  INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- flop outputs
* ui and di are forced low as soon as the reset starts, before the flops
* clear, so they are always low before close rises again and the windows
* cannot glitch at the end of a reset.
xiu   vss vdd qnu rst ui                  NOR2x2_ASAP7_75t_R
xid   vss vdd qnd rst di                  NOR2x2_ASAP7_75t_R

* ---------------------------------------------------------------- pulse windows
* Both windows open on their own flop and close together one buffer after
* the later flop is set. up is then the phase error plus a short common
* pulse and dn the common pulse alone, and the reset overlap never reaches
* the proportional path. The common pulse is long enough to pass the output
* stages at full swing at every corner, so small phase errors are not lost.
* The opening input is on pin A on both sides, so any pin skew widens or
* narrows both pulses alike and never shifts the lock point.
xcls  vss vdd both_n close                BUFx2_ASAP7_75t_R
xxu   vss vdd ui close nu                 NAND2x2_ASAP7_75t_R
xxd   vss vdd di close nd                 NAND2x2_ASAP7_75t_R

* ---------------------------------------------------------------- up outputs
* The pass gates stand in for the first inverter's delay, so every true and
* complement pair crosses together.
xou1  vss vdd nu ou1                      INVx3_ASAP7_75t_R
xou2  vss vdd ou1 upb                     INVx4_ASAP7_75t_R
Nonu  nu  vdd ot vss nmos_lvt l=20n nfin=2  $ 2 and 3 fins for the INVx3 it stands in for
Nopu  nu  vss ot vdd pmos_lvt l=20n nfin=3  $ 2 and 3 fins for the INVx3 it stands in for
xou3  vss vdd ot up                       INVx4_ASAP7_75t_R

* ---------------------------------------------------------------- dn outputs
xod1  vss vdd nd od1                      INVx3_ASAP7_75t_R
xod2  vss vdd od1 dnb                     INVx4_ASAP7_75t_R
Nond  nd  vdd pt vss nmos_lvt l=20n nfin=2  $ copy of the up side
Nopd  nd  vss pt vdd pmos_lvt l=20n nfin=3  $ copy of the up side
xod3  vss vdd pt dn                       INVx4_ASAP7_75t_R

* ---------------------------------------------------------------- wire loads
cw1   high   vss {0.15f*wire*cfac}
cw2   qnu    vss {0.15f*wire*cfac}
cw3   qnd    vss {0.15f*wire*cfac}
cw4   both_n vss {0.15f*wire*cfac}
cw5   spare  vss {0.15f*wire*cfac}
cw6   del1   vss {0.15f*wire*cfac}
cw7   del2   vss {0.15f*wire*cfac}
cw8   rstn   vss {0.15f*wire*cfac}
cw9   rst    vss {0.15f*wire*cfac}
cw10  close  vss {0.15f*wire*cfac}
cw11  ui     vss {0.15f*wire*cfac}
cw12  di     vss {0.15f*wire*cfac}
cw13  nu     vss {0.15f*wire*cfac}
cw14  nd     vss {0.15f*wire*cfac}
cw15  ou1    vss {0.15f*wire*cfac}
cw16  ot     vss {0.15f*wire*cfac}
cw17  od1    vss {0.15f*wire*cfac}
cw18  pt     vss {0.15f*wire*cfac}
cw19  up     vss {0.15f*wire*cfac}
cw20  upb    vss {0.15f*wire*cfac}
cw21  dn     vss {0.15f*wire*cfac}
cw22  dnb    vss {0.15f*wire*cfac}

.ends pfd

* ----------------------------------------------------------------------------
* dcc_trim.sp: switched-load duty-cycle trim between ring and buffer
* ----------------------------------------------------------------------------

* A higher code gives a higher duty cycle at cko. Bank a slows the rising edge
* of na (the falling edge of cko) by code units, bank b slows the rising edge of
* nb (the rising edge of cko) by 64 - code units, so code 32 adds 32 units to
* each edge.

.subckt dcc_trim ck code0 code1 code2 code3 code4 code5 cko vdd vss

* ---------------------------------------------------------------- code complements
xcodeb0 vss vdd code0 codeb0 INVx1_ASAP7_75t_R
xcodeb1 vss vdd code1 codeb1 INVx1_ASAP7_75t_R
xcodeb2 vss vdd code2 codeb2 INVx1_ASAP7_75t_R
xcodeb3 vss vdd code3 codeb3 INVx1_ASAP7_75t_R
xcodeb4 vss vdd code4 codeb4 INVx1_ASAP7_75t_R
xcodeb5 vss vdd code5 codeb5 INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- input taper
* Fan-out of about 2.5 a stage, with equal p and n fins everywhere, so the
* rise and fall imbalances alternate in sign and mostly cancel.
Npa     pa    ck    vdd  vdd  pmos_rvt  l=20n nfin=3     $ small load on the ring output
Nna     pa    ck    vss  vss  nmos_rvt  l=20n nfin=3
Npb     pb    pa    vdd  vdd  pmos_rvt  l=20n nfin=8
Nnb     pb    pa    vss  vss  nmos_rvt  l=20n nfin=8
Np1     p1    pb    vdd  vdd  pmos_rvt  l=20n nfin=16    $ drives the 32-fin pass of bank a
Nn1     p1    pb    vss  vss  nmos_rvt  l=20n nfin=16
Npain   ain   p1    vdd  vdd  pmos_rvt  l=20n nfin=32    $ drives stage a, reset a and pass b
Nnain   ain   p1    vss  vss  nmos_rvt  l=20n nfin=32

* ---------------------------------------------------------------- trim stages
Npsa    na    ain   vdd  vdd  pmos_rvt  l=20n nfin=32    $ 1.2 fF unit gives about 0.3 ps an edge
Nnsa    na    ain   vss  vss  nmos_rvt  l=20n nfin=32
Npsb    nb    na    vdd  vdd  pmos_rvt  l=20n nfin=32    $ same as stage a so both banks weigh alike
Nnsb    nb    na    vss  vss  nmos_rvt  l=20n nfin=32

* ---------------------------------------------------------------- bank a
* The bank plate ya joins na only while na rises (p1 high, pb low) and is
* discharged by the reset while ain is high, so the falling edge of na never
* sees it. The transmission gate keeps ya defined at DC.
Npassna na    p1    ya   vss  nmos_slvt l=20n nfin=32    $ carries the bank charge in the first half of the edge
Npasspa na    pb    ya   vdd  pmos_slvt l=20n nfin=4     $ passes the top of the swing
Nrsta   ya    ain   vss  vss  nmos_rvt  l=20n nfin=24    $ about 25 ps on the 39 fF of code 32

* Each capacitor is its weight of 1.2 fF plus 0.4 fF. The extra 0.4 fF returns
* what the floating bottom plate of an open bit still loads, so the weights
* stay binary through the code-32 carry.
Cua0    ya    ba0   {1.6f*cfac}
Cua1    ya    ba1   {2.8f*cfac}
Cua2    ya    ba2   {5.2f*cfac}
Cua3    ya    ba3   {10f*cfac}
Cua4    ya    ba4   {19.6f*cfac}
Cua5    ya    ba5   {38.8f*cfac}
Cuax    ya    bax   {1.6f*cfac}
Nswa0   ba0   code0 vss  vss  nmos_slvt l=20n nfin=1     $ fins follow the weight so every bit has the same RC
Nswa1   ba1   code1 vss  vss  nmos_slvt l=20n nfin=2
Nswa2   ba2   code2 vss  vss  nmos_slvt l=20n nfin=4
Nswa3   ba3   code3 vss  vss  nmos_slvt l=20n nfin=8
Nswa4   ba4   code4 vss  vss  nmos_slvt l=20n nfin=16
Nswa5   ba5   code5 vss  vss  nmos_slvt l=20n nfin=32
Nswax   bax   vss   vss  vss  nmos_slvt l=20n nfin=1     $ never on, mirrors the fixed unit of bank b

* ---------------------------------------------------------------- bank b
Npassnb nb    ain   yb   vss  nmos_slvt l=20n nfin=32    $ as bank a, one stage later
Npasspb nb    p1    yb   vdd  pmos_slvt l=20n nfin=4
Nrstb   yb    na    vss  vss  nmos_rvt  l=20n nfin=24
Cub0    yb    bb0   {1.6f*cfac}
Cub1    yb    bb1   {2.8f*cfac}
Cub2    yb    bb2   {5.2f*cfac}
Cub3    yb    bb3   {10f*cfac}
Cub4    yb    bb4   {19.6f*cfac}
Cub5    yb    bb5   {38.8f*cfac}
Cubx    yb    bbx   {1.6f*cfac}
Nswb0   bb0   codeb0 vss vss  nmos_slvt l=20n nfin=1     $ on for a zero code bit
Nswb1   bb1   codeb1 vss vss  nmos_slvt l=20n nfin=2
Nswb2   bb2   codeb2 vss vss  nmos_slvt l=20n nfin=4
Nswb3   bb3   codeb3 vss vss  nmos_slvt l=20n nfin=8
Nswb4   bb4   codeb4 vss vss  nmos_slvt l=20n nfin=16
Nswb5   bb5   codeb5 vss vss  nmos_slvt l=20n nfin=32
Nswbx   bbx   vdd   vss  vss  nmos_slvt l=20n nfin=1     $ always on, moves the neutral code from 31.5 to 32

* ---------------------------------------------------------------- output pair
Npo1    no    nb    vdd  vdd  pmos_rvt  l=20n nfin=8     $ sized so that both banks add equal delay at code 32
Nno1    no    nb    vss  vss  nmos_rvt  l=20n nfin=8
Npo2    cko   no    vdd  vdd  pmos_rvt  l=20n nfin=8     $ drives the clock buffer input
Nno2    cko   no    vss  vss  nmos_rvt  l=20n nfin=8

* ---------------------------------------------------------------- wire loads
Cwpa    pa    vss   {1f*wire*cfac}
Cwpb    pb    vss   {1f*wire*cfac}
Cwp1    p1    vss   {1f*wire*cfac}
Cwain   ain   vss   {1f*wire*cfac}
Cwna    na    vss   {1f*wire*cfac}
Cwnb    nb    vss   {1f*wire*cfac}
Cwya    ya    vss   {1f*wire*cfac}
Cwyb    yb    vss   {1f*wire*cfac}
Cwno    no    vss   {1f*wire*cfac}
Cwcko   cko   vss   {1f*wire*cfac}
Cwba0   ba0   vss   {0.15f*wire*cfac}
Cwba1   ba1   vss   {0.15f*wire*cfac}
Cwba2   ba2   vss   {0.15f*wire*cfac}
Cwba3   ba3   vss   {0.15f*wire*cfac}
Cwba4   ba4   vss   {0.15f*wire*cfac}
Cwba5   ba5   vss   {0.15f*wire*cfac}
Cwbax   bax   vss   {0.15f*wire*cfac}
Cwbb0   bb0   vss   {0.15f*wire*cfac}
Cwbb1   bb1   vss   {0.15f*wire*cfac}
Cwbb2   bb2   vss   {0.15f*wire*cfac}
Cwbb3   bb3   vss   {0.15f*wire*cfac}
Cwbb4   bb4   vss   {0.15f*wire*cfac}
Cwbb5   bb5   vss   {0.15f*wire*cfac}
Cwbbx   bbx   vss   {0.15f*wire*cfac}
Cwcb0   codeb0 vss  {0.15f*wire*cfac}
Cwcb1   codeb1 vss  {0.15f*wire*cfac}
Cwcb2   codeb2 vss  {0.15f*wire*cfac}
Cwcb3   codeb3 vss  {0.15f*wire*cfac}
Cwcb4   codeb4 vss  {0.15f*wire*cfac}
Cwcb5   codeb5 vss  {0.15f*wire*cfac}

.ends dcc_trim

* ----------------------------------------------------------------------------
* dcc_trim.sp: segmented switched-load duty-cycle trim
* ----------------------------------------------------------------------------

* A higher code gives a higher duty cycle at cko. Bank a slows the rising edge
* of na (the falling edge of cko) by D(code) units and bank b slows the rising
* edge of nb (the rising edge of cko) by D(63 - code) units. D rises by one
* unit a code from code 16 to 47 and by five units a code below and above, as
* listed below, so the fine step sits around code 32 and the outer codes give
* the range that the fast corner needs. The fixed unit of bank b makes code 32
* neutral.
*
*   code   0   15   16   31   32   47   48   63
*   D      0   75   80   95   96  111  116  191

.subckt dcc_trim ck code0 code1 code2 code3 code4 code5 cko vdd vss

* ---------------------------------------------------------------- code decode
* Every decoded line is a pass-gate mux of the buffered code levels with a
* pull device for its other state, so no decode node is left between two off
* devices. Kit NOR, NAND and XOR gates here left such stack nodes, and the ring
* fixture then found no operating point at ff with any solver setting.
xcodeb0 vss vdd code0 codeb0 INVx1_ASAP7_75t_R
xcodeb1 vss vdd code1 codeb1 INVx1_ASAP7_75t_R
xcodeb2 vss vdd code2 codeb2 INVx1_ASAP7_75t_R
xcodeb3 vss vdd code3 codeb3 INVx1_ASAP7_75t_R
xcodeb4 vss vdd code4 codeb4 INVx1_ASAP7_75t_R
xcodeb5 vss vdd code5 codeb5 INVx1_ASAP7_75t_R
xcodea0 vss vdd codeb0 codea0 INVx1_ASAP7_75t_R
xcodea1 vss vdd codeb1 codea1 INVx1_ASAP7_75t_R
xcodea2 vss vdd codeb2 codea2 INVx1_ASAP7_75t_R
xcodea3 vss vdd codeb3 codea3 INVx1_ASAP7_75t_R
xcodea4 vss vdd codeb4 codea4 INVx1_ASAP7_75t_R
xcodea5 vss vdd codeb5 codea5 INVx1_ASAP7_75t_R

* Segment lines, inner for codes 16 to 47
Nin1n   inner  codea5 codeb4 vss  nmos_rvt  l=20n nfin=2     $ static lines, so the smallest pass pair serves
Nin1p   inner  codeb5 codeb4 vdd  pmos_rvt  l=20n nfin=2
Nin0n   inner  codeb5 codea4 vss  nmos_rvt  l=20n nfin=2
Nin0p   inner  codea5 codea4 vdd  pmos_rvt  l=20n nfin=2
Nouterp outer  inner  vdd    vdd  pmos_rvt  l=20n nfin=2     $ drives the gates of eight pass pairs and pulls
Noutern outer  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nf16n   from16 codeb5 codea4 vss  nmos_rvt  l=20n nfin=2
Nf16p   from16 codea5 codea4 vdd  pmos_rvt  l=20n nfin=2
Nf16u   from16 codeb5 vdd    vdd  pmos_rvt  l=20n nfin=2
Nt47n   to47   codea5 codeb4 vss  nmos_rvt  l=20n nfin=2
Nt47p   to47   codeb5 codeb4 vdd  pmos_rvt  l=20n nfin=2
Nt47u   to47   codea5 vdd    vdd  pmos_rvt  l=20n nfin=2
Nf48n   from48 codea5 codea4 vss  nmos_rvt  l=20n nfin=2
Nf48p   from48 codeb5 codea4 vdd  pmos_rvt  l=20n nfin=2
Nf48d   from48 codeb5 vss    vss  nmos_rvt  l=20n nfin=2
Nt15n   to15   codeb5 codeb4 vss  nmos_rvt  l=20n nfin=2
Nt15p   to15   codea5 codeb4 vdd  pmos_rvt  l=20n nfin=2
Nt15d   to15   codea5 vss    vss  nmos_rvt  l=20n nfin=2

* Outer copies: sela follows the code bit and selb its complement on the
* outer segments, and both are held low on the inner ones.
Nsea0n  sela0  outer  codea0 vss  nmos_rvt  l=20n nfin=2     $ holds the switch gate against the open plate's kick
Nsea0p  sela0  inner  codea0 vdd  pmos_rvt  l=20n nfin=2
Nsea0d  sela0  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nsea1n  sela1  outer  codea1 vss  nmos_rvt  l=20n nfin=2
Nsea1p  sela1  inner  codea1 vdd  pmos_rvt  l=20n nfin=2
Nsea1d  sela1  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nsea2n  sela2  outer  codea2 vss  nmos_rvt  l=20n nfin=2
Nsea2p  sela2  inner  codea2 vdd  pmos_rvt  l=20n nfin=2
Nsea2d  sela2  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nsea3n  sela3  outer  codea3 vss  nmos_rvt  l=20n nfin=2
Nsea3p  sela3  inner  codea3 vdd  pmos_rvt  l=20n nfin=2
Nsea3d  sela3  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nseb0n  selb0  outer  codeb0 vss  nmos_rvt  l=20n nfin=2
Nseb0p  selb0  inner  codeb0 vdd  pmos_rvt  l=20n nfin=2
Nseb0d  selb0  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nseb1n  selb1  outer  codeb1 vss  nmos_rvt  l=20n nfin=2
Nseb1p  selb1  inner  codeb1 vdd  pmos_rvt  l=20n nfin=2
Nseb1d  selb1  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nseb2n  selb2  outer  codeb2 vss  nmos_rvt  l=20n nfin=2
Nseb2p  selb2  inner  codeb2 vdd  pmos_rvt  l=20n nfin=2
Nseb2d  selb2  inner  vss    vss  nmos_rvt  l=20n nfin=2
Nseb3n  selb3  outer  codeb3 vss  nmos_rvt  l=20n nfin=2
Nseb3p  selb3  inner  codeb3 vdd  pmos_rvt  l=20n nfin=2
Nseb3d  selb3  inner  vss    vss  nmos_rvt  l=20n nfin=2

* ---------------------------------------------------------------- input taper
* Fan-out of about 2.5 a stage, with equal p and n fins everywhere, so the
* rise and fall imbalances alternate in sign and mostly cancel.
Npa     pa    ck    vdd  vdd  pmos_rvt  l=20n nfin=3     $ small load on the ring output
Nna     pa    ck    vss  vss  nmos_rvt  l=20n nfin=3     $ equal to its p device
Npb     pb    pa    vdd  vdd  pmos_rvt  l=20n nfin=8     $ fan-out of 2.5 from pa
Nnb     pb    pa    vss  vss  nmos_rvt  l=20n nfin=8     $ equal to its p device
Np1     p1    pb    vdd  vdd  pmos_rvt  l=20n nfin=20    $ drives the 48-fin pass of bank a
Nn1     p1    pb    vss  vss  nmos_rvt  l=20n nfin=20    $ equal to its p device
Npain   ain   p1    vdd  vdd  pmos_rvt  l=20n nfin=32    $ drives stage a, reset a and pass b
Nnain   ain   p1    vss  vss  nmos_rvt  l=20n nfin=32    $ equal to its p device

* ---------------------------------------------------------------- trim stages
Npsa    na    ain   vdd  vdd  pmos_rvt  l=20n nfin=32    $ 0.44 fF unit moves an edge by about 0.15 ps at tt
Nnsa    na    ain   vss  vss  nmos_rvt  l=20n nfin=32    $ equal to its p device
Npsb    nb    na    vdd  vdd  pmos_rvt  l=20n nfin=32    $ same as stage a so both banks weigh alike
Nnsb    nb    na    vss  vss  nmos_rvt  l=20n nfin=32    $ equal to its p device

* ---------------------------------------------------------------- bank a
* The bank plate ya joins na only while na rises (p1 high, pb low) and is
* discharged by the reset while ain is high, so the falling edge of na never
* sees it. The transmission gate keeps ya defined at DC.
Npassna na    p1    ya   vss  nmos_slvt l=20n nfin=48    $ carries up to 90 fF in the first half of the edge
Npasspa na    pb    ya   vdd  pmos_slvt l=20n nfin=4     $ passes the top of the swing
Nrsta   ya    ain   vss  vss  nmos_rvt  l=20n nfin=48    $ clears code 63 within a half period at ss

* Each capacitor is sized so that closing its switch adds exactly its weight
* of 0.44 fF units. An open plate still loads the bank through its capacitor
* in series with 0.15 fF of wire and 0.011 fF for each fin of its switch, so
* the capacitors carry from 0.13 fF (weight 1) to 1.0 fF (weight 80) extra.
Cfa0    ya    fa0   {0.57f*cfac}                         $ fine bits, weights 1, 2, 4 and 8
Cfa1    ya    fa1   {1.03f*cfac}
Cfa2    ya    fa2   {1.94f*cfac}
Cfa3    ya    fa3   {3.74f*cfac}
Cxa0    ya    xa0   {1.94f*cfac}                         $ outer copies of the fine bits, weights 4, 8, 16 and 32
Cxa1    ya    xa1   {3.74f*cfac}
Cxa2    ya    xa2   {7.35f*cfac}
Cxa3    ya    xa3   {14.57f*cfac}
Cta1    ya    ta1   {36.20f*cfac}                        $ segment steps at codes 16, 32 and 48, weights 80, 16 and 20
Cta2    ya    ta2   {7.35f*cfac}
Cta3    ya    ta3   {9.16f*cfac}
Cax     ya    ax    {0.57f*cfac}                         $ never closed, mirrors the fixed unit of bank b

* One switch fin for each unit of weight keeps every bit at the same RC, so
* the bits that trade places at a segment end weigh alike.
Nsfa0   fa0   codea0 vss  vss  nmos_slvt l=20n nfin=1     $ one fin a unit
Nsfa1   fa1   codea1 vss  vss  nmos_slvt l=20n nfin=2
Nsfa2   fa2   codea2 vss  vss  nmos_slvt l=20n nfin=4
Nsfa3   fa3   codea3 vss  vss  nmos_slvt l=20n nfin=8
Nsxa0   xa0   sela0  vss  vss  nmos_slvt l=20n nfin=4
Nsxa1   xa1   sela1  vss  vss  nmos_slvt l=20n nfin=8
Nsxa2   xa2   sela2  vss  vss  nmos_slvt l=20n nfin=16
Nsxa3   xa3   sela3  vss  vss  nmos_slvt l=20n nfin=32
Nsta1   ta1   from16 vss  vss  nmos_slvt l=20n nfin=80
Nsta2   ta2   codea5 vss  vss  nmos_slvt l=20n nfin=16
Nsta3   ta3   from48 vss  vss  nmos_slvt l=20n nfin=20
Nsax    ax    vss    vss  vss  nmos_slvt l=20n nfin=1     $ never on

* ---------------------------------------------------------------- bank b
Npassnb nb    ain   yb   vss  nmos_slvt l=20n nfin=48    $ as bank a, one stage later
Npasspb nb    p1    yb   vdd  pmos_slvt l=20n nfin=4     $ as bank a
Nrstb   yb    na    vss  vss  nmos_rvt  l=20n nfin=48    $ as bank a
Cfb0    yb    fb0   {0.57f*cfac}                         $ same capacitors as bank a
Cfb1    yb    fb1   {1.03f*cfac}
Cfb2    yb    fb2   {1.94f*cfac}
Cfb3    yb    fb3   {3.74f*cfac}
Cxb0    yb    xb0   {1.94f*cfac}
Cxb1    yb    xb1   {3.74f*cfac}
Cxb2    yb    xb2   {7.35f*cfac}
Cxb3    yb    xb3   {14.57f*cfac}
Ctb1    yb    tb1   {36.20f*cfac}
Ctb2    yb    tb2   {7.35f*cfac}
Ctb3    yb    tb3   {9.16f*cfac}
Cbx     yb    bx    {0.57f*cfac}
Nsfb0   fb0   codeb0 vss  vss  nmos_slvt l=20n nfin=1     $ on for a zero code bit, one fin a unit
Nsfb1   fb1   codeb1 vss  vss  nmos_slvt l=20n nfin=2
Nsfb2   fb2   codeb2 vss  vss  nmos_slvt l=20n nfin=4
Nsfb3   fb3   codeb3 vss  vss  nmos_slvt l=20n nfin=8
Nsxb0   xb0   selb0  vss  vss  nmos_slvt l=20n nfin=4
Nsxb1   xb1   selb1  vss  vss  nmos_slvt l=20n nfin=8
Nsxb2   xb2   selb2  vss  vss  nmos_slvt l=20n nfin=16
Nsxb3   xb3   selb3  vss  vss  nmos_slvt l=20n nfin=32
Nstb1   tb1   to47   vss  vss  nmos_slvt l=20n nfin=80
Nstb2   tb2   codeb5 vss  vss  nmos_slvt l=20n nfin=16
Nstb3   tb3   to15   vss  vss  nmos_slvt l=20n nfin=20
Nsbx    bx    vdd    vss  vss  nmos_slvt l=20n nfin=1     $ always on

* ---------------------------------------------------------------- output pair
Npo1    no    nb    vdd  vdd  pmos_rvt  l=20n nfin=8     $ light load on nb, so bank b alone sets its edge
Nno1    no    nb    vss  vss  nmos_rvt  l=20n nfin=8     $ equal to its p device
Npo2    cko   no    vdd  vdd  pmos_rvt  l=20n nfin=8     $ drives the clock buffer input
Nno2    cko   no    vss  vss  nmos_rvt  l=20n nfin=8     $ equal to its p device

* ---------------------------------------------------------------- wire loads
Cwpa    pa     vss  {1f*wire*cfac}
Cwpb    pb     vss  {1f*wire*cfac}
Cwp1    p1     vss  {1f*wire*cfac}
Cwain   ain    vss  {1f*wire*cfac}
Cwna    na     vss  {1f*wire*cfac}
Cwnb    nb     vss  {1f*wire*cfac}
Cwya    ya     vss  {1f*wire*cfac}
Cwyb    yb     vss  {1f*wire*cfac}
Cwno    no     vss  {1f*wire*cfac}
Cwcko   cko    vss  {1f*wire*cfac}
Cwfa0   fa0    vss  {0.15f*wire*cfac}
Cwfa1   fa1    vss  {0.15f*wire*cfac}
Cwfa2   fa2    vss  {0.15f*wire*cfac}
Cwfa3   fa3    vss  {0.15f*wire*cfac}
Cwxa0   xa0    vss  {0.15f*wire*cfac}
Cwxa1   xa1    vss  {0.15f*wire*cfac}
Cwxa2   xa2    vss  {0.15f*wire*cfac}
Cwxa3   xa3    vss  {0.15f*wire*cfac}
Cwta1   ta1    vss  {0.15f*wire*cfac}
Cwta2   ta2    vss  {0.15f*wire*cfac}
Cwta3   ta3    vss  {0.15f*wire*cfac}
Cwax    ax     vss  {0.15f*wire*cfac}
Cwfb0   fb0    vss  {0.15f*wire*cfac}
Cwfb1   fb1    vss  {0.15f*wire*cfac}
Cwfb2   fb2    vss  {0.15f*wire*cfac}
Cwfb3   fb3    vss  {0.15f*wire*cfac}
Cwxb0   xb0    vss  {0.15f*wire*cfac}
Cwxb1   xb1    vss  {0.15f*wire*cfac}
Cwxb2   xb2    vss  {0.15f*wire*cfac}
Cwxb3   xb3    vss  {0.15f*wire*cfac}
Cwtb1   tb1    vss  {0.15f*wire*cfac}
Cwtb2   tb2    vss  {0.15f*wire*cfac}
Cwtb3   tb3    vss  {0.15f*wire*cfac}
Cwbx    bx     vss  {0.15f*wire*cfac}
Cwcb0   codeb0 vss  {0.15f*wire*cfac}
Cwcb1   codeb1 vss  {0.15f*wire*cfac}
Cwcb2   codeb2 vss  {0.15f*wire*cfac}
Cwcb3   codeb3 vss  {0.15f*wire*cfac}
Cwcb4   codeb4 vss  {0.15f*wire*cfac}
Cwcb5   codeb5 vss  {0.15f*wire*cfac}
Cwca0   codea0 vss  {0.15f*wire*cfac}
Cwca1   codea1 vss  {0.15f*wire*cfac}
Cwca2   codea2 vss  {0.15f*wire*cfac}
Cwca3   codea3 vss  {0.15f*wire*cfac}
Cwca4   codea4 vss  {0.15f*wire*cfac}
Cwca5   codea5 vss  {0.15f*wire*cfac}
Cwinn   inner  vss  {0.15f*wire*cfac}
Cwout   outer  vss  {0.15f*wire*cfac}
Cwf16   from16 vss  {0.15f*wire*cfac}
Cwt47   to47   vss  {0.15f*wire*cfac}
Cwf48   from48 vss  {0.15f*wire*cfac}
Cwt15   to15   vss  {0.15f*wire*cfac}
Cwsa0   sela0  vss  {0.15f*wire*cfac}
Cwsa1   sela1  vss  {0.15f*wire*cfac}
Cwsa2   sela2  vss  {0.15f*wire*cfac}
Cwsa3   sela3  vss  {0.15f*wire*cfac}
Cwsb0   selb0  vss  {0.15f*wire*cfac}
Cwsb1   selb1  vss  {0.15f*wire*cfac}
Cwsb2   selb2  vss  {0.15f*wire*cfac}
Cwsb3   selb3  vss  {0.15f*wire*cfac}

.ends dcc_trim

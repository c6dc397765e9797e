* ----------------------------------------------------------------------------
* div16.sp: TSPC divide-by-16 for the feedback path
* ----------------------------------------------------------------------------
* rst acts asynchronously on every stage. It cuts the precharge and pulls the
* evaluation node low, so qb goes high and q, div2 and fb go low whatever the
* clocks do. After release the first rising edge of ck sends fb high.
*
* The 1 fF routes on qb and q outweigh the gates, so the stages that drive
* them are sized for twice that load at the slow corner.

.subckt div16 ck rst fb div2 vdd vss
xstages ck rst q4 div2 vdd vss div16_stages
xfb     q4 fb vdd vss div16_fb
.ends div16

* ---------------------------------------------------------------- divider stages
* Its own subcircuit, so that the detector bench can drive q4 as the divider does.
.subckt div16_stages ck rst q4 div2 vdd vss

* ---------------------------------------------------------------- stage 1, ck
Np1a s1a  qb1 vdd  vdd pmos_lvt l=20n nfin=2  $ stacked pull-up of n1a, set within the low phase
Np1b n1a  ck  s1a  vdd pmos_lvt l=20n nfin=2  $ stacked pull-up of n1a, set within the low phase
Nn1a n1a  qb1 vss  vss nmos_lvt l=20n nfin=1  $ clears n1a with a whole high phase to do it
Np1r r1   rst vdd  vdd pmos_lvt l=20n nfin=2  $ precharge stack, n2a high within 40 ps at 12 GHz
Np1c n2a  ck  r1   vdd pmos_lvt l=20n nfin=2  $ precharge stack, n2a high within 40 ps at 12 GHz
Nn1c n2a  n1a x1   vss nmos_lvt l=20n nfin=2  $ evaluation stack, first delay after ck rises
Nn1d x1   ck  vss  vss nmos_lvt l=20n nfin=2  $ evaluation stack, first delay after ck rises
Nn1r n2a  rst vss  vss nmos_lvt l=20n nfin=1  $ holds n2a low in reset only
Np1e qb1  n2a vdd  vdd pmos_lvt l=20n nfin=3  $ swings qb1 and its route within one high phase
Nn1e qb1  ck  y1   vss nmos_lvt l=20n nfin=3  $ stacked pull-down of qb1, same load
Nn1f y1   n2a vss  vss nmos_lvt l=20n nfin=3  $ stacked pull-down of qb1, same load
Np1g q1   qb1 vdd  vdd pmos_lvt l=20n nfin=2  $ drives stage 2, the div2 buffer and the q1 route
Nn1g q1   qb1 vss  vss nmos_lvt l=20n nfin=2  $ drives stage 2, the div2 buffer and the q1 route

* ---------------------------------------------------------------- stage 2, q1
Np2a s2a  qb2 vdd  vdd pmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Np2b n1b  q1  s2a  vdd pmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Nn2a n1b  qb2 vss  vss nmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Np2r r2   rst vdd  vdd pmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Np2c n2b  q1  r2   vdd pmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Nn2c n2b  n1b x2   vss nmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Nn2d x2   q1  vss  vss nmos_lvt l=20n nfin=1  $ half rate, internal nodes only
Nn2r n2b  rst vss  vss nmos_lvt l=20n nfin=1  $ holds n2b low in reset only
Np2e qb2  n2b vdd  vdd pmos_lvt l=20n nfin=2  $ qb2 route, one fin fails 10 GHz with doubled wires
Nn2e qb2  q1  y2   vss nmos_lvt l=20n nfin=2  $ qb2 route, one fin fails 10 GHz with doubled wires
Nn2f y2   n2b vss  vss nmos_lvt l=20n nfin=2  $ qb2 route, one fin fails 10 GHz with doubled wires
Np2g q2   qb2 vdd  vdd pmos_lvt l=20n nfin=2  $ q2 route and stage 3 at up to 3 GHz
Nn2g q2   qb2 vss  vss nmos_lvt l=20n nfin=2  $ q2 route and stage 3 at up to 3 GHz

* ---------------------------------------------------------------- stage 3, q2
Np3a s3a  qb3 vdd  vdd pmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Np3b n1c  q2  s3a  vdd pmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Nn3a n1c  qb3 vss  vss nmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Np3r r3   rst vdd  vdd pmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Np3c n2c  q2  r3   vdd pmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Nn3c n2c  n1c x3   vss nmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Nn3d x3   q2  vss  vss nmos_lvt l=20n nfin=1  $ quarter rate, internal nodes only
Nn3r n2c  rst vss  vss nmos_lvt l=20n nfin=1  $ holds n2c low in reset only
Np3e qb3  n2c vdd  vdd pmos_lvt l=20n nfin=2  $ qb3 route, stacked pull-down matched
Nn3e qb3  q2  y3   vss nmos_lvt l=20n nfin=2  $ qb3 route, stacked pull-down matched
Nn3f y3   n2c vss  vss nmos_lvt l=20n nfin=2  $ qb3 route, stacked pull-down matched
Np3g q3   qb3 vdd  vdd pmos_lvt l=20n nfin=1  $ q3 route and stage 4 at up to 1.5 GHz
Nn3g q3   qb3 vss  vss nmos_lvt l=20n nfin=1  $ q3 route and stage 4 at up to 1.5 GHz

* ---------------------------------------------------------------- stage 4, q3
Np4a s4a  qb4 vdd  vdd pmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Np4b n1d  q3  s4a  vdd pmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Nn4a n1d  qb4 vss  vss nmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Np4r r4   rst vdd  vdd pmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Np4c n2d  q3  r4   vdd pmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Nn4c n2d  n1d x4   vss nmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Nn4d x4   q3  vss  vss nmos_lvt l=20n nfin=1  $ eighth rate, internal nodes only
Nn4r n2d  rst vss  vss nmos_lvt l=20n nfin=1  $ holds n2d low in reset only
Np4e qb4  n2d vdd  vdd pmos_lvt l=20n nfin=2  $ qb4 route, as stage 3
Nn4e qb4  q3  y4   vss nmos_lvt l=20n nfin=2  $ qb4 route, as stage 3
Nn4f y4   n2d vss  vss nmos_lvt l=20n nfin=2  $ qb4 route, as stage 3

* ---------------------------------------------------------------- delay and last stage
* The pair delays fb by about 29, 49 and 17 ps at tt, ss and ff. The ring's
* answer to a proportional pulse depends on where in its cycle the pulse
* lands, and without the pair the loop corrected a 30 ps step at ff 15 %
* more slowly than the model. It sits ahead of q4, so its mismatch leaves
* the settled phase alone.
Nd1  d1   qb4 vss  vss nmos_lvt l=20n nfin=2  $ slow edge into the pad sets the delay
Npd1 d1   qb4 vdd  vdd pmos_lvt l=20n nfin=2  $ slow edge into the pad sets the delay
Nd2  d2   d1  vss  vss nmos_lvt l=20n nfin=4  $ restores a sharp edge for the last stage
Npd2 d2   d1  vdd  vdd pmos_lvt l=20n nfin=4  $ restores a sharp edge for the last stage
Np4g q4   d2  vdd  vdd pmos_lvt l=20n nfin=4  $ q4 edge as sharp as ref_in's into the equal fb stage
Nn4g q4   d2  vss  vss nmos_lvt l=20n nfin=4  $ q4 edge as sharp as ref_in's into the equal fb stage

* ---------------------------------------------------------------- div2 output
xdiv2 vss vdd q1 div2 BUFx2_ASAP7_75t_R  $ keeps the div2 load off stage 2's clock

* ---------------------------------------------------------------- wire loads
cck   ck   vss {1f*wire*cfac}
cqb1  qb1  vss {1f*wire*cfac}
cqb2  qb2  vss {1f*wire*cfac}
cqb3  qb3  vss {1f*wire*cfac}
cqb4  qb4  vss {1f*wire*cfac}
cq1   q1   vss {1f*wire*cfac}
cq2   q2   vss {1f*wire*cfac}
cq3   q3   vss {1f*wire*cfac}
cq4   q4   vss {1f*wire*cfac}
cdiv2 div2 vss {1f*wire*cfac}
cd1   d1   vss {4f*cfac}              $ delay pad

crst  rst  vss {0.15f*wire*cfac}
cs1a  s1a  vss {0.15f*wire*cfac}
cs2a  s2a  vss {0.15f*wire*cfac}
cs3a  s3a  vss {0.15f*wire*cfac}
cs4a  s4a  vss {0.15f*wire*cfac}
cn1a  n1a  vss {0.15f*wire*cfac}
cn1b  n1b  vss {0.15f*wire*cfac}
cn1c  n1c  vss {0.15f*wire*cfac}
cn1d  n1d  vss {0.15f*wire*cfac}
cr1   r1   vss {0.15f*wire*cfac}
cr2   r2   vss {0.15f*wire*cfac}
cr3   r3   vss {0.15f*wire*cfac}
cr4   r4   vss {0.15f*wire*cfac}
cn2a  n2a  vss {0.15f*wire*cfac}
cn2b  n2b  vss {0.15f*wire*cfac}
cn2c  n2c  vss {0.15f*wire*cfac}
cn2d  n2d  vss {0.15f*wire*cfac}
cx1   x1   vss {0.15f*wire*cfac}
cx2   x2   vss {0.15f*wire*cfac}
cx3   x3   vss {0.15f*wire*cfac}
cx4   x4   vss {0.15f*wire*cfac}
cy1   y1   vss {0.15f*wire*cfac}
cy2   y2   vss {0.15f*wire*cfac}
cy3   y3   vss {0.15f*wire*cfac}
cy4   y4   vss {0.15f*wire*cfac}
cd2   d2   vss {0.15f*wire*cfac}

.ends div16_stages

* ---------------------------------------------------------------- fb output stage
* Same two stages as the reference buffer, so ref and fb reach the detectors
* with equal edges. Its own subcircuit lets the fitted ring and the detector
* bench carry the same stage.
.subckt div16_fb q4 fb vdd vss
Nf1   fbm  q4   vss vss nmos_lvt l=20n nfin=6   $ times the edge, as nr1 of the reference buffer
Npf1  fbm  q4   vdd vdd pmos_lvt l=20n nfin=6   $ same as nf1
Npf2  fb   fbm  vdd vdd pmos_lvt l=20n nfin=18  $ times the edge, PFD, BBPD, logic and 1 fF
Nf2   fb   fbm  vss vss nmos_lvt l=20n nfin=18  $ same as npf2
cfbm  fbm  vss {0.15f*wire*cfac}
cfb   fb   vss {1f*wire*cfac}
.ends div16_fb

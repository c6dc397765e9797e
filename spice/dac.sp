* ----------------------------------------------------------------------------
* dac.sp: 4-bit current DAC and resistor setting vctl
* ----------------------------------------------------------------------------
* vctl = R*(Imin + code*Iu) with 5 kOhm, 80 fins of Imin and one fin a unit. The
* line gives a little under 1 uA a fin, so the ring bench measured vctl at 0.351 V
* at code 0 and 4 mV a code at tt.

.subckt dac code0 code1 code2 code3 pbias vctl vdd vss

* ---------------------------------------------------------------- code inverters
xinv0 vss vdd code0 codeb0 INVx1_ASAP7_75t_R
xinv1 vss vdd code1 codeb1 INVx1_ASAP7_75t_R
xinv2 vss vdd code2 codeb2 INVx1_ASAP7_75t_R
xinv3 vss vdd code3 codeb3 INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- minimum current
Nmin  vctl  pbias vdd    vdd pmos_lvt l=60n nfin=80   $ about 70 uA holds vctl near 0.35 V

* ---------------------------------------------------------------- unit sources
* Bit k repeats the 1 uA unit 2^k times, each with its own series switch
Nus0a  d0a  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw0a  vctl  codeb0 d0a  vdd pmos_lvt l=20n nfin=1
Nus1a  d1a  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw1a  vctl  codeb1 d1a  vdd pmos_lvt l=20n nfin=1
Nus1b  d1b  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw1b  vctl  codeb1 d1b  vdd pmos_lvt l=20n nfin=1
Nus2a  d2a  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw2a  vctl  codeb2 d2a  vdd pmos_lvt l=20n nfin=1
Nus2b  d2b  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw2b  vctl  codeb2 d2b  vdd pmos_lvt l=20n nfin=1
Nus2c  d2c  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw2c  vctl  codeb2 d2c  vdd pmos_lvt l=20n nfin=1
Nus2d  d2d  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw2d  vctl  codeb2 d2d  vdd pmos_lvt l=20n nfin=1
Nus3a  d3a  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3a  vctl  codeb3 d3a  vdd pmos_lvt l=20n nfin=1
Nus3b  d3b  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3b  vctl  codeb3 d3b  vdd pmos_lvt l=20n nfin=1
Nus3c  d3c  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3c  vctl  codeb3 d3c  vdd pmos_lvt l=20n nfin=1
Nus3d  d3d  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3d  vctl  codeb3 d3d  vdd pmos_lvt l=20n nfin=1
Nus3e  d3e  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3e  vctl  codeb3 d3e  vdd pmos_lvt l=20n nfin=1
Nus3f  d3f  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3f  vctl  codeb3 d3f  vdd pmos_lvt l=20n nfin=1
Nus3g  d3g  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3g  vctl  codeb3 d3g  vdd pmos_lvt l=20n nfin=1
Nus3h  d3h  pbias vdd    vdd pmos_lvt l=60n nfin=1
Nuw3h  vctl  codeb3 d3h  vdd pmos_lvt l=20n nfin=1

* ---------------------------------------------------------------- load resistor
Rdac  vctl  vss   {5k*rfac}

* ---------------------------------------------------------------- wire loads
Cwv   vctl  vss {0.15f*wire*cfac}
Cwb0  codeb0 vss {0.15f*wire*cfac}
Cwb1  codeb1 vss {0.15f*wire*cfac}
Cwb2  codeb2 vss {0.15f*wire*cfac}
Cwb3  codeb3 vss {0.15f*wire*cfac}
Cwd0a   d0a   vss {0.15f*wire*cfac}
Cwd1a   d1a   vss {0.15f*wire*cfac}
Cwd1b   d1b   vss {0.15f*wire*cfac}
Cwd2a   d2a   vss {0.15f*wire*cfac}
Cwd2b   d2b   vss {0.15f*wire*cfac}
Cwd2c   d2c   vss {0.15f*wire*cfac}
Cwd2d   d2d   vss {0.15f*wire*cfac}
Cwd3a   d3a   vss {0.15f*wire*cfac}
Cwd3b   d3b   vss {0.15f*wire*cfac}
Cwd3c   d3c   vss {0.15f*wire*cfac}
Cwd3d   d3d   vss {0.15f*wire*cfac}
Cwd3e   d3e   vss {0.15f*wire*cfac}
Cwd3f   d3f   vss {0.15f*wire*cfac}
Cwd3g   d3g   vss {0.15f*wire*cfac}
Cwd3h   d3h   vss {0.15f*wire*cfac}

.ends dac

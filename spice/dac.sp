* ----------------------------------------------------------------------------
* dac.sp: 4-bit current DAC into the control resistor, with mid-code replica
* ----------------------------------------------------------------------------

.subckt dac code0 code1 code2 code3 pbias vctl vmid vdd vss

* ---------------------------------------------------------------- code inverters
xinv0 vss vdd code0 codeb0 INVx1_ASAP7_75t_R
xinv1 vss vdd code1 codeb1 INVx1_ASAP7_75t_R
xinv2 vss vdd code2 codeb2 INVx1_ASAP7_75t_R
xinv3 vss vdd code3 codeb3 INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- minimum current
Nmin  vctl  pbias vdd  vdd pmos_lvt l=60n nfin=899  $ about 0.74 mA, vctl near 0.37 V at code 0

* ---------------------------------------------------------------- unit sources
* Bit k repeats the 6-fin unit 2^k times, each with its own series switch
Nus0a  d0a  pbias  vdd  vdd pmos_lvt l=60n nfin=6    $ about 5 uA unit, 2.4 mV a code across the resistor
Nuw0a  vctl codeb0 d0a  vdd pmos_lvt l=20n nfin=6    $ as wide as the source, so its drop stays a few mV
Nus1a  d1a  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw1a  vctl codeb1 d1a  vdd pmos_lvt l=20n nfin=6
Nus1b  d1b  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw1b  vctl codeb1 d1b  vdd pmos_lvt l=20n nfin=6
Nus2a  d2a  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw2a  vctl codeb2 d2a  vdd pmos_lvt l=20n nfin=6
Nus2b  d2b  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw2b  vctl codeb2 d2b  vdd pmos_lvt l=20n nfin=6
Nus2c  d2c  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw2c  vctl codeb2 d2c  vdd pmos_lvt l=20n nfin=6
Nus2d  d2d  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw2d  vctl codeb2 d2d  vdd pmos_lvt l=20n nfin=6
Nus3a  d3a  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3a  vctl codeb3 d3a  vdd pmos_lvt l=20n nfin=6
Nus3b  d3b  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3b  vctl codeb3 d3b  vdd pmos_lvt l=20n nfin=6
Nus3c  d3c  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3c  vctl codeb3 d3c  vdd pmos_lvt l=20n nfin=6
Nus3d  d3d  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3d  vctl codeb3 d3d  vdd pmos_lvt l=20n nfin=6
Nus3e  d3e  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3e  vctl codeb3 d3e  vdd pmos_lvt l=20n nfin=6
Nus3f  d3f  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3f  vctl codeb3 d3f  vdd pmos_lvt l=20n nfin=6
Nus3g  d3g  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3g  vctl codeb3 d3g  vdd pmos_lvt l=20n nfin=6
Nus3h  d3h  pbias  vdd  vdd pmos_lvt l=60n nfin=6
Nuw3h  vctl codeb3 d3h  vdd pmos_lvt l=20n nfin=6

* ---------------------------------------------------------------- load resistor
Rdac  vctl  vss  {500*rfac}

* ---------------------------------------------------------------- mid-code replica
* One eighth of Imin plus 7.5 units, (899 + 45) / 8 = 118 fins, into eight times
* the resistor. The RC filter keeps the replica's own noise, which is eight times
* that of vctl in power, out of the ring above 1 MHz.
Nrep  vrep  pbias vdd  vdd pmos_lvt l=60n nfin=118  $ mid-code current over eight
Rrep  vrep  vss  {4k*rfac}                        $ eight times Rdac, same type
Rmid  vrep  vmid {200k*rfac}                      $ filter, 0.8 MHz pole, settles in about 1.5 us
Cmid  vmid  vss  {1p*cfac}

* ---------------------------------------------------------------- wire loads
Cwv     vctl   vss {0.15f*wire*cfac}
Cwrep   vrep   vss {0.15f*wire*cfac}
Cwmid   vmid   vss {0.15f*wire*cfac}
Cwb0    codeb0 vss {0.15f*wire*cfac}
Cwb1    codeb1 vss {0.15f*wire*cfac}
Cwb2    codeb2 vss {0.15f*wire*cfac}
Cwb3    codeb3 vss {0.15f*wire*cfac}
Cwd0a   d0a    vss {0.15f*wire*cfac}
Cwd1a   d1a    vss {0.15f*wire*cfac}
Cwd1b   d1b    vss {0.15f*wire*cfac}
Cwd2a   d2a    vss {0.15f*wire*cfac}
Cwd2b   d2b    vss {0.15f*wire*cfac}
Cwd2c   d2c    vss {0.15f*wire*cfac}
Cwd2d   d2d    vss {0.15f*wire*cfac}
Cwd3a   d3a    vss {0.15f*wire*cfac}
Cwd3b   d3b    vss {0.15f*wire*cfac}
Cwd3c   d3c    vss {0.15f*wire*cfac}
Cwd3d   d3d    vss {0.15f*wire*cfac}
Cwd3e   d3e    vss {0.15f*wire*cfac}
Cwd3f   d3f    vss {0.15f*wire*cfac}
Cwd3g   d3g    vss {0.15f*wire*cfac}
Cwd3h   d3h    vss {0.15f*wire*cfac}

.ends dac

* ----------------------------------------------------------------------------
* dac.sp: 4-bit thermometer current DAC into the control resistor
* ----------------------------------------------------------------------------

.subckt dac code0 code1 code2 code3 pbias vctl vmid vdd vss

* ---------------------------------------------------------------- code inverters
xinv0 vss vdd code0 codeb0 INVx1_ASAP7_75t_R
xinv1 vss vdd code1 codeb1 INVx1_ASAP7_75t_R
xinv2 vss vdd code2 codeb2 INVx1_ASAP7_75t_R
xinv3 vss vdd code3 codeb3 INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- minimum current
Nmin  vctl  pbias vdd  vdd pmos_lvt l=60n nfin=420   $ about 0.72 mA, vctl near 0.36 V at code 0

* ---------------------------------------------------------------- unit sources
* Fifteen equal units, unit k on for codes k and above, so every code step adds
* exactly one unit and the 7-to-8 carry cannot reverse. The units sit at 480 nm,
* where 4.5 uA in 20 fins needs about 0.35 V of gate drive and gm/Id falls to
* about 14 /V, so a unit's threshold spread moves its current less. Their gate
* leakage into the DAC line grows with the area, which the line's 400 kOhm
* filter resistor keeps under 20 uV a code.
Nu1   d1   pbias vdd  vdd pmos_lvt l=480n nfin=20  $ about 4.5 uA, 2.26 mV a code across the resistor
Nu2   d2   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu3   d3   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu4   d4   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu5   d5   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu6   d6   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu7   d7   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu8   d8   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu9   d9   pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu10  d10  pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu11  d11  pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu12  d12  pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu13  d13  pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu14  d14  pbias vdd  vdd pmos_lvt l=480n nfin=20
Nu15  d15  pbias vdd  vdd pmos_lvt l=480n nfin=20

* ---------------------------------------------------------------- thermometer switch tree
* The decode sits in the current path as series and parallel PMOS switches, which
* costs 32 devices against about 80 for static gates. Units 8 to 15 share the
* code3 switch and units 1 to 7 each bypass to vctl on code3; the same split
* repeats on code2, code1 and code0 inside each half. A switch is 6 fins for every
* unit that it carries, so no path drops more than a few mV.
Ns3_d8   vctl codeb3 d8   vdd pmos_lvt l=20n nfin=48
Ns3_d1   vctl codeb3 d1   vdd pmos_lvt l=20n nfin=6
Ns3_d2   vctl codeb3 d2   vdd pmos_lvt l=20n nfin=6
Ns3_d3   vctl codeb3 d3   vdd pmos_lvt l=20n nfin=6
Ns3_d4   vctl codeb3 d4   vdd pmos_lvt l=20n nfin=6
Ns3_d5   vctl codeb3 d5   vdd pmos_lvt l=20n nfin=6
Ns3_d6   vctl codeb3 d6   vdd pmos_lvt l=20n nfin=6
Ns3_d7   vctl codeb3 d7   vdd pmos_lvt l=20n nfin=6

Ns2_d12  d8   codeb2 d12  vdd pmos_lvt l=20n nfin=24
Ns2_d9   d8   codeb2 d9   vdd pmos_lvt l=20n nfin=6
Ns2_d10  d8   codeb2 d10  vdd pmos_lvt l=20n nfin=6
Ns2_d11  d8   codeb2 d11  vdd pmos_lvt l=20n nfin=6
Ns2_d4   vctl codeb2 d4   vdd pmos_lvt l=20n nfin=24
Ns2_d1   vctl codeb2 d1   vdd pmos_lvt l=20n nfin=6
Ns2_d2   vctl codeb2 d2   vdd pmos_lvt l=20n nfin=6
Ns2_d3   vctl codeb2 d3   vdd pmos_lvt l=20n nfin=6

Ns1_d14  d12  codeb1 d14  vdd pmos_lvt l=20n nfin=12
Ns1_d13  d12  codeb1 d13  vdd pmos_lvt l=20n nfin=6
Ns1_d10  d8   codeb1 d10  vdd pmos_lvt l=20n nfin=12
Ns1_d9   d8   codeb1 d9   vdd pmos_lvt l=20n nfin=6
Ns1_d6   d4   codeb1 d6   vdd pmos_lvt l=20n nfin=12
Ns1_d5   d4   codeb1 d5   vdd pmos_lvt l=20n nfin=6
Ns1_d2   vctl codeb1 d2   vdd pmos_lvt l=20n nfin=12
Ns1_d1   vctl codeb1 d1   vdd pmos_lvt l=20n nfin=6

Ns0_d15  d14  codeb0 d15  vdd pmos_lvt l=20n nfin=6
Ns0_d13  d12  codeb0 d13  vdd pmos_lvt l=20n nfin=6
Ns0_d11  d10  codeb0 d11  vdd pmos_lvt l=20n nfin=6
Ns0_d9   d8   codeb0 d9   vdd pmos_lvt l=20n nfin=6
Ns0_d7   d6   codeb0 d7   vdd pmos_lvt l=20n nfin=6
Ns0_d5   d4   codeb0 d5   vdd pmos_lvt l=20n nfin=6
Ns0_d3   d2   codeb0 d3   vdd pmos_lvt l=20n nfin=6
Ns0_d1   vctl codeb0 d1   vdd pmos_lvt l=20n nfin=6

* ---------------------------------------------------------------- load resistor
Rdac  vctl  vss  {500*rfac}

* ---------------------------------------------------------------- mid-code replica
* One eighth of Imin plus 7.5 units into eight times the resistor. A unit at
* 480 nm carries what about 2.7 fins at 60 nm carry, so (420 + 20) / 8 = 55 fins.
* The RC filter keeps the replica's own noise, which is eight times that of vctl
* in power, out of the ring above 1 MHz.
Nrep  vrep  pbias vdd  vdd pmos_lvt l=60n nfin=55    $ mid-code current over eight
Rrep  vrep  vss  {4k*rfac}                        $ eight times Rdac, same type
Rmid  vrep  vmid {50k*rfac}                       $ filter, 0.8 MHz pole, settles in about 1.5 us
Cmid  vmid  vss  {4p*cfac}                        $ four times the capacitor for a quarter of the resistor's noise

* ---------------------------------------------------------------- wire loads
Cwv     vctl   vss {0.15f*wire*cfac}
Cwrep   vrep   vss {0.15f*wire*cfac}
Cwmid   vmid   vss {0.15f*wire*cfac}
Cwb0    codeb0 vss {0.15f*wire*cfac}
Cwb1    codeb1 vss {0.15f*wire*cfac}
Cwb2    codeb2 vss {0.15f*wire*cfac}
Cwb3    codeb3 vss {0.15f*wire*cfac}
Cwd1    d1     vss {0.15f*wire*cfac}
Cwd2    d2     vss {0.15f*wire*cfac}
Cwd3    d3     vss {0.15f*wire*cfac}
Cwd4    d4     vss {0.15f*wire*cfac}
Cwd5    d5     vss {0.15f*wire*cfac}
Cwd6    d6     vss {0.15f*wire*cfac}
Cwd7    d7     vss {0.15f*wire*cfac}
Cwd8    d8     vss {0.15f*wire*cfac}
Cwd9    d9     vss {0.15f*wire*cfac}
Cwd10   d10    vss {0.15f*wire*cfac}
Cwd11   d11    vss {0.15f*wire*cfac}
Cwd12   d12    vss {0.15f*wire*cfac}
Cwd13   d13    vss {0.15f*wire*cfac}
Cwd14   d14    vss {0.15f*wire*cfac}
Cwd15   d15    vss {0.15f*wire*cfac}

.ends dac

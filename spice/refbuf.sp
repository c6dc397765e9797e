* ----------------------------------------------------------------------------
* refbuf.sp: reference clock buffer for the detectors
* ----------------------------------------------------------------------------

* Same two stages as div16_fb, so ref and fb reach the detectors with equal
* edges. Only the rising edge is timed, through nr1 and npr2.

.subckt refbuf ref_in ref vdd vss

* ---------------------------------------------------------------- stages
Nr1   mid  ref_in vss vss nmos_lvt l=20n nfin=4   $ times the edge, 12.5 mV sigma
Npr1  mid  ref_in vdd vdd pmos_lvt l=20n nfin=4   $ same as nr1, switching point near vdd/2
Npr2  ref  mid    vdd vdd pmos_lvt l=20n nfin=12  $ times the edge, PFD, BBPD, logic and 1 fF
Nr2   ref  mid    vss vss nmos_lvt l=20n nfin=12  $ same as npr2

* ---------------------------------------------------------------- wire loads
cref_in ref_in vss {0.15f*wire*cfac}
cmid    mid    vss {0.15f*wire*cfac}
cref    ref    vss {1f*wire*cfac}

.ends refbuf

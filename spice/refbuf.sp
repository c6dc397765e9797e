* ----------------------------------------------------------------------------
* refbuf.sp: reference clock buffer for the detectors
* ----------------------------------------------------------------------------
* Same two stages as the divider's fb stage, so ref and fb reach the
* detectors with equal edges and the settled phase does not move with the
* corner. Hand-sized lvt devices keep the two paths' mismatch at about
* 0.6 ps in one sigma at ss, a quarter of the BBPD's own.

.subckt refbuf ref_in ref vdd vss

* ---------------------------------------------------------------- stages
Nr1   mid  ref_in vss vss nmos_lvt l=20n nfin=6   $ times the edge, 10 mV sigma
Npr1  mid  ref_in vdd vdd pmos_lvt l=20n nfin=6   $ same as nr1, switching point near vdd/2
Npr2  ref  mid    vdd vdd pmos_lvt l=20n nfin=18  $ times the edge, PFD, BBPD, logic and 1 fF
Nr2   ref  mid    vss vss nmos_lvt l=20n nfin=18  $ same as npr2

* ---------------------------------------------------------------- wire loads
cref_in ref_in vss {0.15f*wire*cfac}
cmid    mid    vss {0.15f*wire*cfac}
cref    ref    vss {1f*wire*cfac}

.ends refbuf

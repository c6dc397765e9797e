* ----------------------------------------------------------------------------
* refbuf.sp: reference clock buffer for the detectors
* ----------------------------------------------------------------------------

.subckt refbuf ref_in ref vdd vss

* ---------------------------------------------------------------- buffers
xbuf1 vss vdd ref_in mid BUFx2_ASAP7_75t_R  $ small input load on the reference route
xbuf2 vss vdd mid    ref BUFx6f_ASAP7_75t_R $ under 20 ps at ss even with doubled wires

* ---------------------------------------------------------------- wire loads
cref_in ref_in vss {0.15f*wire*cfac}
cmid    mid    vss {0.15f*wire*cfac}
cref    ref    vss {1f*wire*cfac}

.ends refbuf

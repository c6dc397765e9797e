* pfd.sp: placeholder until the block is designed

.subckt pfd ref fb up upb dn dnb vdd vss
rplace vdd vss 1g
.ends pfd

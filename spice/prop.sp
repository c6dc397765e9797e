* prop.sp: placeholder until the block is designed

.subckt prop up upb dn dnb en gain0 gain1 pbias nbias vctl vdd vss
rplace vdd vss 1g
.ends prop

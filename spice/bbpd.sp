* bbpd.sp: placeholder until the block is designed

.subckt bbpd ref fb bb vdd vss
rplace vdd vss 1g
.ends bbpd

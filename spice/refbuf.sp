* refbuf.sp: placeholder until the block is designed

.subckt refbuf ref_in ref vdd vss
rplace vdd vss 1g
.ends refbuf

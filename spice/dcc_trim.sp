* dcc_trim.sp: placeholder until the block is designed

.subckt dcc_trim ck code0 code1 code2 code3 code4 code5 cko vdd vss
rplace vdd vss 1g
.ends dcc_trim

* dac.sp: placeholder until the block is designed

.subckt dac code0 code1 code2 code3 pbias vctl vdd vss
rplace vdd vss 1g
.ends dac

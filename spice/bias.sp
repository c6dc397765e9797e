* bias.sp: placeholder until the block is designed

.subckt bias en settle nbias_ring pbias_dac pbias_prop nbias_prop vdd vss
rplace vdd vss 1g
.ends bias

* div16.sp: placeholder until the block is designed

.subckt div16 ck rst fb div2 vdd vss
rplace vdd vss 1g
.ends div16

* clkbuf.sp: placeholder until the block is designed

.subckt clkbuf cko clk_out vdd vss
rplace vdd vss 1g
.ends clkbuf

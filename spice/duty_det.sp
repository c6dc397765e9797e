* duty_det.sp: placeholder until the block is designed

.subckt duty_det clk_out swap sclk cmp vdd vss
rplace vdd vss 1g
.ends duty_det

trial
vsup vdd 0 {vdd}
x1 0 vdd 0 b1 INVx1_ASAP7_75t_R
x2 0 vdd 0 b2 INVx2_ASAP7_75t_R
x3 0 vdd 0 b3 INVx3_ASAP7_75t_R
x4 0 vdd 0 b4 BUFx2_ASAP7_75t_R
x5 0 vdd 0 0 b5 NAND2xp5_ASAP7_75t_R
x6 0 vdd 0 0 b6 XOR2xp5_ASAP7_75t_R
x7 0 vdd 0 b7 INVx4_ASAP7_75t_R
x8 0 vdd 0 b8 BUFx4_ASAP7_75t_R
x9 0 vdd 0 0 b9 NAND2x1_ASAP7_75t_R
x10 0 vdd 0 0 b10 XNOR2xp5_ASAP7_75t_R
x11 0 vdd 0 b11 INVxp67_ASAP7_75t_R
.control
op
.endc
.end

// ----------------------------------------------------------------------------
// tb_modulator_mean.sv: mean modulator code against acc/1024
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_modulator_mean;

  localparam int  CYCLES     = 4096;
  localparam int  SETTLE     = 16;
  localparam real TOLERANCE  = 0.01;
  localparam int  LFSR_STEPS = 65535;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:0] acc = 14'd7680;
  logic [3:0]  code;
  int          errors = 0;

  ustrel_modulator dut (
      .clk   (clk),
      .rst_n (rst_n),
      .acc   (acc),
      .code  (code)
  );

  always #1 clk = ~clk;

  task automatic fail(input string what);
    errors++;
    if (errors <= 10) $display("FAIL %s", what);
  endtask

  // Mean code at one fixed input
  task automatic check_mean(input int value);
    longint total;
    real    mean, expected;
    int     lowest, highest;
    acc = value[13:0];
    repeat (SETTLE) @(negedge clk);
    total   = 0;
    lowest  = 15;
    highest = 0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      if (^code === 1'bx) fail($sformatf("unknown code at acc %0d", value));
      total  += code;
      lowest  = (code < lowest)  ? code : lowest;
      highest = (code > highest) ? code : highest;
    end
    mean     = real'(total) / CYCLES;
    expected = value / 1024.0;
    $display("acc %5d  mean %8.5f  expected %8.5f  codes %0d to %0d",
             value, mean, expected, lowest, highest);
    if (mean - expected > TOLERANCE || expected - mean > TOLERANCE)
      fail($sformatf("mean %f at acc %0d, expected %f", mean, value, expected));
    if (highest - lowest > 2)
      fail($sformatf("codes %0d to %0d at acc %0d", lowest, highest, value));
    if (value == 0 && highest != 0)
      fail($sformatf("code %0d at acc 0", highest));
    if (value == 15360 && lowest != 15)
      fail($sformatf("code %0d at acc 15360", lowest));
  endtask

  // Inputs above full scale saturate at code 15
  task automatic check_overrange(input int value);
    acc = value[13:0];
    repeat (SETTLE) @(negedge clk);
    for (int cycle = 0; cycle < 256; cycle++) begin
      @(negedge clk);
      if (code != 15) fail($sformatf("code %0d at acc %0d", code, value));
    end
  endtask

  // Dither register runs through every non-zero state
  task automatic check_lfsr;
    logic [15:0] seed;
    int          period;
    seed   = dut.lfsr;
    period = 0;
    do begin
      @(negedge clk);
      period++;
      if (dut.lfsr == 16'd0) fail("LFSR reached the all-zero state");
    end while (dut.lfsr != seed && period <= LFSR_STEPS);
    if (period != LFSR_STEPS)
      fail($sformatf("LFSR period %0d, expected %0d", period, LFSR_STEPS));
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    check_mean(0);
    check_mean(512);
    check_mean(7680);
    check_mean(15000);
    check_mean(15360);
    check_mean(1);
    check_mean(7000);
    check_mean(10923);
    check_mean(15359);
    check_mean(512);
    check_overrange(16383);
    check_lfsr;

    if (errors == 0) $display("PASS modulator_mean");
    $finish;
  end

endmodule

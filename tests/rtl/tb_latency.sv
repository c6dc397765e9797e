// ----------------------------------------------------------------------------
// tb_latency.sv: integral path latency, step sizes and load
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_latency;

  localparam realtime DETECTOR_DELAY = 0.01;
  localparam realtime LATE_IN_CYCLE  = 1.97;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bb = 1'b0;
  logic        hold = 1'b0;
  logic        track = 1'b0;
  logic        load = 1'b0;
  logic [13:0] load_value = 14'd0;
  logic [3:0]  dac_code;
  logic [13:0] acc;
  int          errors = 0;

  ustrel_integral dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .bb         (bb),
      .hold       (hold),
      .track      (track),
      .load       (load),
      .load_value (load_value),
      .dac_code   (dac_code),
      .acc        (acc)
  );

  always #1 clk = ~clk;

  task automatic fail(input string what);
    errors++;
    if (errors <= 10) $display("FAIL %s", what);
  endtask

  // Outputs are checked early and late in the cycle to catch a wrong edge
  task automatic expect_outputs(input string step, input int value, input int code);
    for (int check = 0; check < 2; check++) begin
      if (check > 0) #(LATE_IN_CYCLE - DETECTOR_DELAY);
      if (acc !== value[13:0] || (code >= 0 && dac_code !== code[3:0]))
        fail($sformatf("%s at %0t: acc %0d dac_code %0d, expected %0d %0d",
                       step, $realtime, acc, dac_code, value, code));
    end
  endtask

  // Inputs change just after the rising edge, as a detector output would
  task automatic edge_then(input logic next_bb, input logic next_hold,
                           input logic next_track, input logic next_load,
                           input int next_value);
    @(posedge clk);
    #(DETECTOR_DELAY);
    bb         = next_bb;
    hold       = next_hold;
    track      = next_track;
    load       = next_load;
    load_value = next_value[13:0];
  endtask

  // Reset is asserted by an edge before the first clock, so it acts asynchronously
  initial begin
    #0.1 rst_n = 1'b0;
    #0.4 if (acc !== 14'd7680 || dac_code !== 4'd7)
      fail($sformatf("reset: acc %0d dac_code %0d", acc, dac_code));
    rst_n = 1'b1;

    // One cycle from acc to dac_code
    edge_then(1'b0, 1'b1, 1'b0, 1'b1, 0);
    edge_then(1'b0, 1'b1, 1'b0, 1'b0, 0);      expect_outputs("loaded zero", 0, -1);
    repeat (4) edge_then(1'b0, 1'b1, 1'b0, 1'b0, 0);
    expect_outputs("held at zero", 0, 0);
    edge_then(1'b0, 1'b1, 1'b0, 1'b1, 15360);
    edge_then(1'b0, 1'b1, 1'b0, 1'b0, 0);      expect_outputs("loaded full scale", 15360, 0);
    edge_then(1'b0, 1'b1, 1'b0, 1'b0, 0);      expect_outputs("code follows", 15360, 15);

    // One cycle from decision to acc
    edge_then(1'b0, 1'b1, 1'b0, 1'b1, 5120);
    edge_then(1'b0, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("loaded 5120", 5120, -1);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("old decision used", 5112, -1);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("new decision used", 5120, -1);
    edge_then(1'b0, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("start gain step", 5128, -1);
    edge_then(1'b0, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("tracking step down", 5120, -1);
    edge_then(1'b1, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("tracking step down", 5112, -1);
    edge_then(1'b1, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("tracking step up", 5120, -1);

    // Raised after 24 cycles of one sign, halved at each change of bb
    edge_then(1'b1, 1'b0, 1'b0, 1'b1, 5120);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("loaded again", 5120, -1);
    repeat (24) edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);
    expect_outputs("start gain run", 5312, -1);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("raised step", 5376, -1);
    edge_then(1'b0, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("raised step", 5440, -1);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("step at the change", 5376, -1);
    edge_then(1'b0, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("halved step", 5408, -1);
    edge_then(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_outputs("quartered step", 5392, -1);
    edge_then(1'b1, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("back at the start gain", 5400, -1);
    edge_then(1'b1, 1'b0, 1'b1, 1'b0, 0);      expect_outputs("tracking step", 5408, -1);

    if (errors == 0) $display("PASS latency");
    $finish;
  end

endmodule

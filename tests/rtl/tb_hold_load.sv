// ----------------------------------------------------------------------------
// tb_hold_load.sv: accumulator steps, hold, load and reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_hold_load;

  localparam logic [7:0] KI_ACQUIRE = 8'd40;
  localparam logic [7:0] KI_TRACK   = 8'd3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b0;
  logic        hold = 1'b0;
  logic        track = 1'b0;
  logic        load = 1'b0;
  logic [13:0] load_value = 14'd0;
  logic [13:0] acc;
  logic        at_low;
  logic        at_high;
  int          errors = 0;

  ustrel_accumulator dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .bb         (bb),
      .hold       (hold),
      .ki         (track ? KI_TRACK : KI_ACQUIRE),
      .load       (load),
      .load_value (load_value),
      .acc        (acc),
      .at_low     (at_low),
      .at_high    (at_high)
  );

  always #1 clk = ~clk;

  task automatic fail(input string what);
    errors++;
    if (errors <= 10) $display("FAIL %s", what);
  endtask

  task automatic expect_state(input string step, input int value,
                              input logic low, input logic high);
    if (acc !== value[13:0] || at_low !== low || at_high !== high)
      fail($sformatf("%s: acc %0d at_low %b at_high %b, expected %0d %b %b",
                     step, acc, at_low, at_high, value, low, high));
  endtask

  // Apply inputs between edges, then take one edge
  task automatic cycle(input logic next_bb, input logic next_hold,
                       input logic next_track, input logic next_load,
                       input int next_value);
    bb         = next_bb;
    hold       = next_hold;
    track      = next_track;
    load       = next_load;
    load_value = next_value[13:0];
    @(negedge clk);
  endtask

  initial begin
    @(negedge clk);
    expect_state("reset", 7680, 1'b0, 1'b0);
    rst_n = 1'b1;

    // Steps in each mode
    cycle(1'b1, 1'b0, 1'b0, 1'b0, 0);  expect_state("acquire up",   7720, 1'b0, 1'b0);
    cycle(1'b1, 1'b0, 1'b0, 1'b0, 0);  expect_state("acquire up",   7760, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 0);  expect_state("acquire down", 7720, 1'b0, 1'b0);
    cycle(1'b1, 1'b0, 1'b1, 1'b0, 0);  expect_state("track up",     7723, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b1, 1'b0, 0);  expect_state("track down",   7720, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b1, 1'b0, 0);  expect_state("track down",   7717, 1'b0, 1'b0);

    // Hold ignores bb and track
    for (int i = 0; i < 50; i++) begin
      cycle(i[0], 1'b1, i[1], 1'b0, 0);
      expect_state("hold", 7717, 1'b0, 1'b0);
    end

    // Load wins over hold and bb
    cycle(1'b1, 1'b1, 1'b0, 1'b1, 1234);   expect_state("load over hold", 1234, 1'b0, 1'b0);
    cycle(1'b1, 1'b0, 1'b0, 1'b1, 4321);   expect_state("load over bb",   4321, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 4321);   expect_state("load repeated",  4321, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 9999);   expect_state("load released",  4281, 1'b0, 1'b0);

    // Loads at and beyond the ends
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 16383);  expect_state("load over range", 15360, 1'b0, 1'b1);
    cycle(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_state("up at the clamp", 15360, 1'b0, 1'b1);
    cycle(1'b1, 1'b0, 1'b0, 1'b1, 15350);  expect_state("load near top",   15350, 1'b0, 1'b0);
    cycle(1'b1, 1'b0, 1'b0, 1'b0, 0);      expect_state("step to clamp",   15360, 1'b0, 1'b1);
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 0);      expect_state("load zero",       0,     1'b1, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 0);      expect_state("down at clamp",   0,     1'b1, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 20);     expect_state("load near zero",  20,    1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 0);      expect_state("step to zero",    0,     1'b1, 1'b0);
    cycle(1'b1, 1'b0, 1'b1, 1'b0, 0);      expect_state("leave zero",      3,     1'b0, 1'b0);

    // Reset acts without a clock edge
    #0.5 rst_n = 1'b0;
    #0.1 expect_state("asynchronous reset", 7680, 1'b0, 1'b0);
    @(negedge clk);
    cycle(1'b1, 1'b0, 1'b0, 1'b1, 100);    expect_state("load in reset", 7680, 1'b0, 1'b0);

    if (errors == 0) $display("PASS hold_load");
    $finish;
  end

endmodule

// ----------------------------------------------------------------------------
// tb_reset.sv: ustrel_ctrl outputs known after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

  localparam int RESET_CYCLES = 4;
  localparam int CHECK_CYCLES = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb_clk = 1'b0;
  logic        bb = 1'b0;
  logic        duty_cmp = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [30:0] band_therm;
  logic [3:0]  dac_code;
  logic [5:0]  dcc_code;
  logic [1:0]  prop_gain;
  logic        dcc_swap;
  logic        sclk;
  logic        bias_en;
  logic        bias_settle;
  logic        ring_en;
  logic        prop_en;
  logic        locked;
  logic        lol;
  logic        ready;
  logic        fail;
  int          errors = 0;
  int          checks = 0;

  ustrel_ctrl dut (.*);

  // Reference at 250 MHz, fb_clk unrelated to it
  always #2 clk = ~clk;
  always #2.13 fb_clk = ~fb_clk;

  task automatic check_outputs(input string when);
    logic [111:0] outputs;
    outputs = {reg_rdata, band_therm, dac_code, dcc_code, prop_gain, dcc_swap, sclk,
               bias_en, bias_settle, ring_en, prop_en, locked, lol, ready, fail};
    checks++;
    if ($isunknown(outputs)) begin
      errors++;
      if (errors <= 10)
        $display("FAIL %s: unknown output at %0t ns, band %b dac %b dcc %b rdata %b (addr %0d)",
                 when, $time, band_therm, dac_code, dcc_code, reg_rdata, reg_addr);
    end
  endtask

  initial begin
    // Inside reset, every read address
    repeat (RESET_CYCLES) @(posedge clk);
    for (int address = 0; address < 16; address++) begin
      @(negedge clk);
      reg_addr = address[3:0];
      #0.5 check_outputs("in reset");
    end

    // After release, reading every address in turn
    @(negedge clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge clk);
      reg_addr = cycle[3:0];
      bb = cycle[0];
      #0.5 check_outputs("after reset");
    end

    if (!bias_en)
      begin errors++; $display("FAIL bias_en still low %0d cycles after reset", CHECK_CYCLES); end
    if (errors == 0 && checks == 16 + CHECK_CYCLES)
      $display("PASS reset");
    else
      $display("FAIL %0d of %0d checks", errors, checks);
    $finish;
  end

endmodule

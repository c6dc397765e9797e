// ----------------------------------------------------------------------------
// tb_clamp.sv: integral path held at both clamps
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_clamp;

  localparam int ACC_MAX = 15360;
  localparam int KI      = 64;
  localparam int KI_LOW  = 8;
  localparam int RUN     = 24;
  localparam int CYCLES  = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b1;
  logic [3:0]  dac_code;
  logic [13:0] acc;
  int          errors = 0;
  int          level = 0;
  int          run = 0;
  logic        bb_last = 1'b0;

  ustrel_integral dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .bb         (bb),
      .hold       (1'b0),
      .track      (1'b0),
      .load       (1'b0),
      .load_value (14'd0),
      .dac_code   (dac_code),
      .acc        (acc)
  );

  always #1 clk = ~clk;

  task automatic fail(input string what);
    errors++;
    if (errors <= 10) $display("FAIL %s", what);
  endtask

  // One run at a clamp, sampled between edges
  // A first-order modulator on a ramp steps back by one code now and then, so
  // a fall is an error only when it goes below the running extreme minus one
  // (a wrap) or happens after acc has reached its clamp.
  // The gain follows the schedule: the low KI at the start, the full KI after
  // RUN edges of one sign, halved at each change of bb.
  function automatic int scheduled_ki();
    int ki;
    ki = (level == 0) ? KI_LOW : KI >> (level - 1);
    return (ki < KI_LOW) ? KI_LOW : ki;
  endfunction

  task automatic schedule_edge(input logic decision);
    if (decision == bb_last) begin
      if (run == RUN - 1) level = 1;
      if (run != RUN) run++;
    end else begin
      run = 0;
      if (level == 3) level = 0;
      else if (level != 0) level++;
    end
    bb_last = decision;
  endtask

  task automatic run_to_clamp(input logic rising);
    int previous_acc, previous_code, extreme_code, clamp_cycles, expected_step, ki;
    bit reached;
    previous_acc  = acc;
    previous_code = dac_code;
    extreme_code  = dac_code;
    clamp_cycles  = 0;
    reached       = 1'b0;
    bb = rising;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      if (^acc === 1'bx || ^dac_code === 1'bx)
        fail($sformatf("unknown output at cycle %0d", cycle));
      if (acc > ACC_MAX)
        fail($sformatf("acc %0d above %0d at cycle %0d", acc, ACC_MAX, cycle));
      if (dac_code > 15)
        fail($sformatf("dac_code %0d above 15 at cycle %0d", dac_code, cycle));

      // acc moves by the scheduled KI until it meets the clamp
      ki = scheduled_ki();
      schedule_edge(rising);
      if (rising) expected_step = (previous_acc + ki > ACC_MAX) ? ACC_MAX - previous_acc : ki;
      else        expected_step = (previous_acc < ki) ? -previous_acc : -ki;
      if (int'(acc) - previous_acc != expected_step)
        fail($sformatf("acc stepped %0d to %0d at cycle %0d, expected a step of %0d",
                       previous_acc, acc, cycle, expected_step));

      // dac_code follows without a wrap
      if (dac_code > previous_code + 1 || dac_code + 1 < previous_code)
        fail($sformatf("dac_code jumped %0d to %0d at cycle %0d", previous_code, dac_code, cycle));
      if (rising && dac_code + 1 < extreme_code)
        fail($sformatf("dac_code fell to %0d after %0d at cycle %0d", dac_code, extreme_code, cycle));
      if (!rising && dac_code > extreme_code + 1)
        fail($sformatf("dac_code rose to %0d after %0d at cycle %0d", dac_code, extreme_code, cycle));
      if (clamp_cycles >= 2 && dac_code != (rising ? 15 : 0))
        fail($sformatf("dac_code %0d at the clamp at cycle %0d", dac_code, cycle));

      if (rising) extreme_code = (dac_code > extreme_code) ? dac_code : extreme_code;
      else        extreme_code = (dac_code < extreme_code) ? dac_code : extreme_code;
      if (acc == (rising ? ACC_MAX : 0)) begin
        reached = 1'b1;
        clamp_cycles++;
      end
      previous_acc  = acc;
      previous_code = dac_code;
    end
    if (!reached)
      fail($sformatf("acc never reached the %s clamp", rising ? "high" : "low"));
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    if (acc !== 14'd7680) fail($sformatf("acc %0d out of reset, expected 7680", acc));

    run_to_clamp(1'b1);
    run_to_clamp(1'b0);

    if (errors == 0) $display("PASS clamp");
    $finish;
  end

endmodule

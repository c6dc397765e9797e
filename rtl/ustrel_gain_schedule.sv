// ----------------------------------------------------------------------------
// ustrel_gain_schedule.sv: integral gain of each reference cycle
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_gain_schedule (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       hold,
    input  logic       track,
    input  logic       load,
    input  logic [7:0] ki_acquire,
    input  logic [7:0] ki_track,
    output logic [7:0] ki
);

  localparam logic [4:0] RUN_LIMIT = 5'd24;
  localparam logic [1:0] STEPS     = 2'd3;

  logic [1:0] step;
  logic [4:0] run;
  logic       bb_last;
  logic [7:0] ki_scheduled;

  // Gain of this cycle
  // Step 0 is the tracking KI, step 1 the acquisition KI and each later step
  // halves it, never below the tracking KI.
  assign ki_scheduled = (step == 2'd0) ? ki_track : (ki_acquire >> (step - 2'd1));
  assign ki = (track || ki_scheduled < ki_track) ? ki_track : ki_scheduled;

  // Each acquisition starts low and is raised only after bb has held one sign
  // for RUN_LIMIT cycles, longer than the proportional path takes to pull in a
  // start phase, so a phase error alone never winds the integral up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= 2'd0;
      run     <= 5'd0;
      bb_last <= 1'b0;
    end else if (load || track) begin
      step    <= 2'd0;
      run     <= 5'd0;
      bb_last <= bb;
    end else if (!hold) begin
      bb_last <= bb;
      if (bb == bb_last) begin
        if (run == RUN_LIMIT - 5'd1)
          step <= 2'd1;
        if (run != RUN_LIMIT)
          run <= run + 5'd1;
      end else begin
        run <= 5'd0;
        if (step == STEPS)
          step <= 2'd0;
        else if (step != 2'd0)
          step <= step + 2'd1;
      end
    end
  end

endmodule

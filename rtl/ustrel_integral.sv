// ----------------------------------------------------------------------------
// ustrel_integral.sv: integral path from bang-bang decision to DAC code
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_integral (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        hold,
    input  logic        track,
    input  logic        load,
    input  logic [13:0] load_value,
    output logic [3:0]  dac_code,
    output logic [13:0] acc
);

  localparam logic [7:0] KI_ACQUIRE = 8'd64;
  localparam logic [7:0] KI_TRACK   = 8'd8;

  logic [7:0] ki;
  logic       at_low;
  logic       at_high;

  // The loop decks drive track low through acquisition, as the sequencer
  // does, so the gain comes from the schedule alone.
  ustrel_gain_schedule schedule (
      .clk        (clk),
      .rst_n      (rst_n),
      .bb         (bb),
      .hold       (hold),
      .track      (track),
      .load       (load),
      .ki_acquire (KI_ACQUIRE),
      .ki_track   (KI_TRACK),
      .ki         (ki)
  );

  // The detector decides on the same rising edge of clk, so the edge that
  // updates acc samples the decision of the previous edge (one cycle of
  // latency). Keep bb unregistered here to avoid a second cycle. The detector
  // output must change after this edge, which is a hold check on bb.
  ustrel_accumulator accumulator (
      .clk        (clk),
      .rst_n      (rst_n),
      .bb         (bb),
      .hold       (hold),
      .ki         (ki),
      .load       (load),
      .load_value (load_value),
      .acc        (acc),
      .at_low     (at_low),
      .at_high    (at_high)
  );

  // The code register adds one more cycle between acc and dac_code
  ustrel_modulator modulator (
      .clk   (clk),
      .rst_n (rst_n),
      .acc   (acc),
      .code  (dac_code)
  );

endmodule

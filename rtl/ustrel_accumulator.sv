// ----------------------------------------------------------------------------
// ustrel_accumulator.sv: clamped integral accumulator of bang-bang decisions
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        hold,
    input  logic [7:0]  ki,
    input  logic        load,
    input  logic [13:0] load_value,
    output logic [13:0] acc,
    output logic        at_low,
    output logic        at_high
);

  localparam logic [13:0] ACC_MAX   = 14'd15360;
  localparam logic [13:0] ACC_RESET = 14'd7680;

  logic [14:0] raised;
  logic [13:0] up_value;
  logic [13:0] down_value;
  logic [13:0] loaded_value;
  logic [13:0] acc_next;

  // Steps clamped at both ends
  // A load above full scale is clamped too, so the modulator never needs code 16.
  assign raised       = {1'b0, acc} + {7'd0, ki};
  assign up_value     = (raised > {1'b0, ACC_MAX}) ? ACC_MAX : raised[13:0];
  assign down_value   = (acc < {6'd0, ki}) ? 14'd0 : acc - {6'd0, ki};
  assign loaded_value = (load_value > ACC_MAX) ? ACC_MAX : load_value;

  always_comb begin
    if (load)
      acc_next = loaded_value;
    else if (hold)
      acc_next = acc;
    else if (bb)
      acc_next = up_value;
    else
      acc_next = down_value;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      acc <= ACC_RESET;
    else
      acc <= acc_next;
  end

  // Clamp flags
  assign at_low  = (acc == 14'd0);
  assign at_high = (acc == ACC_MAX);

endmodule

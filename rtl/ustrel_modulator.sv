// ----------------------------------------------------------------------------
// ustrel_modulator.sv: first-order delta-sigma from 14 to 4 bits
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] acc,
    output logic [3:0]  code
);

  // Code 7 out of reset matches the accumulator's reset value of 7.5 codes
  localparam logic [15:0] LFSR_SEED  = 16'hACE1;
  localparam logic [3:0]  CODE_RESET = 4'd7;

  logic [15:0]        lfsr;
  logic               feedback;
  logic [9:0]         residue;
  logic signed [15:0] sum;

  // Dither source, x^16 + x^14 + x^13 + x^11 + 1
  assign feedback = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];

  // The dither is the first difference of one LFSR bit (lfsr[1] is the
  // previous lfsr[0]), so it adds no mean and at acc = 0 the code stays at 0.
  assign sum = $signed({2'b00, acc}) + $signed({6'd0, residue})
             + $signed({15'd0, lfsr[0]}) - $signed({15'd0, lfsr[1]});

  // Quantiser with saturation at both ends
  // Only acc = 0 can go negative and only acc >= 15360 can reach 16 codes, so
  // clamping the residue there leaves the mean of every other input exact.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr    <= LFSR_SEED;
      residue <= 10'd0;
      code    <= CODE_RESET;
    end else begin
      lfsr <= {lfsr[14:0], feedback};
      if (sum[15]) begin
        code    <= 4'd0;
        residue <= 10'd0;
      end else if (sum[14]) begin
        code    <= 4'd15;
        residue <= 10'd1023;
      end else begin
        code    <= sum[13:10];
        residue <= sum[9:0];
      end
    end
  end

endmodule

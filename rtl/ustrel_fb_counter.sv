// ----------------------------------------------------------------------------
// ustrel_fb_counter.sv: fb_clk edge count carried into the clk domain
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_fb_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    output logic [11:0] count
);

  logic [11:0] fb_binary;
  logic [11:0] fb_binary_next;
  logic [11:0] fb_gray;
  logic [11:0] gray_first;
  logic [11:0] gray_second;
  logic [11:0] count_next;

  // Gray counter in the fb_clk domain
  // Only one bit of fb_gray changes a cycle, so a sample taken in the clk
  // domain is either the old or the new value, never a mix.
  assign fb_binary_next = fb_binary + 12'd1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= 12'd0;
      fb_gray   <= 12'd0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end
  end

  // Two-flop synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first  <= 12'd0;
      gray_second <= 12'd0;
    end else begin
      gray_first  <= fb_gray;
      gray_second <= gray_first;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < 12; i++)
      count_next[i] = ^(gray_second >> i);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= 12'd0;
    else
      count <= count_next;
  end

endmodule

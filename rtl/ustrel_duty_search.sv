// ----------------------------------------------------------------------------
// ustrel_duty_search.sv: chopped binary search of the duty trim code
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_duty_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       duty_cmp,
    output logic [5:0] code,
    output logic       swap,
    output logic       sclk,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [5:0] first_code,
    output logic [5:0] second_code
);

  // The detector's average settles to 0.1 % in 101 ns at the slow corner.
  // 32 reference cycles (85 ns at 375 MHz) leave 0.3 % of a code change
  // there, under a fifth of one code.
  localparam logic [5:0] SETTLE_CYCLES = 6'd32;
  localparam logic [5:0] SCLK_CYCLES   = 6'd3;
  localparam logic [5:0] NEUTRAL_CODE  = 6'd32;

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} step_t;

  step_t      step;
  logic [5:0] timer;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic       cmp_sample;
  logic [5:0] kept;
  logic [6:0] code_sum;
  logic       at_limit;

  // cmp = 1 means the duty is above 50 %, so the trial bit is dropped
  assign kept     = cmp_sample ? (trial & ~(6'd1 << bit_index)) : trial;
  assign code_sum = {1'b0, first_code} + {1'b0, kept} + 7'd1;
  assign at_limit = (kept == 6'd0) || (kept == 6'd63);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp_sample <= 1'b0;
    else
      cmp_sample <= duty_cmp;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      timer       <= 6'd0;
      bit_index   <= 3'd5;
      trial       <= NEUTRAL_CODE;
      code        <= NEUTRAL_CODE;
      swap        <= 1'b0;
      sclk        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      first_code  <= 6'd0;
      second_code <= 6'd0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        step <= IDLE;
        sclk <= 1'b0;
        swap <= 1'b0;
      end else if (start) begin
        step      <= SETTLE;
        timer     <= SETTLE_CYCLES - 6'd1;
        bit_index <= 3'd5;
        trial     <= NEUTRAL_CODE;
        code      <= NEUTRAL_CODE;
        swap      <= 1'b0;
        fail      <= 1'b0;
      end else begin
        case (step)
          IDLE: ;

          // One sclk pulse a decision, read while sclk is still high
          SETTLE: begin
            timer <= timer - 6'd1;
            if (timer == SCLK_CYCLES)
              sclk <= 1'b1;
            if (timer == 6'd0)
              step <= DECIDE;
          end

          DECIDE: begin
            sclk  <= 1'b0;
            step  <= SETTLE;
            timer <= SETTLE_CYCLES - 6'd1;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              trial     <= kept | (6'd1 << (bit_index - 3'd1));
              code      <= kept | (6'd1 << (bit_index - 3'd1));
            end else if (!swap) begin
              first_code <= kept;
              fail       <= at_limit;
              swap       <= 1'b1;
              bit_index  <= 3'd5;
              trial      <= NEUTRAL_CODE;
              code       <= NEUTRAL_CODE;
            end else begin
              second_code <= kept;
              fail        <= fail || at_limit;
              swap        <= 1'b0;
              code        <= code_sum[6:1];
              step        <= IDLE;
              done        <= 1'b1;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  assign busy = (step != IDLE);

endmodule

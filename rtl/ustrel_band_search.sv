// ----------------------------------------------------------------------------
// ustrel_band_search.sv: binary band search by counting fb_clk
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] fb_count,
    output logic [4:0]  band,
    output logic [13:0] hold_value,
    output logic        counting,
    output logic        done,
    output logic        out_of_reach,
    output logic [11:0] last_count
);

  localparam logic [8:0]  SETTLE_CYCLES = 9'd8;
  localparam logic [8:0]  SHORT_COUNT   = 9'd32;
  localparam logic [8:0]  LONG_COUNT    = 9'd256;
  localparam logic [13:0] MID_CODE      = 14'd7680;
  localparam logic [13:0] LOW_CODE      = 14'd1024;
  localparam logic [13:0] HIGH_CODE     = 14'd14336;
  localparam logic [5:0]  OFFSET_MAX    = 6'd63;
  localparam logic [4:0]  DIVIDE_STEPS  = 5'd20;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, DIVIDE, PRESET} step_t;
  typedef enum logic [1:0] {BINARY, LOWER, UPPER, RECHECK} phase_t;

  step_t       step;
  phase_t      phase;
  logic [8:0]  timer;
  logic [11:0] start_count;
  logic [2:0]  bit_index;
  logic [11:0] lower_count;
  logic [19:0] dividend;
  logic [11:0] divisor;
  logic [12:0] remainder;
  logic [19:0] quotient;
  logic [4:0]  divide_count;
  logic        preset_down;

  // Decisions on the finished count
  logic        too_slow_short;
  logic [4:0]  binary_kept;
  logic [4:0]  next_bit;
  logic [12:0] lower_error;
  logic [12:0] upper_error;
  logic        upper_nearer;
  logic [4:0]  chosen_band;
  logic [11:0] chosen_count;
  logic        needs_recheck;
  logic        recheck_failed;
  logic [11:0] offset;
  logic [5:0]  offset_clamped;
  logic [12:0] remainder_shifted;
  logic [13:0] preset_delta;

  assign too_slow_short = (last_count < {3'd0, SHORT_COUNT});
  assign binary_kept    = too_slow_short ? band : (band & ~(5'd1 << bit_index));
  assign next_bit       = 5'd1 << (bit_index - 3'd1);

  function automatic logic [12:0] distance(input logic [11:0] value);
    distance = (value > 12'd256) ? {1'b0, value - 12'd256} : {1'b0, 12'd256 - value};
  endfunction

  assign lower_error  = distance(lower_count);
  assign upper_error  = distance(last_count);
  assign upper_nearer = (upper_error < lower_error);
  assign chosen_band  = (phase == UPPER && !upper_nearer) ? band - 5'd1 : band;
  assign chosen_count = (phase == UPPER && !upper_nearer) ? lower_count : last_count;

  // A band at either end is counted again at the end code before it is refused
  assign needs_recheck  = (chosen_band == 5'd0  && chosen_count > 12'd256)
                       || (chosen_band == 5'd31 && chosen_count < 12'd256);
  assign recheck_failed = (band == 5'd0  && last_count > 12'd256)
                       || (band == 5'd31 && last_count < 12'd256);

  // Start code for acquisition
  // The kept count's distance from 256, over the count step between the two
  // bands, gives the code offset from 7.5 in band steps. The DAC reaches
  // about 1.43 band steps in 15 codes, so a band step is taken as 10 codes
  // (10240 accumulator LSB), and the division runs one bit a cycle.
  assign offset            = (chosen_count < 12'd256) ? 12'd256 - chosen_count : chosen_count - 12'd256;
  assign offset_clamped    = (offset > {6'd0, OFFSET_MAX}) ? OFFSET_MAX : offset[5:0];
  assign remainder_shifted = {remainder[11:0], dividend[19]};
  assign preset_delta      = (quotient > {6'd0, MID_CODE}) ? MID_CODE : quotient[13:0];

  assign counting = (step == COUNT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      phase        <= BINARY;
      timer        <= 9'd0;
      start_count  <= 12'd0;
      bit_index    <= 3'd4;
      band         <= 5'd16;
      hold_value   <= MID_CODE;
      lower_count  <= 12'd0;
      last_count   <= 12'd0;
      dividend     <= 20'd0;
      divisor      <= 12'd0;
      remainder    <= 13'd0;
      quotient     <= 20'd0;
      divide_count <= 5'd0;
      preset_down  <= 1'b0;
      done         <= 1'b0;
      out_of_reach <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        step         <= SETTLE;
        phase        <= BINARY;
        timer        <= SETTLE_CYCLES - 9'd1;
        bit_index    <= 3'd4;
        band         <= 5'd16;
        hold_value   <= MID_CODE;
        out_of_reach <= 1'b0;
      end else begin
        case (step)
          IDLE: ;

          SETTLE: begin
            timer <= timer - 9'd1;
            if (timer == 9'd0) begin
              step        <= COUNT;
              start_count <= fb_count;
              timer       <= ((phase == BINARY) ? SHORT_COUNT : LONG_COUNT) - 9'd1;
            end
          end

          COUNT: begin
            timer <= timer - 9'd1;
            if (timer == 9'd0) begin
              step       <= DECIDE;
              last_count <= fb_count - start_count;
            end
          end

          DECIDE: begin
            step  <= SETTLE;
            timer <= SETTLE_CYCLES - 9'd1;
            case (phase)
              BINARY: begin
                if (bit_index == 3'd0) begin
                  phase <= LOWER;
                  band  <= binary_kept;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  band      <= binary_kept | next_bit;
                end
              end

              LOWER: begin
                lower_count <= last_count;
                if (band == 5'd31) begin
                  if (needs_recheck) begin
                    phase      <= RECHECK;
                    hold_value <= HIGH_CODE;
                  end else begin
                    step <= IDLE;
                    done <= 1'b1;
                  end
                end else begin
                  phase <= UPPER;
                  band  <= band + 5'd1;
                end
              end

              UPPER: begin
                band       <= chosen_band;
                last_count <= chosen_count;
                if (needs_recheck) begin
                  phase      <= RECHECK;
                  hold_value <= (chosen_band == 5'd0) ? LOW_CODE : HIGH_CODE;
                end else if (last_count > lower_count) begin
                  step         <= DIVIDE;
                  dividend     <= ({14'd0, offset_clamped} << 13) + ({14'd0, offset_clamped} << 11);
                  divisor      <= last_count - lower_count;
                  remainder    <= 13'd0;
                  quotient     <= 20'd0;
                  divide_count <= DIVIDE_STEPS - 5'd1;
                  preset_down  <= (chosen_count > 12'd256);
                end else begin
                  step <= IDLE;
                  done <= 1'b1;
                end
              end

              RECHECK: begin
                step         <= IDLE;
                done         <= 1'b1;
                out_of_reach <= recheck_failed;
              end
            endcase
          end

          DIVIDE: begin
            dividend <= dividend << 1;
            if (remainder_shifted >= {1'b0, divisor}) begin
              remainder <= remainder_shifted - {1'b0, divisor};
              quotient  <= {quotient[18:0], 1'b1};
            end else begin
              remainder <= remainder_shifted;
              quotient  <= {quotient[18:0], 1'b0};
            end
            divide_count <= divide_count - 5'd1;
            if (divide_count == 5'd0)
              step <= PRESET;
          end

          PRESET: begin
            step       <= IDLE;
            done       <= 1'b1;
            hold_value <= preset_down ? MID_CODE - preset_delta : MID_CODE + preset_delta;
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule

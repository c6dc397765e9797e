// ----------------------------------------------------------------------------
// ustrel_lock_detect.sv: lock and loss of lock over 64-cycle windows
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic        bb,
    input  logic        at_clamp,
    input  logic [11:0] fb_count,
    output logic        locked,
    output logic        lost
);

  // Window limits in decisions and fb_clk edges
  localparam logic [6:0]  LOCK_ONES_MIN = 7'd16;
  localparam logic [6:0]  LOCK_ONES_MAX = 7'd48;
  localparam logic [6:0]  LOSS_ONES_MIN = 7'd8;
  localparam logic [6:0]  LOSS_ONES_MAX = 7'd56;
  localparam logic [6:0]  TOGGLES_MIN   = 7'd2;
  localparam logic [11:0] EDGES_MIN     = 12'd63;
  localparam logic [11:0] EDGES_MAX     = 12'd65;
  localparam logic [11:0] PAIR_MIN      = 12'd127;
  localparam logic [11:0] PAIR_MAX      = 12'd129;

  logic [5:0]  timer;
  logic [6:0]  ones;
  logic        clamp_seen;
  logic [11:0] start_count;
  logic        good_run;
  logic        bad_run;
  logic [11:0] last_edges;
  logic [6:0]  toggles;
  logic        bb_last;

  logic [6:0]  ones_total;
  logic [6:0]  toggles_total;
  logic [11:0] edges;
  logic        edges_right;
  logic [11:0] pair_edges;
  logic        pair_right;
  logic        good;
  logic        bad;

  // Window verdict
  // The fb_clk count rejects a loop that slips cycles, whose decisions can
  // look balanced while it is off frequency. A locked loop gains or loses at
  // most one edge in a window and none over two, so lock also needs the
  // pair of windows to hold 128 edges within one. A window that only
  // straddles one crossing of a slewing phase is balanced too, so lock also
  // needs bb to change at least TOGGLES_MIN times in the window.
  assign ones_total    = ones + {6'd0, bb};
  assign toggles_total = toggles + {6'd0, bb != bb_last};
  assign edges       = fb_count - start_count;
  assign edges_right = (edges >= EDGES_MIN) && (edges <= EDGES_MAX);
  assign pair_edges  = edges + last_edges;
  assign pair_right  = (pair_edges >= PAIR_MIN) && (pair_edges <= PAIR_MAX);
  assign good = edges_right && !clamp_seen && !at_clamp && (toggles_total >= TOGGLES_MIN)
             && (ones_total >= LOCK_ONES_MIN) && (ones_total <= LOCK_ONES_MAX);
  assign bad  = !edges_right || clamp_seen || at_clamp
             || (ones_total < LOSS_ONES_MIN) || (ones_total > LOSS_ONES_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= 6'd0;
      ones        <= 7'd0;
      clamp_seen  <= 1'b0;
      start_count <= 12'd0;
      good_run    <= 1'b0;
      bad_run     <= 1'b0;
      last_edges  <= 12'd0;
      toggles     <= 7'd0;
      bb_last     <= 1'b0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else begin
      lost    <= 1'b0;
      bb_last <= bb;

      if (!enable || hold) begin
        timer       <= 6'd0;
        ones        <= 7'd0;
        toggles     <= 7'd0;
        clamp_seen  <= 1'b0;
        start_count <= fb_count;
        if (!enable) begin
          good_run <= 1'b0;
          bad_run  <= 1'b0;
          locked   <= 1'b0;
        end
      end else if (timer == 6'd63) begin
        timer       <= 6'd0;
        ones        <= 7'd0;
        toggles     <= 7'd0;
        clamp_seen  <= 1'b0;
        start_count <= fb_count;
        last_edges  <= edges;

        // Two windows in a row change the verdict
        if (!locked) begin
          good_run <= good;
          if (good && good_run && pair_right) begin
            locked  <= 1'b1;
            bad_run <= 1'b0;
          end
        end else begin
          bad_run <= bad;
          if (bad && bad_run) begin
            locked   <= 1'b0;
            lost     <= 1'b1;
            good_run <= 1'b0;
          end
        end
      end else begin
        timer      <= timer + 6'd1;
        ones       <= ones_total;
        toggles    <= toggles_total;
        clamp_seen <= clamp_seen || at_clamp;
      end
    end
  end

endmodule

// ----------------------------------------------------------------------------
// ustrel_ctrl.sv: control logic of the Ustrel PLL
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        bb,
    input  logic        duty_cmp,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [30:0] band_therm,
    output logic [3:0]  dac_code,
    output logic [5:0]  dcc_code,
    output logic [1:0]  prop_gain,
    output logic        dcc_swap,
    output logic        sclk,
    output logic        bias_en,
    output logic        bias_settle,
    output logic        ring_en,
    output logic        prop_en,
    output logic        locked,
    output logic        lol,
    output logic        ready,
    output logic        fail
);

  // ---------------------------------------------------------------- reset
  // Asserted at once, released on a clk edge
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // ---------------------------------------------------------------- nets
  logic        relock_enable;
  logic        force_band;
  logic        force_dac;
  logic        force_dcc;
  logic        restart;
  logic        lol_clear;
  logic [4:0]  forced_band;
  logic [3:0]  forced_dac;
  logic [5:0]  forced_dcc;
  logic [1:0]  prop_gain_setting;
  logic [7:0]  ki_acquire;
  logic [7:0]  ki_track;

  logic [11:0] fb_count;

  logic        search_start;
  logic        search_done;
  logic        search_out_of_reach;
  logic        search_counting;
  logic [4:0]  search_band;
  logic [13:0] search_hold_value;
  logic [11:0] search_count;

  logic        acc_hold;
  logic        acc_track;
  logic [7:0]  ki;
  logic        acc_load;
  logic [13:0] acc_load_value;
  logic [13:0] acc;
  logic        at_low;
  logic        at_high;
  logic [3:0]  modulator_code;

  logic        lock_enable;
  logic        lock_hold;
  logic        lock_detected;
  logic        lock_lost;

  logic        duty_start;
  logic        duty_abort;
  logic        duty_busy;
  logic        duty_done;
  logic        duty_fail;
  logic [5:0]  duty_code;
  logic        duty_swap;
  logic        duty_sclk;
  logic [5:0]  duty_first;
  logic [5:0]  duty_second;

  logic [4:0]  band;
  logic [4:0]  band_out;
  logic        seq_bias_en;
  logic        seq_bias_settle;
  logic        seq_ring_en;
  logic        seq_prop_en;
  logic        seq_locked;
  logic        seq_lol;
  logic        seq_ready;
  logic        seq_fail;
  logic [15:0] status;
  logic [1:0]  dac_release_delay;
  logic        dac_override;
  logic        band_release_delay;

  // ---------------------------------------------------------------- blocks
  ustrel_registers registers (
      .clk           (clk),
      .rst_n         (rst_sync_n),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_we        (reg_we),
      .reg_rdata     (reg_rdata),
      .relock_enable (relock_enable),
      .force_band    (force_band),
      .force_dac     (force_dac),
      .force_dcc     (force_dcc),
      .restart       (restart),
      .lol_clear     (lol_clear),
      .forced_band   (forced_band),
      .forced_dac    (forced_dac),
      .forced_dcc    (forced_dcc),
      .prop_gain     (prop_gain_setting),
      .ki_acquire    (ki_acquire),
      .ki_track      (ki_track),
      .status        (status),
      .band_in_use   (band_out),
      .dac_in_use    (dac_code),
      .dcc_in_use    (dcc_code),
      .acc           (acc),
      .last_count    (search_count),
      .duty_first    (duty_first),
      .duty_second   (duty_second)
  );

  ustrel_fb_counter fb_counter (
      .clk    (clk),
      .rst_n  (rst_n),
      .fb_clk (fb_clk),
      .count  (fb_count)
  );

  ustrel_band_search band_search (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .start        (search_start),
      .fb_count     (fb_count),
      .band         (search_band),
      .hold_value   (search_hold_value),
      .counting     (search_counting),
      .done         (search_done),
      .out_of_reach (search_out_of_reach),
      .last_count   (search_count)
  );

  ustrel_gain_schedule schedule (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .bb         (bb),
      .hold       (acc_hold),
      .track      (acc_track),
      .load       (acc_load),
      .ki_acquire (ki_acquire),
      .ki_track   (ki_track),
      .ki         (ki)
  );

  ustrel_accumulator accumulator (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .bb         (bb),
      .hold       (acc_hold),
      .ki         (ki),
      .load       (acc_load),
      .load_value (acc_load_value),
      .acc        (acc),
      .at_low     (at_low),
      .at_high    (at_high)
  );

  ustrel_modulator modulator (
      .clk   (clk),
      .rst_n (rst_sync_n),
      .acc   (acc),
      .code  (modulator_code)
  );

  ustrel_lock_detect lock_detect (
      .clk      (clk),
      .rst_n    (rst_sync_n),
      .enable   (lock_enable),
      .hold     (lock_hold),
      .bb       (bb),
      .at_clamp (at_low || at_high),
      .fb_count (fb_count),
      .locked   (lock_detected),
      .lost     (lock_lost)
  );

  ustrel_duty_search duty_search (
      .clk         (clk),
      .rst_n       (rst_sync_n),
      .start       (duty_start),
      .abort       (duty_abort),
      .duty_cmp    (duty_cmp),
      .code        (duty_code),
      .swap        (duty_swap),
      .sclk        (duty_sclk),
      .busy        (duty_busy),
      .done        (duty_done),
      .fail        (duty_fail),
      .first_code  (duty_first),
      .second_code (duty_second)
  );

  ustrel_sequencer sequencer (
      .clk                 (clk),
      .rst_n               (rst_sync_n),
      .bb                  (bb),
      .restart             (restart),
      .lol_clear           (lol_clear),
      .relock_enable       (relock_enable),
      .force_band          (force_band),
      .force_dac           (force_dac),
      .forced_band         (forced_band),
      .forced_dac          (forced_dac),
      .search_start        (search_start),
      .search_done         (search_done),
      .search_out_of_reach (search_out_of_reach),
      .search_band         (search_band),
      .search_hold_value   (search_hold_value),
      .at_low              (at_low),
      .at_high             (at_high),
      .acc_hold            (acc_hold),
      .acc_track           (acc_track),
      .acc_load            (acc_load),
      .acc_load_value      (acc_load_value),
      .lock_enable         (lock_enable),
      .lock_hold           (lock_hold),
      .lock_detected       (lock_detected),
      .lock_lost           (lock_lost),
      .duty_start          (duty_start),
      .duty_abort          (duty_abort),
      .duty_done           (duty_done),
      .duty_fail           (duty_fail),
      .band                (band),
      .bias_en             (seq_bias_en),
      .bias_settle         (seq_bias_settle),
      .ring_en             (seq_ring_en),
      .prop_en             (seq_prop_en),
      .locked              (seq_locked),
      .lol                 (seq_lol),
      .ready               (seq_ready),
      .fail                (seq_fail),
      .status              (status)
  );

  // ---------------------------------------------------------------- outputs
  // A forced code stays on its port after release until the sequencer has
  // taken it over, one cycle for the band and two for the DAC code, which
  // must also pass through the modulator.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dac_release_delay  <= 2'b00;
      band_release_delay <= 1'b0;
    end else begin
      dac_release_delay  <= {dac_release_delay[0], force_dac};
      band_release_delay <= force_band;
    end
  end

  assign dac_override = force_dac || (|dac_release_delay);
  assign dac_code     = dac_override ? forced_dac : modulator_code;
  assign band_out     = (force_band || band_release_delay) ? forced_band : band;

  // Every other control leaves through a flop, so the analog blocks see no glitch
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      band_therm  <= 31'd0;
      dcc_code    <= 6'd32;
      prop_gain   <= 2'd3;
      dcc_swap    <= 1'b0;
      sclk        <= 1'b0;
      bias_en     <= 1'b0;
      bias_settle <= 1'b0;
      ring_en     <= 1'b0;
      prop_en     <= 1'b0;
      locked      <= 1'b0;
      lol         <= 1'b0;
      ready       <= 1'b0;
      fail        <= 1'b0;
    end else begin
      for (int i = 0; i < 31; i++)
        band_therm[i] <= (band_out > i[4:0]);
      dcc_code    <= force_dcc ? forced_dcc : duty_code;
      prop_gain   <= prop_gain_setting;
      dcc_swap    <= duty_swap;
      sclk        <= duty_sclk;
      bias_en     <= seq_bias_en;
      bias_settle <= seq_bias_settle;
      ring_en     <= seq_ring_en;
      prop_en     <= seq_prop_en;
      locked      <= seq_locked;
      lol         <= seq_lol;
      ready       <= seq_ready;
      fail        <= seq_fail;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// ustrel_sequencer.sv: start-up, lock and calibration state machine
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,

    // Register controls
    input  logic        restart,
    input  logic        lol_clear,
    input  logic        relock_enable,
    input  logic        force_band,
    input  logic        force_dac,
    input  logic [4:0]  forced_band,
    input  logic [3:0]  forced_dac,

    // Band search
    output logic        search_start,
    input  logic        search_done,
    input  logic        search_out_of_reach,
    input  logic [4:0]  search_band,
    input  logic [13:0] search_hold_value,

    // Accumulator
    input  logic        at_low,
    input  logic        at_high,
    output logic        acc_hold,
    output logic        acc_track,
    output logic        acc_load,
    output logic [13:0] acc_load_value,

    // Lock detector
    output logic        lock_enable,
    output logic        lock_hold,
    input  logic        lock_detected,
    input  logic        lock_lost,

    // Duty search
    output logic        duty_start,
    output logic        duty_abort,
    input  logic        duty_done,
    input  logic        duty_fail,

    // Analog controls and flags
    output logic [4:0]  band,
    output logic        bias_en,
    output logic        bias_settle,
    output logic        ring_en,
    output logic        prop_en,
    output logic        locked,
    output logic        lol,
    output logic        ready,
    output logic        fail,
    output logic [15:0] status
);

  // Cycle counts and time-outs
  localparam logic [12:0] SETTLE_CYCLES   = 13'd128;
  localparam logic [12:0] TRACK_CYCLES    = 13'd64;
  localparam logic [12:0] SEARCH_TIMEOUT  = 13'd2048;
  localparam logic [12:0] ACQUIRE_TIMEOUT = 13'd4096;
  localparam logic [12:0] DUTY_TIMEOUT    = 13'd4096;
  localparam logic [1:0]  HOPS_MAX        = 2'd3;
  localparam logic [13:0] ACC_MID         = 14'd7680;
  localparam logic [13:0] ACC_MAX         = 14'd15360;

  typedef enum logic [3:0] {
    S_RESET   = 4'd0,
    S_BIAS    = 4'd1,
    S_SEARCH  = 4'd2,
    S_ACQUIRE = 4'd3,
    S_TRACK   = 4'd4,
    S_DUTY    = 4'd5,
    S_READY   = 4'd6,
    S_FAIL    = 4'd7
  } state_t;

  state_t      state;
  state_t      state_next;
  logic [12:0] timer;
  logic [4:0]  band_held;
  logic [1:0]  hops;
  logic        repeated;
  logic [6:0]  clamp_cycles;
  logic        clamp_high;
  logic        duty_calibrated;
  logic        acquire_entry;
  logic        force_band_last;
  logic        force_dac_last;
  logic        fail_range;
  logic        fail_acquire;
  logic        fail_timeout;
  logic        fail_duty;

  logic        closed_loop;
  logic        in_lock_states;
  logic        forced;
  logic        release_band;
  logic        release_dac;
  logic        released;
  logic        at_clamp;
  logic        hop_due;
  logic        hop_up;
  logic        hop_possible;
  logic        timed_out;

  // State groups
  assign closed_loop    = (state == S_ACQUIRE) || (state == S_TRACK) || (state == S_DUTY)
                       || (state == S_READY)   || (state == S_FAIL);
  assign in_lock_states = (state == S_TRACK) || (state == S_DUTY) || (state == S_READY);

  // Forced codes
  assign forced       = force_band || force_dac;
  assign release_band = force_band_last && !force_band;
  assign release_dac  = force_dac_last && !force_dac;
  assign released     = (release_band || release_dac) && closed_loop;

  // Band hop at the clamp
  // A second clamp cycle in the other direction restarts the count.
  assign at_clamp     = at_low || at_high;
  assign hop_due      = (state == S_ACQUIRE) && !forced && at_clamp
                     && (clamp_cycles == 7'd63) && (at_high == clamp_high);
  assign hop_up       = clamp_high;
  assign hop_possible = (hops != HOPS_MAX) && (hop_up ? (band_held != 5'd31) : (band_held != 5'd0));

  // Time-outs
  always_comb begin
    case (state)
      S_SEARCH:  timed_out = (timer == SEARCH_TIMEOUT);
      S_ACQUIRE: timed_out = (timer == ACQUIRE_TIMEOUT);
      S_DUTY:    timed_out = (timer == DUTY_TIMEOUT);
      default:   timed_out = 1'b0;
    endcase
  end

  // Next state
  always_comb begin
    state_next = state;
    if (restart) begin
      state_next = S_BIAS;
    end else if (released && state != S_FAIL) begin
      state_next = S_ACQUIRE;
    end else if (timed_out) begin
      state_next = S_FAIL;
    end else begin
      case (state)
        S_RESET:  state_next = S_BIAS;
        S_BIAS:   if (timer == SETTLE_CYCLES - 13'd1) state_next = S_SEARCH;
        S_SEARCH: begin
          if (search_done && search_out_of_reach)
            state_next = S_FAIL;
          else if (search_done)
            state_next = S_ACQUIRE;
        end
        S_ACQUIRE: begin
          if (hop_due && !hop_possible && repeated)
            state_next = S_FAIL;
          else if (hop_due && !hop_possible)
            state_next = S_SEARCH;
          else if (lock_detected && !forced && !acquire_entry)
            state_next = S_TRACK;
        end
        S_TRACK: begin
          if (lock_lost && relock_enable)
            state_next = S_SEARCH;
          else if (timer == TRACK_CYCLES - 13'd1 && duty_calibrated)
            state_next = S_READY;
          else if (timer == TRACK_CYCLES - 13'd1)
            state_next = S_DUTY;
        end
        S_DUTY: begin
          if (lock_lost && relock_enable)
            state_next = S_SEARCH;
          else if (duty_done && duty_fail)
            state_next = S_FAIL;
          else if (duty_done)
            state_next = S_READY;
        end
        S_READY: if (lock_lost && relock_enable) state_next = S_SEARCH;
        default: ;
      endcase
    end
  end

  // Accumulator control
  always_comb begin
    acc_load       = (state == S_BIAS) || (state == S_SEARCH);
    acc_load_value = search_hold_value;
    if (release_dac && closed_loop) begin
      acc_load       = 1'b1;
      acc_load_value = {forced_dac, 10'd0};
    end else if (release_band && closed_loop && !force_dac) begin
      acc_load       = 1'b1;
      acc_load_value = ACC_MID;
    end else if (hop_due && hop_possible) begin
      acc_load       = 1'b1;
      acc_load_value = hop_up ? 14'd0 : ACC_MAX;
    end
  end

  // The gain schedule sets KI within acquisition and restarts on every load
  assign acc_hold  = forced || !closed_loop;
  assign acc_track = (state != S_ACQUIRE);
  // The detector restarts on every entry to acquisition, so a lock verdict
  // from before a forced code or a band move is never reused.
  assign lock_enable = closed_loop && !acquire_entry;
  assign lock_hold   = forced;

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= S_RESET;
      timer           <= 13'd0;
      band_held       <= 5'd16;
      hops            <= 2'd0;
      repeated        <= 1'b0;
      clamp_cycles    <= 7'd0;
      clamp_high      <= 1'b0;
      duty_calibrated <= 1'b0;
      force_band_last <= 1'b0;
      force_dac_last  <= 1'b0;
      fail_range      <= 1'b0;
      fail_acquire    <= 1'b0;
      fail_timeout    <= 1'b0;
      fail_duty       <= 1'b0;
      lol             <= 1'b0;
      search_start    <= 1'b0;
      duty_start      <= 1'b0;
      duty_abort      <= 1'b0;
      acquire_entry   <= 1'b0;
    end else begin
      state           <= state_next;
      force_band_last <= force_band;
      force_dac_last  <= force_dac;
      search_start    <= (state_next == S_SEARCH) && (state != S_SEARCH);
      duty_start      <= (state_next == S_DUTY) && (state != S_DUTY);
      duty_abort      <= (state == S_DUTY) && (state_next != S_DUTY);

      acquire_entry   <= (state_next == S_ACQUIRE) && (state != S_ACQUIRE);

      // Cycle count of the state, frozen while a code is forced
      if (state_next != state || (hop_due && hop_possible))
        timer <= 13'd0;
      else if (!forced)
        timer <= timer + 13'd1;

      // Clamp run length
      if (state != S_ACQUIRE || forced || !at_clamp || (hop_due && hop_possible)) begin
        clamp_cycles <= 7'd0;
      end else if (clamp_cycles == 7'd0 || at_high != clamp_high) begin
        clamp_cycles <= 7'd1;
        clamp_high   <= at_high;
      end else if (clamp_cycles != 7'd63) begin
        clamp_cycles <= clamp_cycles + 7'd1;
      end

      // Band in use outside the search
      if (state == S_SEARCH && search_done)
        band_held <= search_band;
      else if (release_band && closed_loop)
        band_held <= forced_band;
      else if (hop_due && hop_possible)
        band_held <= hop_up ? band_held + 5'd1 : band_held - 5'd1;

      if (hop_due && hop_possible)
        hops <= hops + 2'd1;
      else if (state_next == S_SEARCH)
        hops <= 2'd0;

      if (state == S_ACQUIRE && state_next == S_SEARCH)
        repeated <= 1'b1;

      if (state == S_DUTY && duty_done && !duty_fail)
        duty_calibrated <= 1'b1;

      // Failure bits
      if (state == S_SEARCH && search_done && search_out_of_reach)
        fail_range <= 1'b1;
      if (state == S_ACQUIRE && hop_due && !hop_possible && repeated && !released && !restart)
        fail_acquire <= 1'b1;
      if (timed_out && !released && !restart)
        fail_timeout <= 1'b1;
      if (state == S_DUTY && duty_done && duty_fail && !released && !restart)
        fail_duty <= 1'b1;

      if (lock_lost && in_lock_states)
        lol <= 1'b1;
      else if (lol_clear)
        lol <= 1'b0;

      if (restart) begin
        hops            <= 2'd0;
        repeated        <= 1'b0;
        duty_calibrated <= 1'b0;
        fail_range      <= 1'b0;
        fail_acquire    <= 1'b0;
        fail_timeout    <= 1'b0;
        fail_duty       <= 1'b0;
        lol             <= 1'b0;
      end
    end
  end

  // Outputs
  assign band        = (state == S_SEARCH) ? search_band : band_held;
  assign bias_en     = (state != S_RESET);
  assign bias_settle = (state == S_BIAS);
  assign ring_en     = (state != S_RESET);
  assign prop_en     = closed_loop;
  assign locked      = lock_detected && (in_lock_states || state == S_FAIL);
  assign ready       = (state == S_READY);
  assign fail        = fail_range || fail_acquire || fail_timeout || fail_duty;

  assign status = {1'b0, repeated, hops, fail_duty, fail_timeout, fail_acquire, fail_range,
                   fail, ready, lol, locked, state};

endmodule

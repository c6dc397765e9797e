// ----------------------------------------------------------------------------
// ustrel_registers.sv: control and status register block
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ustrel_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Control fields
    output logic        relock_enable,
    output logic        force_band,
    output logic        force_dac,
    output logic        force_dcc,
    output logic        restart,
    output logic        lol_clear,
    output logic [4:0]  forced_band,
    output logic [3:0]  forced_dac,
    output logic [5:0]  forced_dcc,
    output logic [1:0]  prop_gain,
    output logic [7:0]  ki_acquire,
    output logic [7:0]  ki_track,

    // Read-back
    input  logic [15:0] status,
    input  logic [4:0]  band_in_use,
    input  logic [3:0]  dac_in_use,
    input  logic [5:0]  dcc_in_use,
    input  logic [13:0] acc,
    input  logic [11:0] last_count,
    input  logic [5:0]  duty_first,
    input  logic [5:0]  duty_second
);

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS    = 4'h1;
  localparam logic [3:0] ADDR_BAND      = 4'h2;
  localparam logic [3:0] ADDR_DAC       = 4'h3;
  localparam logic [3:0] ADDR_DCC       = 4'h4;
  localparam logic [3:0] ADDR_PROP_GAIN = 4'h5;
  localparam logic [3:0] ADDR_KI_ACQ    = 4'h6;
  localparam logic [3:0] ADDR_KI_TRACK  = 4'h7;
  localparam logic [3:0] ADDR_ACC       = 4'h8;
  localparam logic [3:0] ADDR_COUNT     = 4'h9;
  localparam logic [3:0] ADDR_DUTY      = 4'hA;

  // Writes
  // restart and lol_clear are one-cycle strobes and read back as 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      relock_enable <= 1'b1;
      force_band    <= 1'b0;
      force_dac     <= 1'b0;
      force_dcc     <= 1'b0;
      restart       <= 1'b0;
      lol_clear     <= 1'b0;
      forced_band   <= 5'd16;
      forced_dac    <= 4'd7;
      forced_dcc    <= 6'd32;
      prop_gain     <= 2'd3;
      ki_acquire    <= 8'd64;
      ki_track      <= 8'd8;
    end else begin
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            relock_enable <= reg_wdata[0];
            force_band    <= reg_wdata[1];
            force_dac     <= reg_wdata[2];
            force_dcc     <= reg_wdata[3];
            restart       <= reg_wdata[4];
            lol_clear     <= reg_wdata[5];
          end
          ADDR_BAND:      forced_band <= reg_wdata[4:0];
          ADDR_DAC:       forced_dac  <= reg_wdata[3:0];
          ADDR_DCC:       forced_dcc  <= reg_wdata[5:0];
          ADDR_PROP_GAIN: prop_gain   <= reg_wdata[1:0];
          ADDR_KI_ACQ:    ki_acquire  <= reg_wdata[7:0];
          ADDR_KI_TRACK:  ki_track    <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // Reads
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {12'd0, force_dcc, force_dac, force_band, relock_enable};
      ADDR_STATUS:    reg_rdata = status;
      ADDR_BAND:      reg_rdata = {3'd0, band_in_use, 3'd0, forced_band};
      ADDR_DAC:       reg_rdata = {4'd0, dac_in_use, 4'd0, forced_dac};
      ADDR_DCC:       reg_rdata = {2'd0, dcc_in_use, 2'd0, forced_dcc};
      ADDR_PROP_GAIN: reg_rdata = {14'd0, prop_gain};
      ADDR_KI_ACQ:    reg_rdata = {8'd0, ki_acquire};
      ADDR_KI_TRACK:  reg_rdata = {8'd0, ki_track};
      ADDR_ACC:       reg_rdata = {2'd0, acc};
      ADDR_COUNT:     reg_rdata = {4'd0, last_count};
      ADDR_DUTY:      reg_rdata = {2'd0, duty_second, 2'd0, duty_first};
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule

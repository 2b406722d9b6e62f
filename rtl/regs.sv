// ==============================================================================
// regs.sv            register write port, read-back and status
// ==============================================================================
`timescale 1ns/1ps

module regs (
  input  logic       clk,
  input  logic       rst_n,

  // write port and read-back
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // settings
  output logic       sel8,
  output logic [1:0] dither_mode,
  output logic       band_from_preset,
  output logic       icp_from_override,
  output logic [4:0] band_preset,
  output logic [4:0] tail_preset,
  output logic [7:0] ki,
  output logic [2:0] gear_shift,
  output logic [4:0] icp_override,
  output logic [3:0] lock_windows,
  output logic [3:0] lock_tolerance,
  output logic [3:0] bbpd_start,
  output logic       restart,

  // results and status
  input  logic [4:0] band,
  input  logic [4:0] icp_code,
  input  logic [3:0] bbpd_code,
  input  logic [3:0] state,
  input  logic [3:0] status_code,
  input  logic       lock,
  input  logic       lol,
  output logic       refused
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------
  localparam logic [3:0] CONTROL        = 4'd0;
  localparam logic [3:0] BAND_PRESET    = 4'd1;
  localparam logic [3:0] TAIL_PRESET    = 4'd2;
  localparam logic [3:0] KI             = 4'd3;
  localparam logic [3:0] GEAR_SHIFT     = 4'd4;
  localparam logic [3:0] ICP_OVERRIDE   = 4'd5;
  localparam logic [3:0] LOCK_WINDOWS   = 4'd6;
  localparam logic [3:0] LOCK_TOLERANCE = 4'd7;
  localparam logic [3:0] BBPD_START     = 4'd8;
  localparam logic [3:0] COMMAND        = 4'd9;
  localparam logic [3:0] BAND           = 4'd10;
  localparam logic [3:0] ICP_CODE       = 4'd11;
  localparam logic [3:0] BBPD_CODE      = 4'd12;
  localparam logic [3:0] STATE          = 4'd13;
  localparam logic [3:0] STATUS         = 4'd14;

  localparam logic [7:0] COMMAND_RESTART = 8'h01;
  localparam logic [7:0] STATUS_CLEAR    = 8'h10;

  // ---------------------------------------------------------------------------
  // Range check of a write
  // ---------------------------------------------------------------------------
  logic accepted;
  logic fits_five, fits_four, dither_valid;

  assign fits_five    = (reg_wdata < 8'd32);
  assign fits_four    = (reg_wdata < 8'd16);
  assign dither_valid = (reg_wdata[2:1] != 2'd3);

  always_comb
    case (reg_addr)
      CONTROL:        accepted = fits_five && dither_valid;
      BAND_PRESET:    accepted = fits_five;
      TAIL_PRESET:    accepted = (reg_wdata >= 8'd8) && (reg_wdata <= 8'd22);
      KI:             accepted = (reg_wdata >= 8'd1) && (reg_wdata <= 8'd32);
      GEAR_SHIFT:     accepted = (reg_wdata <= 8'd4);
      ICP_OVERRIDE:   accepted = fits_five;
      LOCK_WINDOWS:   accepted = (reg_wdata >= 8'd1) && (reg_wdata <= 8'd15);
      LOCK_TOLERANCE: accepted = (reg_wdata >= 8'd1) && (reg_wdata <= 8'd15);
      BBPD_START:     accepted = fits_four;
      COMMAND:        accepted = (reg_wdata == COMMAND_RESTART);
      STATUS:         accepted = (reg_wdata == STATUS_CLEAR);
      default:        accepted = 1'b0;
    endcase

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel8              <= 1'b0;
      dither_mode       <= 2'd1;
      band_from_preset  <= 1'b0;
      icp_from_override <= 1'b0;
      band_preset       <= 5'd16;
      tail_preset       <= 5'd15;
      ki                <= 8'd6;
      gear_shift        <= 3'd0;
      icp_override      <= 5'd15;
      lock_windows      <= 4'd3;
      lock_tolerance    <= 4'd1;
      bbpd_start        <= 4'd8;
      restart           <= 1'b0;
      refused           <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_we && !accepted)
        refused <= 1'b1;
      else if (reg_we)
        case (reg_addr)
          CONTROL: begin
            sel8              <= reg_wdata[0];
            dither_mode       <= reg_wdata[2:1];
            band_from_preset  <= reg_wdata[3];
            icp_from_override <= reg_wdata[4];
          end
          BAND_PRESET:    band_preset    <= reg_wdata[4:0];
          TAIL_PRESET:    tail_preset    <= reg_wdata[4:0];
          KI:             ki             <= reg_wdata;
          GEAR_SHIFT:     gear_shift     <= reg_wdata[2:0];
          ICP_OVERRIDE:   icp_override   <= reg_wdata[4:0];
          LOCK_WINDOWS:   lock_windows   <= reg_wdata[3:0];
          LOCK_TOLERANCE: lock_tolerance <= reg_wdata[3:0];
          BBPD_START:     bbpd_start     <= reg_wdata[3:0];
          COMMAND:        restart        <= 1'b1;
          STATUS:         refused        <= 1'b0;
          default: ;
        endcase
    end

  // ---------------------------------------------------------------------------
  // Read-back
  // ---------------------------------------------------------------------------
  always_comb
    case (reg_addr)
      CONTROL:        reg_rdata = {3'd0, icp_from_override, band_from_preset, dither_mode, sel8};
      BAND_PRESET:    reg_rdata = {3'd0, band_preset};
      TAIL_PRESET:    reg_rdata = {3'd0, tail_preset};
      KI:             reg_rdata = ki;
      GEAR_SHIFT:     reg_rdata = {5'd0, gear_shift};
      ICP_OVERRIDE:   reg_rdata = {3'd0, icp_override};
      LOCK_WINDOWS:   reg_rdata = {4'd0, lock_windows};
      LOCK_TOLERANCE: reg_rdata = {4'd0, lock_tolerance};
      BBPD_START:     reg_rdata = {4'd0, bbpd_start};
      BAND:           reg_rdata = {3'd0, band};
      ICP_CODE:       reg_rdata = {3'd0, icp_code};
      BBPD_CODE:      reg_rdata = {4'd0, bbpd_code};
      STATE:          reg_rdata = {4'd0, state};
      STATUS:         reg_rdata = {1'b0, lol, lock, refused, status_code};
      default:        reg_rdata = 8'd0;
    endcase

endmodule

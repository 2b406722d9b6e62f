// ==============================================================================
// loop_cosim.sv      integral path wrapped for ngspice d_cosim
// ==============================================================================
`timescale 1ns/1ps

module loop_cosim #(
  parameter int       KI          = 2,
  parameter int       PRESET_WORD = 15 << 11,
  parameter bit [1:0] DITHER_MODE = 2'd1
) (
  input  wire [2:0]  din,
  output wire [30:0] dout
);

  // An adc_bridge passes through unknown between its thresholds, and 0-x-1
  // counts as two rising edges, so an unknown input reads as low here.
  wire clk   = (din[0] === 1'b1);
  wire early = (din[1] === 1'b1);
  wire rst_n = (din[2] === 1'b1);

  logic [15:0] word;
  logic [30:0] lines;

  integral_path #(
    .RESET_WORD (PRESET_WORD)
  ) core (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (1'b1),
    .early       (early),
    .ki          (8'(KI)),
    .load        (1'b0),
    .load_word   (16'd0),
    .dither_mode (DITHER_MODE),
    .word        (word),
    .lines       (lines)
  );

  // The lines below the preset leave inverted and are inverted again by the
  // deck's output cells. d_cosim holds every output low through the operating
  // point, so the DAC then already sits at the preset code.
  localparam int          PRESET_CODE = PRESET_WORD >> 11;
  localparam logic [30:0] PRESET_MASK = (31'(1) << PRESET_CODE) - 31'(1);

  assign dout = lines ^ PRESET_MASK;

endmodule

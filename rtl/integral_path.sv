// ==============================================================================
// integral_path.sv   accumulator, EFM3 and registered DAC lines
// ==============================================================================
`timescale 1ns/1ps

module integral_path #(
  parameter int          MSB_BITS   = 1,
  parameter int          ISB_BITS   = 2,
  parameter int          LSB_BITS   = 8,
  parameter int          RESET_WORD = 15 << 11,
  parameter logic [22:0] LFSR_SEED  = 23'h5A5A5A
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        early,
  input  logic [7:0]  ki,
  input  logic        load,
  input  logic [15:0] load_word,
  input  logic [1:0]  dither_mode,
  output logic [15:0] word,
  output logic [30:0] lines
);

  logic signed [3:0] offset;
  logic [30:0]       lines_next;

  acc #(
    .RESET_WORD (RESET_WORD)
  ) accumulator (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .early     (early),
    .ki        (ki),
    .load      (load),
    .load_word (load_word),
    .word      (word)
  );

  efm #(
    .MSB_BITS  (MSB_BITS),
    .ISB_BITS  (ISB_BITS),
    .LSB_BITS  (LSB_BITS),
    .LFSR_SEED (LFSR_SEED)
  ) modulator (
    .clk         (clk),
    .rst_n       (rst_n),
    .dither_mode (dither_mode),
    .x           (word[10:0]),
    .y           (offset)
  );

  therm decoder (
    .code_bits (word[15:11]),
    .offset    (offset),
    .lines     (lines_next)
  );

  // DAC lines come from flops so that the tail cells never see decoder glitches
  // Reset holds the preset code on the DAC, so the tail filter starts where
  // the accumulator does.
  localparam int          RESET_CODE  = RESET_WORD >> 11;
  localparam logic [30:0] RESET_LINES = (31'(1) << RESET_CODE) - 31'(1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lines <= RESET_LINES;
    else
      lines <= lines_next;

endmodule

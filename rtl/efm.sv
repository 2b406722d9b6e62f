// ==============================================================================
// efm.sv             nested bus-split 1-2-3 EFM3 with LSB dither
// ==============================================================================
`timescale 1ns/1ps
//
// Word split after "Hardware Reduction in Digital Delta-Sigma Modulators via
// Bus-Splitting and Error Masking, Part II: Non-Constant Input", Section III.
// The default split 1-2-8 is the least hardware whose first- and second-order
// errors, taken to output phase, stay below the third-order error at every
// fraction of a bit-true sweep (model package arnica, quantization). 1-1-9
// meets the criterion on the linear shapes but not with a near-constant input.

module efm #(
  parameter int          MSB_BITS  = 1,
  parameter int          ISB_BITS  = 2,
  parameter int          LSB_BITS  = 8,
  parameter logic [22:0] LFSR_SEED = 23'h5A5A5A
) (
  input  logic                                    clk,
  input  logic                                    rst_n,
  input  logic [1:0]                              dither_mode,
  input  logic [MSB_BITS+ISB_BITS+LSB_BITS-1:0]   x,
  output logic signed [3:0]                       y
);

  localparam int WIDTH = MSB_BITS + ISB_BITS + LSB_BITS;

  // The 1-2-3 stage chain needs every part at least one bit wide
  if (MSB_BITS < 1 || ISB_BITS < 1 || LSB_BITS < 1)
    $error("efm: every part of the word split needs at least one bit");

  // dither_mode: 0 off, 1 zeroth order, 2 first order, 3 off
  localparam logic [1:0] DITHER_ZEROTH = 2'd1;
  localparam logic [1:0] DITHER_FIRST  = 2'd2;

  // ---------------------------------------------------------------------------
  // Dither source
  // ---------------------------------------------------------------------------
  // 23-bit Fibonacci LFSR, x^23 + x^18 + 1
  logic [22:0] lfsr;
  logic        dither_bit;
  logic        dither_last;
  int          dither;

  assign dither_bit = lfsr[0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr        <= LFSR_SEED;
      dither_last <= 1'b0;
    end else begin
      lfsr        <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      dither_last <= dither_bit;
    end

  always_comb
    case (dither_mode)
      DITHER_ZEROTH: dither = int'(dither_bit);
      DITHER_FIRST:  dither = int'(dither_bit) - int'(dither_last);
      default:       dither = 0;
    endcase

  // ---------------------------------------------------------------------------
  // Word split
  // ---------------------------------------------------------------------------
  logic [LSB_BITS-1:0] x_lsb;
  logic [ISB_BITS-1:0] x_isb;
  logic [MSB_BITS-1:0] x_msb;

  assign x_lsb = x[LSB_BITS-1:0];
  assign x_isb = x[LSB_BITS +: ISB_BITS];
  assign x_msb = x[WIDTH-1 -: MSB_BITS];

  // ---------------------------------------------------------------------------
  // Error registers
  // ---------------------------------------------------------------------------

  logic [LSB_BITS-1:0] error1;
  logic [ISB_BITS-1:0] error2   [2];
  logic [MSB_BITS-1:0] error3   [3];

  int sum1, sum2, sum3;
  int out1, out2, out3;

  // ---------------------------------------------------------------------------
  // Stages
  // ---------------------------------------------------------------------------
  // Each sum is split into a floor quotient (the carry to the next stage) and
  // the residue kept in the error register.
  always_comb begin
    sum1 = int'(x_lsb) + dither + int'(error1);
    out1 = sum1 >>> LSB_BITS;

    sum2 = int'(x_isb) + out1
         + 2 * int'(error2[0]) - int'(error2[1]);
    out2 = sum2 >>> ISB_BITS;

    sum3 = int'(x_msb) + out2
         + 3 * int'(error3[0]) - 3 * int'(error3[1]) + int'(error3[2]);
    out3 = sum3 >>> MSB_BITS;
  end

  assign y = 4'(out3);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error1    <= '0;
      error2[0] <= '0;
      error2[1] <= '0;
      error3[0] <= '0;
      error3[1] <= '0;
      error3[2] <= '0;
    end else begin
      error1    <= sum1[LSB_BITS-1:0];
      error2[0] <= sum2[ISB_BITS-1:0];
      error2[1] <= error2[0];
      error3[0] <= sum3[MSB_BITS-1:0];
      error3[1] <= error3[0];
      error3[2] <= error3[1];
    end

endmodule

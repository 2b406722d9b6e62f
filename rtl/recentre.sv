// ==============================================================================
// recentre.sv        one band step when the tail code leaves its window
// ==============================================================================
`timescale 1ns/1ps

module recentre #(
  // The window spans 21 cells, so a move of up to 19.2 cells (the widest
  // band step the overlap allows) lands inside it with room for the
  // prediction's error, and codes 4 and 26 leave it before the limits.
  parameter logic [4:0] CODE_LOW  = 5'd5,
  parameter logic [4:0] CODE_HIGH = 5'd25
) (
  input  logic       enable,
  input  logic [4:0] code_bits,
  input  logic [4:0] band,
  output logic       request,
  output logic       up,
  output logic       blocked
);

  // A code above the window means the ring is slow in this band
  always_comb begin
    up      = (code_bits > CODE_HIGH);
    request = enable && (up || code_bits < CODE_LOW);
    blocked = request && (up ? (band == 5'd31) : (band == 5'd0));
  end

endmodule

// ==============================================================================
// serial_divide.sv   unsigned restoring division, one bit a cycle
// ==============================================================================
`timescale 1ns/1ps

module serial_divide #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  localparam int STEP_BITS = $clog2(WIDTH);

  logic [WIDTH-1:0]     numerator;
  logic [WIDTH-1:0]     remainder;
  logic [WIDTH:0]       trial;
  logic [STEP_BITS-1:0] step;
  logic                 running;

  assign trial = {remainder, numerator[WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      numerator <= '0;
      remainder <= '0;
      quotient  <= '0;
      step      <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        numerator <= dividend;
        remainder <= '0;
        quotient  <= '0;
        step      <= '0;
        running   <= 1'b1;
      end else if (running) begin
        numerator <= {numerator[WIDTH-2:0], 1'b0};
        if (!trial[WIDTH]) begin
          remainder <= trial[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= {remainder[WIDTH-2:0], numerator[WIDTH-1]};
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        step <= step + STEP_BITS'(1);
        if (step == STEP_BITS'(WIDTH - 1)) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end

endmodule

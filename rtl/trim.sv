// ==============================================================================
// trim.sv            proportional-gain trim from forced pump counts
// ==============================================================================
`timescale 1ns/1ps

module trim #(
  parameter int SETTLE = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic        count_timeout,
  input  logic [15:0] count,
  output logic        count_start,
  output logic        force_up,
  output logic        force_dn,
  output logic [4:0]  icp_code,
  output logic [15:0] count_up,
  output logic [15:0] count_down,
  output logic        done,
  output logic        failed
);

  // Icp*Rp*Kvp = 2 pi 3.48 MHz N from counts of divided cycles over 2000
  // reference cycles, measured with the pump forced at code K_TRIM
  localparam int          K_TRIM    = 1;
  localparam logic [17:0] NUMERATOR = 18'(27988 * (K_TRIM + 1));

  typedef enum logic [2:0] {IDLE, SETTLE_UP, COUNT_UP, SETTLE_DOWN, COUNT_DOWN, DIVIDE} phase_t;

  phase_t      phase;
  logic [5:0]  settle;
  logic [22:0] dividend;
  logic [22:0] divisor;
  logic [22:0] remainder;
  logic [22:0] quotient;
  logic [4:0]  step;
  logic [23:0] trial;

  assign trial = {remainder[21:0], dividend[22]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      settle      <= '0;
      count_start <= 1'b0;
      force_up    <= 1'b0;
      force_dn    <= 1'b0;
      icp_code    <= 5'(K_TRIM);
      count_up    <= '0;
      count_down  <= '0;
      dividend    <= '0;
      divisor     <= '0;
      remainder   <= '0;
      quotient    <= '0;
      step        <= '0;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      // a go restarts the calibration from any phase
      if (go) begin
        icp_code <= 5'(K_TRIM);
        force_up <= 1'b1;
        force_dn <= 1'b0;
        failed   <= 1'b0;
        settle   <= '0;
        phase    <= SETTLE_UP;
      end else
      case (phase)
        IDLE: ;

        // pump forced up, then down
        SETTLE_UP: begin
          if (settle != 6'(SETTLE - 1))
            settle <= settle + 6'd1;
          else if (!count_busy) begin
            count_start <= 1'b1;
            phase       <= COUNT_UP;
          end
        end
        COUNT_UP:
          if (count_done) begin
            count_up <= count;
            force_up <= 1'b0;
            force_dn <= 1'b1;
            settle   <= '0;
            failed   <= count_timeout;
            done     <= count_timeout;
            if (count_timeout)
              phase <= IDLE;
            else
              phase <= SETTLE_DOWN;
          end
        SETTLE_DOWN: begin
          if (settle != 6'(SETTLE - 1))
            settle <= settle + 6'd1;
          else if (!count_busy) begin
            count_start <= 1'b1;
            phase       <= COUNT_DOWN;
          end
        end
        COUNT_DOWN:
          if (count_done) begin
            count_down <= count;
            force_dn   <= 1'b0;
            if (count_timeout || count >= count_up) begin
              failed <= 1'b1;
              done   <= 1'b1;
              phase  <= IDLE;
            end else begin
              // code + 1 = (27988 (K + 1) + 16 dc) / (32 dc), restoring division
              dividend  <= 23'(NUMERATOR) + 23'({count_up - count, 4'd0});
              divisor   <= 23'({count_up - count, 5'd0});
              remainder <= '0;
              quotient  <= '0;
              step      <= '0;
              phase     <= DIVIDE;
            end
          end

        DIVIDE: begin
          dividend <= {dividend[21:0], 1'b0};
          if (!trial[23]) begin
            remainder <= trial[22:0];
            quotient  <= {quotient[21:0], 1'b1};
          end else begin
            remainder <= {remainder[21:0], dividend[22]};
            quotient  <= {quotient[21:0], 1'b0};
          end
          step <= step + 5'd1;
          if (step == 5'd22) begin
            phase <= IDLE;
            done  <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase

      // clamp once the last quotient bit is in
      if (phase == DIVIDE && step == 5'd22)
        icp_code <= clamp_code({quotient[21:0], !trial[23]});
    end

  function automatic logic [4:0] clamp_code(input logic [22:0] plus_one);
    if (plus_one == 23'd0)
      return 5'd0;
    else if (plus_one > 23'd32)
      return 5'd31;
    else
      return 5'(plus_one - 23'd1);
  endfunction

endmodule

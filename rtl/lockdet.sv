// ==============================================================================
// lockdet.sv         lock and loss of lock from windowed divider counts
// ==============================================================================
`timescale 1ns/1ps

module lockdet #(
  parameter int LIMIT_CYCLES = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] target,
  input  logic [3:0]  tolerance,
  input  logic [3:0]  windows,
  input  logic [15:0] word,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic        count_timeout,
  input  logic [15:0] count,
  output logic        count_start,
  output logic        locked,
  output logic        window_done,
  output logic        loss,
  output logic [1:0]  cause
);

  localparam logic [1:0] CAUSE_LIMIT   = 2'd1;
  localparam logic [1:0] CAUSE_WINDOW  = 2'd2;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd3;

  localparam logic [15:0] WORD_MIN = 16'(3 << 11);
  localparam logic [15:0] WORD_MAX = 16'((28 << 11) - 1);

  logic [3:0] streak;
  logic [8:0] pinned;
  logic       near_target;
  logic       at_limit;

  assign near_target   = (count <= target + 16'(tolerance)) && (count + 16'(tolerance) >= target);
  assign at_limit = (word == WORD_MIN) || (word == WORD_MAX);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_start <= 1'b0;
      locked      <= 1'b0;
      window_done <= 1'b0;
      loss        <= 1'b0;
      cause       <= '0;
      streak      <= '0;
      pinned      <= '0;
    end else begin
      count_start <= 1'b0;
      window_done <= 1'b0;
      loss        <= 1'b0;

      if (!enable) begin
        locked <= 1'b0;
        streak <= '0;
        pinned <= '0;
      end else begin
        // windows back to back
        if (!count_busy && !count_start)
          count_start <= 1'b1;

        // accumulator held at a limit
        if (!at_limit)
          pinned <= '0;
        else if (pinned != 9'(LIMIT_CYCLES))
          pinned <= pinned + 9'd1;

        if (count_done) begin
          window_done <= 1'b1;
          if (!count_timeout && near_target) begin
            if (streak != 4'd15)
              streak <= streak + 4'd1;
            if ({1'b0, streak} + 5'd1 >= {1'b0, windows})
              locked <= 1'b1;
          end else
            streak <= '0;
        end

        if (locked && pinned == 9'(LIMIT_CYCLES)) begin
          locked <= 1'b0;
          loss   <= 1'b1;
          cause  <= CAUSE_LIMIT;
        end else if (locked && count_done && count_timeout) begin
          locked <= 1'b0;
          loss   <= 1'b1;
          cause  <= CAUSE_TIMEOUT;
        end else if (locked && count_done && !near_target) begin
          locked <= 1'b0;
          loss   <= 1'b1;
          cause  <= CAUSE_WINDOW;
        end
      end
    end

endmodule

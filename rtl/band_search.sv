// ==============================================================================
// band_search.sv     binary search of the band nearest the target count
// ==============================================================================
`timescale 1ns/1ps

module band_search #(
  parameter int SETTLE = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [15:0] target,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic        count_timeout,
  input  logic [15:0] count,
  output logic        count_start,
  output logic [4:0]  band,
  output logic        done,
  output logic        failed,

  // counts of the last pair at the kept band and its neighbour
  output logic        pair_known,
  output logic [15:0] kept_count,
  output logic [15:0] neighbour_count,
  output logic        neighbour_above
);

  typedef enum logic [2:0] {IDLE, SETTLE_TRIAL, COUNT_TRIAL, SETTLE_OTHER, COUNT_OTHER} phase_t;

  phase_t      phase;
  logic [5:0]  settle;
  logic [2:0]  bit_index;
  logic [4:0]  result;
  logic [4:0]  last_band;
  logic [15:0] last_count;
  logic [4:0]  other_band;

  // distance of a count from the target
  function automatic logic [15:0] distance(input logic [15:0] value, input logic [15:0] goal);
    return (value > goal) ? value - goal : goal - value;
  endfunction

  always_comb begin
    // the pair is result and result + 1, one of which was the last trial
    other_band = (last_band == result) ? result + 5'd1 : result;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      settle          <= '0;
      bit_index       <= '0;
      result          <= '0;
      last_band       <= '0;
      last_count      <= '0;
      band            <= 5'd16;
      count_start     <= 1'b0;
      done            <= 1'b0;
      failed          <= 1'b0;
      pair_known      <= 1'b0;
      kept_count      <= '0;
      neighbour_count <= '0;
      neighbour_above <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      // a go restarts the calibration from any phase
      if (go) begin
        result     <= '0;
        bit_index  <= 3'd4;
        band       <= 5'd16;
        failed     <= 1'b0;
        pair_known <= 1'b0;
        settle     <= '0;
        phase      <= SETTLE_TRIAL;
      end else
      case (phase)
        IDLE: ;

        // trials from the top bit down
        SETTLE_TRIAL: begin
          if (settle != 6'(SETTLE - 1))
            settle <= settle + 6'd1;
          else if (!count_busy) begin
            count_start <= 1'b1;
            phase       <= COUNT_TRIAL;
          end
        end
        COUNT_TRIAL:
          if (count_done && count_timeout) begin
            failed <= 1'b1;
            done   <= 1'b1;
            phase  <= IDLE;
          end else if (count_done) begin
            last_band  <= band;
            last_count <= count;
            if (count < target)
              result <= band;
            settle <= '0;
            if (bit_index == 3'd0)
              phase <= SETTLE_OTHER;
            else begin
              bit_index <= bit_index - 3'd1;
              band      <= ((count < target) ? band : result) | (5'd1 << (bit_index - 3'd1));
              phase     <= SETTLE_TRIAL;
            end
          end

        // last comparison of the two candidate bands
        SETTLE_OTHER:
          if (last_band == 5'd31 && result == 5'd31) begin
            band  <= 5'd31;
            done  <= 1'b1;
            phase <= IDLE;
          end else begin
            band   <= other_band;
            if (settle != 6'(SETTLE - 1))
              settle <= settle + 6'd1;
            else if (!count_busy) begin
              count_start <= 1'b1;
              phase       <= COUNT_OTHER;
            end
          end
        COUNT_OTHER:
          if (count_done && count_timeout) begin
            failed <= 1'b1;
            done   <= 1'b1;
            phase  <= IDLE;
          end else if (count_done) begin
            pair_known <= 1'b1;
            if (distance(last_count, target) <= distance(count, target)) begin
              band            <= last_band;
              kept_count      <= last_count;
              neighbour_count <= count;
              neighbour_above <= other_band > last_band;
            end else begin
              kept_count      <= count;
              neighbour_count <= last_count;
              neighbour_above <= last_band > other_band;
            end
            done  <= 1'b1;
            phase <= IDLE;
          end

        default: phase <= IDLE;
      endcase
    end

endmodule

// ==============================================================================
// bbpd_cal.sv        BBPD delay trim from the accumulator's mean in lock
// ==============================================================================
`timescale 1ns/1ps

module bbpd_cal #(
  parameter int SETTLE_BITS  = 9,
  parameter int AVERAGE_BITS = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic        abort,
  input  logic [15:0] word,
  input  logic [4:0]  icp_trim,
  input  logic [3:0]  bbpd_start,
  output logic        active,
  output logic [4:0]  icp_code,
  output logic [3:0]  bbpd_code,
  output logic        done,
  output logic        failed
);

  // The loop settles where the BBPD decisions balance. Any offset of that
  // zero from the PFD's leaves a net pump charge that the integral path
  // cancels, so the accumulator's mean moves with Icp. A lower BBPD code
  // delays the BBPD's zero.
  localparam int SUM_BITS = 16 + AVERAGE_BITS;

  typedef enum logic [2:0] {IDLE, SETTLE_A, SUM_A, SETTLE_B, SUM_B, DECIDE} phase_t;

  phase_t                      phase;
  logic [AVERAGE_BITS:0]       timer;
  logic [SUM_BITS-1:0]         sum;
  logic [SUM_BITS-1:0]         sum_a;
  logic signed [SUM_BITS:0]    shift;
  logic signed [SUM_BITS:0]    last_shift;
  logic                        first;
  logic [3:0]                  last_code;
  logic                        rising;
  logic [SUM_BITS:0]           size, last_size;

  assign size      = (shift < 0) ? (SUM_BITS + 1)'(-shift) : (SUM_BITS + 1)'(shift);
  assign last_size = (last_shift < 0) ? (SUM_BITS + 1)'(-last_shift) : (SUM_BITS + 1)'(last_shift);
  assign rising    = (shift > 0);

  assign active = (phase != IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      sum        <= '0;
      sum_a      <= '0;
      shift      <= '0;
      last_shift <= '0;
      first      <= 1'b1;
      last_code  <= '0;
      icp_code   <= '0;
      bbpd_code  <= 4'd8;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort && phase != IDLE) begin
        icp_code <= icp_trim;
        phase    <= IDLE;
      end else
        case (phase)
          IDLE:
            if (go) begin
              bbpd_code <= bbpd_start;
              icp_code  <= icp_trim;
              first     <= 1'b1;
              failed    <= 1'b0;
              timer     <= '0;
              phase     <= SETTLE_A;
            end

          // mean of the word at the trimmed pump code, then at half of it
          SETTLE_A: begin
            timer <= timer + 1'b1;
            if (timer == (AVERAGE_BITS + 1)'((1 << SETTLE_BITS) - 1)) begin
              timer <= '0;
              sum   <= '0;
              phase <= SUM_A;
            end
          end
          SUM_A: begin
            timer <= timer + 1'b1;
            sum   <= sum + SUM_BITS'(word);
            if (timer == (AVERAGE_BITS + 1)'((1 << AVERAGE_BITS) - 1)) begin
              sum_a    <= sum + SUM_BITS'(word);
              icp_code <= icp_trim >> 1;
              timer    <= '0;
              phase    <= SETTLE_B;
            end
          end
          SETTLE_B: begin
            timer <= timer + 1'b1;
            if (timer == (AVERAGE_BITS + 1)'((1 << SETTLE_BITS) - 1)) begin
              timer <= '0;
              sum   <= '0;
              phase <= SUM_B;
            end
          end
          SUM_B: begin
            timer <= timer + 1'b1;
            sum   <= sum + SUM_BITS'(word);
            if (timer == (AVERAGE_BITS + 1)'((1 << AVERAGE_BITS) - 1)) begin
              shift    <= $signed({1'b0, sum + SUM_BITS'(word)}) - $signed({1'b0, sum_a});
              icp_code <= icp_trim;
              phase    <= DECIDE;
            end
          end

          // step towards the code where the mean stops moving
          DECIDE: begin
            timer <= '0;
            if (shift == '0) begin
              done  <= 1'b1;
              phase <= IDLE;
            end else if (!first && (rising != (last_shift > 0))) begin
              if (last_size < size)
                bbpd_code <= last_code;
              done  <= 1'b1;
              phase <= IDLE;
            end else if ((rising && bbpd_code == 4'd15) || (!rising && bbpd_code == 4'd0)) begin
              failed <= 1'b1;
              done   <= 1'b1;
              phase  <= IDLE;
            end else begin
              first      <= 1'b0;
              last_shift <= shift;
              last_code  <= bbpd_code;
              bbpd_code  <= rising ? bbpd_code + 4'd1 : bbpd_code - 4'd1;
              phase      <= SETTLE_A;
            end
          end

          default: phase <= IDLE;
        endcase
    end

endmodule

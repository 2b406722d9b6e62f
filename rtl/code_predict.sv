// ==============================================================================
// code_predict.sv    closure word and band step from counts
// ==============================================================================
`timescale 1ns/1ps

module code_predict #(
  parameter int SETTLE      = 32,
  parameter int PROBE_CELLS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [15:0] target,
  input  logic [4:0]  tail_preset,
  input  logic [4:0]  band_kept,

  // counts of the band search's last pair, when it made them
  input  logic        pair_known,
  input  logic [15:0] kept_count,
  input  logic [15:0] neighbour_count,
  input  logic        neighbour_above,

  input  logic        count_busy,
  input  logic        count_done,
  input  logic        count_timeout,
  input  logic [15:0] count,
  output logic        count_start,

  output logic [4:0]  band,
  output logic [15:0] word,
  output logic [15:0] band_step,
  output logic        done,
  output logic        failed,
  output logic        timed_out
);

  localparam int WORD_MIN   = 3 << 11;
  localparam int WORD_MAX   = (28 << 11) - 1;
  localparam int CODE_MIN   = 3;
  localparam int CODE_MAX   = 27;
  localparam int COUNT_CLIP = 255;

  typedef enum logic [3:0] {
    IDLE, SETTLE_BASE, COUNT_BASE, SETTLE_NEXT, COUNT_NEXT, AIM, SETTLE_PROBE,
    COUNT_PROBE, CHECK, DIVIDE_CODE, DIVIDE_BAND
  } phase_t;

  phase_t      phase;
  logic [5:0]  settle;
  logic [15:0] base_count, next_count, probe_count;
  logic        above;
  logic [15:0] code_shift;

  // ---------------------------------------------------------------------------
  // Probe code and the arithmetic of the prediction
  // ---------------------------------------------------------------------------
  // A ring fast at the preset code is probed below it, a slow one above, so
  // the closure code is interpolated rather than extrapolated.
  logic faster;
  int   probe_code, cells, offset, band_counts, gain;

  always_comb begin
    faster      = base_count > target;
    probe_code  = faster ? int'(tail_preset) - PROBE_CELLS : int'(tail_preset) + PROBE_CELLS;
    probe_code  = (probe_code < CODE_MIN) ? CODE_MIN
                : (probe_code > CODE_MAX) ? CODE_MAX : probe_code;
    cells       = faster ? int'(tail_preset) - probe_code : probe_code - int'(tail_preset);
    offset      = faster ? int'(base_count) - int'(target) : int'(target) - int'(base_count);
    offset      = (offset > COUNT_CLIP) ? COUNT_CLIP : offset;
    band_counts = above ? int'(next_count) - int'(base_count)
                        : int'(base_count) - int'(next_count);
    band_counts = (band_counts > COUNT_CLIP) ? COUNT_CLIP : band_counts;
    gain        = faster ? int'(base_count) - int'(probe_count)
                         : int'(probe_count) - int'(base_count);
  end

  // words = counts x cells / gain, rounded
  logic        divide_start, divide_done;
  logic [23:0] dividend, divisor, quotient;

  assign divisor = 24'(gain);

  serial_divide #(.WIDTH(24)) division (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  function automatic logic [15:0] clip16(input logic [23:0] value);
    return (value > 24'hFFFF) ? 16'hFFFF : value[15:0];
  endfunction

  function automatic logic [15:0] closure_word(input logic [15:0] shift);
    int preset, moved;
    preset = int'(tail_preset) << 11;
    moved  = faster ? preset - int'(shift) : preset + int'(shift);
    return (moved < WORD_MIN) ? 16'(WORD_MIN) : (moved > WORD_MAX) ? 16'(WORD_MAX) : 16'(moved);
  endfunction

  // ---------------------------------------------------------------------------
  // Counts, then the two divisions
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      settle       <= '0;
      base_count   <= '0;
      next_count   <= '0;
      probe_count  <= '0;
      above        <= 1'b1;
      code_shift   <= '0;
      band         <= 5'd16;
      word         <= 16'(15 << 11);
      band_step    <= '0;
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      dividend     <= '0;
      done         <= 1'b0;
      failed       <= 1'b0;
      timed_out    <= 1'b0;
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;
      // a go restarts the calibration from any phase
      if (go) begin
        failed    <= 1'b0;
        timed_out <= 1'b0;
        settle    <= '0;
        band      <= band_kept;
        word      <= {tail_preset, 11'd0};
        if (pair_known) begin
          base_count <= kept_count;
          next_count <= neighbour_count;
          above      <= neighbour_above;
          phase      <= AIM;
        end else begin
          above <= (band_kept != 5'd31);
          phase <= SETTLE_BASE;
        end
      end else
      case (phase)
        IDLE: ;

        // kept band, then its neighbour, at the preset code
        SETTLE_BASE, SETTLE_NEXT, SETTLE_PROBE:
          if (settle != 6'(SETTLE - 1))
            settle <= settle + 6'd1;
          else if (!count_busy) begin
            count_start <= 1'b1;
            phase       <= phase_t'((phase == SETTLE_BASE) ? COUNT_BASE
                                  : (phase == SETTLE_NEXT) ? COUNT_NEXT : COUNT_PROBE);
          end
        COUNT_BASE, COUNT_NEXT, COUNT_PROBE:
          if (count_done && count_timeout) begin
            failed    <= 1'b1;
            timed_out <= 1'b1;
            done      <= 1'b1;
            phase     <= IDLE;
          end else if (count_done) begin
            settle <= '0;
            case (phase)
              COUNT_BASE: begin
                base_count <= count;
                band       <= above ? band_kept + 5'd1 : band_kept - 5'd1;
                phase      <= SETTLE_NEXT;
              end
              COUNT_NEXT: begin
                next_count <= count;
                band       <= band_kept;
                phase      <= AIM;
              end
              default: begin
                probe_count <= count;
                phase       <= CHECK;
              end
            endcase
          end

        // the probe's side follows the kept band's count
        AIM: begin
          word  <= 16'(probe_code << 11);
          phase <= SETTLE_PROBE;
        end

        // a tail or band step that moves no count, or the wrong way, fails
        CHECK:
          if (gain <= 0 || band_counts <= 0) begin
            failed <= 1'b1;
            done   <= 1'b1;
            phase  <= IDLE;
          end else begin
            dividend     <= 24'((offset * cells) << 11) + 24'(gain >> 1);
            divide_start <= 1'b1;
            phase        <= DIVIDE_CODE;
          end

        DIVIDE_CODE:
          if (divide_done) begin
            code_shift   <= clip16(quotient);
            dividend     <= 24'((band_counts * cells) << 11) + 24'(gain >> 1);
            divide_start <= 1'b1;
            phase        <= DIVIDE_BAND;
          end

        DIVIDE_BAND:
          if (divide_done) begin
            band_step <= clip16(quotient);
            word      <= closure_word(code_shift);
            done      <= 1'b1;
            phase     <= IDLE;
          end

        default: phase <= IDLE;
      endcase
    end

endmodule

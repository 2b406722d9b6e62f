// ==============================================================================
// seq.sv             start-up sequencer, closure, lock and failure status
// ==============================================================================
`timescale 1ns/1ps

module seq #(
  // the filtered ring reference needs 157 us to settle to 0.1% at ss
  parameter int BIAS_WAIT    = 16000,
  parameter int CLOSE_LIMIT  = 32,
  parameter int GEAR_CYCLES  = 2048,
  parameter int MOVE_LIMIT   = 3
) (
  input  logic        clk,
  input  logic        rst_n,

  // settings
  input  logic        restart,
  input  logic        band_from_preset,
  input  logic        icp_from_override,
  input  logic [4:0]  band_preset,
  input  logic [4:0]  icp_override,
  input  logic [4:0]  tail_preset,
  input  logic [7:0]  ki,
  input  logic [2:0]  gear_shift,
  input  logic [15:0] word,

  // band search
  output logic        search_go,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic [4:0]  search_band,

  // closure code and band step from counts
  output logic        predict_go,
  input  logic        predict_done,
  input  logic        predict_failed,
  input  logic        predict_timed_out,
  input  logic [4:0]  predict_band,
  input  logic [15:0] predict_word,
  input  logic [15:0] predict_band_step,

  // trim
  output logic        trim_go,
  input  logic        trim_done,
  input  logic        trim_failed,
  input  logic        trim_force_up,
  input  logic        trim_force_dn,
  input  logic [4:0]  trim_icp_code,

  // BBPD calibration
  output logic        cal_go,
  output logic        cal_abort,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        cal_active,
  input  logic [4:0]  cal_icp_code,
  input  logic [3:0]  cal_bbpd_code,

  // lock detection and re-centring
  output logic        lockdet_enable,
  input  logic        lockdet_locked,
  input  logic        lockdet_window_done,
  input  logic        lockdet_loss,
  input  logic [1:0]  lockdet_cause,
  input  logic        count_timeout,
  output logic        recentre_enable,
  input  logic        recentre_request,
  input  logic        recentre_up,
  input  logic        recentre_blocked,

  // integral path
  output logic        acc_enable,
  output logic        acc_load,
  output logic [15:0] acc_load_word,
  output logic [7:0]  acc_ki,

  // analog controls and flags
  output logic [4:0]  band_held,
  output logic [4:0]  icp_held,
  output logic [4:0]  band,
  output logic [4:0]  icp_code,
  output logic [3:0]  bbpd_code,
  output logic        force_up,
  output logic        force_dn,
  output logic        lock,
  output logic        lol,
  output logic [3:0]  state,
  output logic [3:0]  status_code,
  output logic [2:0]  count_owner
);

  // ---------------------------------------------------------------------------
  // States and status codes
  // ---------------------------------------------------------------------------
  localparam logic [3:0] BIAS      = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] TRIM      = 4'd2;
  localparam logic [3:0] CLOSE     = 4'd3;
  localparam logic [3:0] CALIBRATE = 4'd4;
  localparam logic [3:0] LOCKED    = 4'd5;
  localparam logic [3:0] RECENTRE  = 4'd6;
  localparam logic [3:0] FAILED    = 4'd7;
  localparam logic [3:0] PREDICT   = 4'd8;

  localparam logic [3:0] STATUS_BUSY          = 4'd0;
  localparam logic [3:0] STATUS_LOCKED        = 4'd1;
  localparam logic [3:0] STATUS_NO_COUNT      = 4'd2;
  localparam logic [3:0] STATUS_TRIM          = 4'd3;
  localparam logic [3:0] STATUS_RANGE         = 4'd4;
  localparam logic [3:0] STATUS_NO_LOCK       = 4'd5;
  localparam logic [3:0] STATUS_LOST_LIMIT    = 4'd6;
  localparam logic [3:0] STATUS_LOST_WINDOW   = 4'd7;
  localparam logic [3:0] STATUS_LOST_COUNT    = 4'd8;
  localparam logic [3:0] STATUS_BBPD_RANGE    = 4'd9;
  localparam logic [3:0] STATUS_TAIL_STEP     = 4'd10;
  localparam logic [3:0] STATUS_RECENTRE      = 4'd11;

  // count_owner: which block starts the shared counter
  localparam logic [2:0] OWNER_SEARCH  = 3'd1;
  localparam logic [2:0] OWNER_TRIM    = 3'd2;
  localparam logic [2:0] OWNER_LOCKDET = 3'd3;
  localparam logic [2:0] OWNER_PREDICT = 3'd4;

  localparam int WORD_MIN = 3 << 11;
  localparam int WORD_MAX = (28 << 11) - 1;

  logic [13:0] timer;
  logic [5:0]  windows;
  logic [15:0] word_mark;
  logic        settled;
  logic        calibrated;
  logic [8:0]  geared;
  logic        recentre_due;
  logic        range_due;
  logic [15:0] band_step;
  logic [15:0] moved_word;
  logic [1:0]  moves;

  // ---------------------------------------------------------------------------
  // Controls from the state
  // ---------------------------------------------------------------------------
  assign lockdet_enable  = (state == CLOSE) || (state == CALIBRATE) || (state == LOCKED);
  assign recentre_enable = lockdet_enable;
  assign acc_enable      = lockdet_enable || (state == RECENTRE);
  assign geared          = {1'b0, ki} << gear_shift;
  assign acc_ki          = (state == RECENTRE) ? ((geared > 9'd255) ? 8'd255 : geared[7:0]) : ki;
  // The proportional path alone holds the count while the accumulator still
  // ramps, so closure also waits for a window in which the word moved by
  // less than half a cell.
  assign settled = (word > word_mark) ? (word - word_mark < 16'd1024)
                                      : (word_mark - word < 16'd1024);
  // A band step is taken only at the end of a window whose count arrived. A
  // stopped divider lets the accumulator run off at Ki a cycle, and must read
  // as loss of lock rather than as a tail code out of its window.
  assign recentre_due    = recentre_request && lockdet_window_done && !count_timeout;
  assign range_due       = recentre_blocked && lockdet_window_done && !count_timeout;
  assign cal_abort       = (state == CALIBRATE) && (lockdet_loss || recentre_due);

  // A band up asks for a lower code by the measured band step, so the loop
  // closes again near its code rather than at the preset, which could leave
  // the window on the other side and move back.
  always_comb begin
    int moved;
    moved      = recentre_up ? int'(word) - int'(band_step) : int'(word) + int'(band_step);
    moved_word = (moved < WORD_MIN) ? 16'(WORD_MIN)
               : (moved > WORD_MAX) ? 16'(WORD_MAX) : 16'(moved);
  end

  always_comb
    case (state)
      SEARCH:                   count_owner = OWNER_SEARCH;
      PREDICT:                  count_owner = OWNER_PREDICT;
      TRIM:                     count_owner = OWNER_TRIM;
      CLOSE, CALIBRATE, LOCKED: count_owner = OWNER_LOCKDET;
      default:                  count_owner = 3'd0;
    endcase

  // ---------------------------------------------------------------------------
  // Analog controls, registered
  // ---------------------------------------------------------------------------
  // Both forces high turn both pump outputs off in the PFD (each force
  // blocks the other side), so vp rests at Vcm while the loop is open.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band      <= 5'd16;
      icp_code  <= 5'd15;
      bbpd_code <= 4'd8;
      force_up  <= 1'b1;
      force_dn  <= 1'b1;
      lock      <= 1'b0;
    end else begin
      band      <= (state == SEARCH && !band_from_preset) ? search_band
                 : (state == PREDICT)                     ? predict_band
                 :                                          band_held;
      icp_code  <= (state == TRIM) ? trim_icp_code
                 : cal_active      ? cal_icp_code
                 :                   icp_held;
      bbpd_code <= cal_bbpd_code;
      force_up  <= (state == TRIM) ? trim_force_up
                 : (state == BIAS || state == SEARCH || state == PREDICT || state == FAILED);
      force_dn  <= (state == TRIM) ? trim_force_dn
                 : (state == BIAS || state == SEARCH || state == PREDICT || state == FAILED);
      lock      <= (state == LOCKED);
    end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  task automatic fail(input logic [3:0] code);
    status_code <= code;
    lol         <= 1'b1;
    state       <= FAILED;
  endtask

  // one band towards the code's side, a few in a row at most
  task automatic move_band();
    if (moves == 2'(MOVE_LIMIT))
      fail(STATUS_RECENTRE);
    else begin
      band_held     <= recentre_up ? band_held + 5'd1 : band_held - 5'd1;
      acc_load      <= 1'b1;
      acc_load_word <= moved_word;
      moves         <= moves + 2'd1;
      timer         <= '0;
      state         <= RECENTRE;
    end
  endtask

  task automatic locked_now();
    status_code <= STATUS_LOCKED;
    lol         <= 1'b0;
    moves       <= '0;
    state       <= LOCKED;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= BIAS;
      status_code <= STATUS_BUSY;
      lol         <= 1'b0;
      timer       <= '0;
      windows     <= '0;
      word_mark   <= '0;
      band_held   <= 5'd16;
      icp_held    <= 5'd15;
      calibrated    <= 1'b0;
      search_go     <= 1'b0;
      predict_go    <= 1'b0;
      trim_go       <= 1'b0;
      cal_go        <= 1'b0;
      acc_load      <= 1'b0;
      acc_load_word <= 16'(15 << 11);
      band_step     <= '0;
      moves         <= '0;
    end else begin
      search_go  <= 1'b0;
      predict_go <= 1'b0;
      trim_go    <= 1'b0;
      cal_go     <= 1'b0;
      acc_load   <= 1'b0;

      if (restart && state != BIAS) begin
        status_code <= STATUS_BUSY;
        lol         <= 1'b0;
        calibrated    <= 1'b0;
        acc_load      <= 1'b1;
        acc_load_word <= {tail_preset, 11'd0};
        moves         <= '0;
        search_go     <= !band_from_preset;
        band_held   <= band_from_preset ? band_preset : band_held;
        state       <= SEARCH;
      end else
        case (state)
          BIAS: begin
            timer <= timer + 14'd1;
            if (timer == 14'(BIAS_WAIT - 1)) begin
              acc_load      <= 1'b1;
              acc_load_word <= {tail_preset, 11'd0};
              search_go     <= !band_from_preset;
              band_held <= band_from_preset ? band_preset : band_held;
              state     <= SEARCH;
            end
          end

          // open loop: band, closure code, then pump gain
          SEARCH:
            if (band_from_preset || search_done) begin
              if (!band_from_preset && search_failed)
                fail(STATUS_NO_COUNT);
              else begin
                if (!band_from_preset)
                  band_held <= search_band;
                predict_go <= 1'b1;
                state      <= PREDICT;
              end
            end

          // the trim then runs at the code the loop will close at
          PREDICT: begin
            acc_load      <= 1'b1;
            acc_load_word <= predict_word;
            if (predict_done && predict_failed)
              fail(predict_timed_out ? STATUS_NO_COUNT : STATUS_TAIL_STEP);
            else if (predict_done) begin
              band_step <= predict_band_step;
              trim_go   <= !icp_from_override;
              icp_held  <= icp_from_override ? icp_override : icp_held;
              state     <= TRIM;
            end
          end
          TRIM:
            if (icp_from_override || trim_done) begin
              if (!icp_from_override && trim_failed)
                fail(count_timeout ? STATUS_NO_COUNT : STATUS_TRIM);
              else begin
                if (!icp_from_override)
                  icp_held <= trim_icp_code;
                windows   <= '0;
                word_mark <= word;
                state     <= CLOSE;
              end
            end

          // closed loop until the count holds
          CLOSE:
            if (range_due)
              fail(STATUS_RANGE);
            else if (recentre_due)
              move_band(); else if (lockdet_window_done && count_timeout)
              fail(STATUS_NO_COUNT);
            else if (lockdet_window_done && lockdet_locked && settled) begin
              cal_go <= !calibrated;
              if (calibrated)
                locked_now();
              else
                state <= CALIBRATE;
            end else if (lockdet_window_done) begin
              word_mark <= word;
              windows   <= windows + 6'd1;
              if (windows == 6'(CLOSE_LIMIT - 1))
                fail(STATUS_NO_LOCK);
            end

          CALIBRATE:
            if (lockdet_loss)
              lost(lockdet_cause);
            else if (range_due)
              fail(STATUS_RANGE);
            else if (recentre_due)
              move_band(); else if (cal_done && cal_failed)
              fail(STATUS_BBPD_RANGE);
            else if (cal_done) begin
              calibrated <= 1'b1;
              locked_now();
            end

          LOCKED:
            if (lockdet_loss)
              lost(lockdet_cause);
            else if (range_due)
              fail(STATUS_RANGE);
            else if (recentre_due)
              move_band();

          // larger gear for one step of the band
          RECENTRE: begin
            timer <= timer + 14'd1;
            if (timer == 14'(GEAR_CYCLES - 1)) begin
              windows   <= '0;
              word_mark <= word;
              state     <= CLOSE;
            end
          end

          default: ;
        endcase
    end

  // Loss of lock re-acquires from the band search and keeps lol until the
  // next lock.
  task automatic lost(input logic [1:0] cause);
    case (cause)
      2'd1:    status_code <= STATUS_LOST_LIMIT;
      2'd2:    status_code <= STATUS_LOST_WINDOW;
      default: status_code <= STATUS_LOST_COUNT;
    endcase
    lol           <= 1'b1;
    acc_load      <= 1'b1;
    acc_load_word <= {tail_preset, 11'd0};
    moves         <= '0;
    search_go     <= !band_from_preset;
    state         <= SEARCH;
  endtask

endmodule

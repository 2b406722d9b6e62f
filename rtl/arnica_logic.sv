// ==============================================================================
// arnica_logic.sv    PLL control logic on the reference clock
// ==============================================================================
`timescale 1ns/1ps

module arnica_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        early,

  // register port
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // flags
  output logic        lock,
  output logic        lol,

  // analog controls
  output logic [4:0]  band,
  output logic [4:0]  icp_code,
  output logic [3:0]  bbpd_code,
  output logic        force_up,
  output logic        force_dn,
  output logic        sel8,
  output logic [30:0] lines
);

  localparam logic [15:0] TARGET_COUNT = 16'd2000;

  // ---------------------------------------------------------------------------
  // Reset release, one synchroniser for each clock
  // ---------------------------------------------------------------------------
  logic [1:0] ref_reset;
  logic [1:0] div_reset;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      ref_reset <= '0;
    else
      ref_reset <= {ref_reset[0], 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      div_reset <= '0;
    else
      div_reset <= {div_reset[0], 1'b1};

  assign ref_rst_n = ref_reset[1];
  assign div_rst_n = div_reset[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic [1:0] dither_mode;
  logic       band_from_preset, icp_from_override, restart, refused;
  logic [4:0] band_preset, tail_preset, icp_override;
  logic [7:0] ki;
  logic [2:0] gear_shift;
  logic [3:0] lock_windows, lock_tolerance, bbpd_start;
  logic [3:0] state, status_code;
  logic [4:0] band_held, icp_code_held;

  regs registers (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .reg_we            (reg_we),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .sel8              (sel8),
    .dither_mode       (dither_mode),
    .band_from_preset  (band_from_preset),
    .icp_from_override (icp_from_override),
    .band_preset       (band_preset),
    .tail_preset       (tail_preset),
    .ki                (ki),
    .gear_shift        (gear_shift),
    .icp_override      (icp_override),
    .lock_windows      (lock_windows),
    .lock_tolerance    (lock_tolerance),
    .bbpd_start        (bbpd_start),
    .restart           (restart),
    .band              (band),
    .icp_code          (icp_code),
    .bbpd_code         (bbpd_code),
    .state             (state),
    .status_code       (status_code),
    .lock              (lock),
    .lol               (lol),
    .refused           (refused)
  );

  // ---------------------------------------------------------------------------
  // Shared divider counter
  // ---------------------------------------------------------------------------
  logic        count_start, count_busy, count_done, count_timeout;
  logic [15:0] count;
  logic [2:0]  count_owner;
  logic        search_count_start, predict_count_start, trim_count_start;
  logic        lockdet_count_start;

  always_comb
    case (count_owner)
      3'd1:    count_start = search_count_start;
      3'd2:    count_start = trim_count_start;
      3'd3:    count_start = lockdet_count_start;
      3'd4:    count_start = predict_count_start;
      default: count_start = 1'b0;
    endcase

  window_count counter (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .start     (count_start),
    .busy      (count_busy),
    .done      (count_done),
    .timeout   (count_timeout),
    .count     (count)
  );

  // ---------------------------------------------------------------------------
  // Calibrations
  // ---------------------------------------------------------------------------
  logic        search_go, search_done, search_failed;
  logic [4:0]  search_band;
  logic        pair_known, neighbour_above;
  logic [15:0] kept_count, neighbour_count;

  band_search search (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .go              (search_go),
    .target          (TARGET_COUNT),
    .count_busy      (count_busy),
    .count_done      (count_done),
    .count_timeout   (count_timeout),
    .count           (count),
    .count_start     (search_count_start),
    .band            (search_band),
    .done            (search_done),
    .failed          (search_failed),
    .pair_known      (pair_known),
    .kept_count      (kept_count),
    .neighbour_count (neighbour_count),
    .neighbour_above (neighbour_above)
  );

  logic        predict_go, predict_done, predict_failed, predict_timed_out;
  logic [4:0]  predict_band;
  logic [15:0] predict_word, predict_band_step;

  code_predict closure_code (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .go              (predict_go),
    .target          (TARGET_COUNT),
    .tail_preset     (tail_preset),
    .band_kept       (band_held),
    .pair_known      (pair_known && !band_from_preset),
    .kept_count      (kept_count),
    .neighbour_count (neighbour_count),
    .neighbour_above (neighbour_above),
    .count_busy      (count_busy),
    .count_done      (count_done),
    .count_timeout   (count_timeout),
    .count           (count),
    .count_start     (predict_count_start),
    .band            (predict_band),
    .word            (predict_word),
    .band_step       (predict_band_step),
    .done            (predict_done),
    .failed          (predict_failed),
    .timed_out       (predict_timed_out)
  );

  logic        trim_go, trim_done, trim_failed, trim_force_up, trim_force_dn;
  logic [4:0]  trim_icp_code;
  logic [15:0] trim_count_up, trim_count_down;

  trim pump_trim (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .go            (trim_go),
    .count_busy    (count_busy),
    .count_done    (count_done),
    .count_timeout (count_timeout),
    .count         (count),
    .count_start   (trim_count_start),
    .force_up      (trim_force_up),
    .force_dn      (trim_force_dn),
    .icp_code      (trim_icp_code),
    .count_up      (trim_count_up),
    .count_down    (trim_count_down),
    .done          (trim_done),
    .failed        (trim_failed)
  );

  logic        cal_go, cal_abort, cal_done, cal_failed, cal_active;
  logic [4:0]  cal_icp_code;
  logic [3:0]  cal_bbpd_code;
  logic [15:0] word;

  bbpd_cal calibration (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .go         (cal_go),
    .abort      (cal_abort),
    .word       (word),
    .icp_trim   (icp_code_held),
    .bbpd_start (bbpd_start),
    .active     (cal_active),
    .icp_code   (cal_icp_code),
    .bbpd_code  (cal_bbpd_code),
    .done       (cal_done),
    .failed     (cal_failed)
  );

  // ---------------------------------------------------------------------------
  // Lock and re-centring
  // ---------------------------------------------------------------------------
  logic       lockdet_enable, lockdet_locked, lockdet_window_done, lockdet_loss;
  logic [1:0] lockdet_cause;

  lockdet detector (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (lockdet_enable),
    .target        (TARGET_COUNT),
    .tolerance     (lock_tolerance),
    .windows       (lock_windows),
    .word          (word),
    .count_busy    (count_busy),
    .count_done    (count_done),
    .count_timeout (count_timeout),
    .count         (count),
    .count_start   (lockdet_count_start),
    .locked        (lockdet_locked),
    .window_done   (lockdet_window_done),
    .loss          (lockdet_loss),
    .cause         (lockdet_cause)
  );

  logic recentre_enable, recentre_request, recentre_up, recentre_blocked;

  recentre centring (
    .enable    (recentre_enable),
    .code_bits (word[15:11]),
    .band      (band_held),
    .request   (recentre_request),
    .up        (recentre_up),
    .blocked   (recentre_blocked)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  logic        acc_enable, acc_load;
  logic [15:0] acc_load_word;
  logic [7:0]  acc_ki;

  seq sequencer (
    .clk                 (ref_clk),
    .rst_n               (ref_rst_n),
    .restart             (restart),
    .band_from_preset    (band_from_preset),
    .icp_from_override   (icp_from_override),
    .band_preset         (band_preset),
    .icp_override        (icp_override),
    .tail_preset         (tail_preset),
    .ki                  (ki),
    .gear_shift          (gear_shift),
    .word                (word),
    .search_go           (search_go),
    .search_done         (search_done),
    .search_failed       (search_failed),
    .search_band         (search_band),
    .predict_go          (predict_go),
    .predict_done        (predict_done),
    .predict_failed      (predict_failed),
    .predict_timed_out   (predict_timed_out),
    .predict_band        (predict_band),
    .predict_word        (predict_word),
    .predict_band_step   (predict_band_step),
    .trim_go             (trim_go),
    .trim_done           (trim_done),
    .trim_failed         (trim_failed),
    .trim_force_up       (trim_force_up),
    .trim_force_dn       (trim_force_dn),
    .trim_icp_code       (trim_icp_code),
    .cal_go              (cal_go),
    .cal_abort           (cal_abort),
    .cal_done            (cal_done),
    .cal_failed          (cal_failed),
    .cal_active          (cal_active),
    .cal_icp_code        (cal_icp_code),
    .cal_bbpd_code       (cal_bbpd_code),
    .lockdet_enable      (lockdet_enable),
    .lockdet_locked      (lockdet_locked),
    .lockdet_window_done (lockdet_window_done),
    .lockdet_loss        (lockdet_loss),
    .lockdet_cause       (lockdet_cause),
    .count_timeout       (count_timeout),
    .recentre_enable     (recentre_enable),
    .recentre_request    (recentre_request),
    .recentre_up         (recentre_up),
    .recentre_blocked    (recentre_blocked),
    .acc_enable          (acc_enable),
    .acc_load            (acc_load),
    .acc_load_word       (acc_load_word),
    .acc_ki              (acc_ki),
    .band_held           (band_held),
    .icp_held            (icp_code_held),
    .band                (band),
    .icp_code            (icp_code),
    .bbpd_code           (bbpd_code),
    .force_up            (force_up),
    .force_dn            (force_dn),
    .lock                (lock),
    .lol                 (lol),
    .state               (state),
    .status_code         (status_code),
    .count_owner         (count_owner)
  );

  // ---------------------------------------------------------------------------
  // Integral path
  // ---------------------------------------------------------------------------
  integral_path integral (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (acc_enable),
    .early       (early),
    .ki          (acc_ki),
    .load        (acc_load),
    .load_word   (acc_load_word),
    .dither_mode (dither_mode),
    .word        (word),
    .lines       (lines)
  );

endmodule

// ==============================================================================
// logic_bench_top.sv  arnica_logic with its clocks for the cocotb bench
// ==============================================================================
`timescale 1ns/1fs

module logic_bench_top;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        early;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [63:0] div_half_fs = 64'd0;

  logic [7:0]  reg_rdata;
  logic        lock, lol, force_up, force_dn, sel8;
  logic [4:0]  band, icp_code;
  logic [3:0]  bbpd_code;
  logic [30:0] lines;

  arnica_logic dut (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .early     (early),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .lol       (lol),
    .band      (band),
    .icp_code  (icp_code),
    .bbpd_code (bbpd_code),
    .force_up  (force_up),
    .force_dn  (force_dn),
    .sel8      (sel8),
    .lines     (lines)
  );

  // 100 MHz reference
  always #5 ref_clk = ~ref_clk;

  // The bench sets the divider's half period once a reference cycle; zero
  // stops the divider.
  always begin
    if (div_half_fs == 64'd0) begin
      div_clk = 1'b0;
      @(div_half_fs);
    end else
      #(div_half_fs * 1.0e-6) div_clk = ~div_clk;
  end

  // One vector of the outputs and the integral path's internals, so that the
  // bench reads a single value each cycle
  logic [255:0] probe;

  assign probe = {
    49'd0,
    dut.tail_preset,                   // 206:202
    dut.sequencer.moves,               // 201:200
    dut.sequencer.band_step,           // 199:184
    dut.closure_code.above,            // 183
    dut.closure_code.probe_count,      // 182:167
    dut.closure_code.next_count,       // 166:151
    dut.closure_code.base_count,       // 150:135
    dut.acc_load_word,                 // 134:119
    dut.pump_trim.count_down,          // 118:103
    dut.pump_trim.count_up,            // 102:87
    dut.ref_rst_n,                     // 86
    dut.dither_mode,                   // 85:84
    dut.acc_ki,                        // 83:76
    dut.acc_load,                      // 75
    dut.acc_enable,                    // 74
    dut.status_code,                   // 73:70
    dut.state,                         // 69:66
    lol, lock, sel8, force_dn, force_up, // 65:61
    bbpd_code,                         // 60:57
    icp_code,                          // 56:52
    band,                              // 51:47
    dut.word,                          // 46:31
    lines                              // 30:0
  };

  // every output bit, for the reset test
  logic [57:0] outputs;

  assign outputs = {reg_rdata, lock, lol, band, icp_code, bbpd_code, force_up, force_dn, sel8, lines};

endmodule

// ==============================================================================
// trim_tb.sv         trim codes from given count pairs, for the model
// ==============================================================================
`timescale 1ns/1ps

module trim_tb #(
  parameter int MAX_PAIRS = 8192
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        go = 1'b0;
  logic        count_done = 1'b0;
  logic [15:0] count = '0;
  logic        count_start, force_up, force_dn, done, failed;
  logic [4:0]  icp_code;
  logic [15:0] count_up, count_down;

  logic [31:0] pairs [MAX_PAIRS];
  string       pairs_file, output_file;
  int          total, handle;

  trim dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .go            (go),
    .count_busy    (1'b0),
    .count_done    (count_done),
    .count_timeout (1'b0),
    .count         (count),
    .count_start   (count_start),
    .force_up      (force_up),
    .force_dn      (force_dn),
    .icp_code      (icp_code),
    .count_up      (count_up),
    .count_down    (count_down),
    .done          (done),
    .failed        (failed)
  );

  always #5 clk = ~clk;

  // answer a count request with the given count
  task automatic answer(input logic [15:0] value);
    @(negedge clk);
    while (!count_start)
      @(negedge clk);
    count      = value;
    count_done = 1'b1;
    @(negedge clk);
    count_done = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("pairs=%s", pairs_file) ||
        !$value$plusargs("output=%s", output_file) ||
        !$value$plusargs("count=%d", total)) begin
      $display("FAIL: need +pairs= +output= +count=");
      $fatal(1);
    end
    if (total < 1 || total > MAX_PAIRS) begin
      $display("FAIL: count %0d outside 1..%0d", total, MAX_PAIRS);
      $fatal(1);
    end
    $readmemh(pairs_file, pairs, 0, total - 1);
    handle = $fopen(output_file, "w");
    if (handle == 0) begin
      $display("FAIL: cannot write %s", output_file);
      $fatal(1);
    end

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < total; n++) begin
      @(negedge clk);
      go = 1'b1;
      @(negedge clk);
      go = 1'b0;
      if (!force_up || force_dn) begin
        $display("FAIL: pump not forced up at pair %0d", n);
        $fatal(1);
      end
      answer(pairs[n][31:16]);
      answer(pairs[n][15:0]);
      while (!done)
        @(negedge clk);
      if ($isunknown(icp_code) || $isunknown(failed)) begin
        $display("FAIL: unknown result at pair %0d", n);
        $fatal(1);
      end
      $fdisplay(handle, "%0d %0d %0d %0d", pairs[n][31:16], pairs[n][15:0], failed, icp_code);
    end
    $fclose(handle);
    $finish;
  end

endmodule

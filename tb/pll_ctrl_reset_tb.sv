// ---------------------------------------------------------------------------
// pll_ctrl_reset_tb.sv   Unknown-output test of pll_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam real CLK_PERIOD_NS = 16.0;
  localparam real FBC_PERIOD_NS = 16.1;
  localparam int  RUN_CYCLES    = 1200;

  // ---------------------------------------------------------------------------
  // Stimulus and two instances
  // ---------------------------------------------------------------------------

  logic       clk;
  logic       rst_n;
  logic       fbc_running;
  logic       wide;
  logic       psel;
  logic       penable;
  logic       pwrite;
  logic [5:0] paddr;
  logic [7:0] pwdata;

  // Outputs of each instance, packed in port order
  logic [7:0] prdata_stopped;
  logic [7:0] prdata_running;
  logic [25:0] outputs_stopped;
  logic [25:0] outputs_running;

  logic pready_stopped,  en_bias_stopped, en_vco_stopped, en_pfd_stopped, en_cp_stopped;
  logic preset_stopped,  precharge_stopped, locked_stopped, fail_stopped;
  logic pready_running,  en_bias_running, en_vco_running, en_pfd_running, en_cp_running;
  logic preset_running,  precharge_running, locked_running, fail_running;
  logic [3:0] band_stopped, trim_stopped, band_running, trim_running;
  logic en_div_stopped, m100_stopped, m250_stopped;
  logic en_div_running, m100_running, m250_running;

  pll_ctrl u_stopped (
    .clk       (clk),
    .rst_n     (rst_n),
    .fbc       (1'b0),
    .wide      (wide),
    .rail      (1'b1),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata_stopped),
    .pready    (pready_stopped),
    .en_bias   (en_bias_stopped),
    .en_vco    (en_vco_stopped),
    .en_pfd    (en_pfd_stopped),
    .en_cp     (en_cp_stopped),
    .preset    (preset_stopped),
    .precharge (precharge_stopped),
    .band      (band_stopped),
    .trim      (trim_stopped),
    .locked    (locked_stopped),
    .fail      (fail_stopped),
    .en_div    (en_div_stopped),
    .m100      (m100_stopped),
    .m250      (m250_stopped)
  );

  pll_ctrl u_running (
    .clk       (clk),
    .rst_n     (rst_n),
    .fbc       (fbc_running),
    .wide      (wide),
    .rail      (1'b0),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata_running),
    .pready    (pready_running),
    .en_bias   (en_bias_running),
    .en_vco    (en_vco_running),
    .en_pfd    (en_pfd_running),
    .en_cp     (en_cp_running),
    .preset    (preset_running),
    .precharge (precharge_running),
    .band      (band_running),
    .trim      (trim_running),
    .locked    (locked_running),
    .fail      (fail_running),
    .en_div    (en_div_running),
    .m100      (m100_running),
    .m250      (m250_running)
  );

  assign outputs_stopped = {prdata_stopped, pready_stopped, en_bias_stopped, en_vco_stopped,
                            en_pfd_stopped, en_cp_stopped, preset_stopped, precharge_stopped,
                            band_stopped, trim_stopped, locked_stopped, fail_stopped,
                            en_div_stopped, m100_stopped, m250_stopped};
  assign outputs_running = {prdata_running, pready_running, en_bias_running, en_vco_running,
                            en_pfd_running, en_cp_running, preset_running, precharge_running,
                            band_running, trim_running, locked_running, fail_running,
                            en_div_running, m100_running, m250_running};

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    forever #(CLK_PERIOD_NS / 2.0) clk = !clk;
  end

  // fbc starts unknown, as a divider output does before it runs
  initial begin
    fbc_running = 1'bx;
    #(3.3);
    fbc_running = 1'b0;
    forever #(FBC_PERIOD_NS / 2.0) fbc_running = !fbc_running;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  // One named check, passed when every sample of it was known
  int unknown_samples;

  task automatic sample_outputs(input string where);
    if ($isunknown(outputs_stopped)) begin
      if (unknown_samples < 4)
        $display("FAIL %s, fbc stopped: outputs %b at %0t", where, outputs_stopped, $time);
      unknown_samples++;
    end
    if ($isunknown(outputs_running)) begin
      if (unknown_samples < 4)
        $display("FAIL %s, fbc running: outputs %b at %0t", where, outputs_running, $time);
      unknown_samples++;
    end
  endtask

  task automatic close_check(input string name);
    if (unknown_samples == 0) begin
      $display("PASS %s", name);
      passed++;
    end else begin
      $display("FAIL %s (%0d unknown samples)", name, unknown_samples);
      failed++;
    end
    unknown_samples = 0;
  endtask

  task automatic expect_equal(input string name, input logic [7:0] value, input logic [7:0] expected);
    if (value === expected) begin
      $display("PASS %s = 0x%02h", name, value);
      passed++;
    end else begin
      $display("FAIL %s = 0x%02h, expected 0x%02h", name, value, expected);
      failed++;
    end
  endtask

  task automatic run_cycles(input int cycles, input string where);
    repeat (cycles) begin
      @(negedge clk);
      sample_outputs(where);
    end
  endtask

  // APB read on both instances, checked in the access phase
  task automatic read_register(input logic [5:0] address, input string name,
                               input logic check_value, input logic [7:0] expected);
    @(negedge clk);
    psel    = 1'b1;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk);
    penable = 1'b1;
    sample_outputs(name);
    close_check({"outputs known during read of ", name});
    if (check_value) begin
      expect_equal({name, ", fbc stopped"}, prdata_stopped, expected);
      expect_equal({name, ", fbc running"}, prdata_running, expected);
    end
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    paddr   = 6'd0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    unknown_samples = 0;
    rst_n   = 1'b0;
    wide    = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 6'd0;
    pwdata  = 8'd0;

    // In reset
    #1;
    sample_outputs("in reset");
    run_cycles(8, "in reset");
    close_check("outputs known in reset");

    // Release and run through the start-up and the first windows
    @(posedge clk);
    #(5.0);
    rst_n = 1'b1;
    run_cycles(RUN_CYCLES, "after reset");
    close_check("outputs known after reset");

    // Reset values through APB
    read_register(6'h00, "CONTROL",          1'b1, 8'h03);
    read_register(6'h03, "MANUAL",           1'b1, 8'h88);
    read_register(6'h05, "SEARCH_WINDOW",    1'b1, 8'd160);
    read_register(6'h06, "LOCK_WINDOW",      1'b1, 8'd64);
    read_register(6'h07, "TARGET_LO",        1'b1, 8'h40);
    read_register(6'h08, "TARGET_HI",        1'b1, 8'h01);
    read_register(6'h0C, "MODE",             1'b1, 8'h00);
    read_register(6'h01, "STATUS",           1'b0, 8'h00);
    read_register(6'h02, "STATE",            1'b0, 8'h00);
    read_register(6'h04, "CODES",            1'b0, 8'h00);
    read_register(6'h09, "COUNT_LO",         1'b0, 8'h00);
    read_register(6'h0A, "COUNT_HI",         1'b0, 8'h00);
    read_register(6'h10, "TRIM_TABLE 0x10",  1'b0, 8'h00);
    read_register(6'h20, "TYPICAL_COUNT 0x20", 1'b0, 8'h00);
    read_register(6'h3F, "unused 0x3F",      1'b1, 8'h00);

    // Without fbc edges the first handshake must time out
    expect_equal("fail, fbc stopped", {7'd0, fail_stopped}, 8'd1);
    read_register(6'h01, "STATUS", 1'b0, 8'h00);
    expect_equal("STATUS fail code, fbc stopped", {5'd0, prdata_stopped[6:4]}, 8'd2);
    expect_equal("STATUS fail code, fbc running", {5'd0, prdata_running[6:4]}, 8'd0);
    expect_equal("STATUS rail, rail held high", {7'd0, prdata_stopped[3]}, 8'd1);
    expect_equal("STATUS rail, rail held low", {7'd0, prdata_running[3]}, 8'd0);
    expect_equal("fail, fbc running", {7'd0, fail_running}, 8'd0);

    // A second reset in the middle of a count window
    run_cycles(40, "before second reset");
    close_check("outputs known before second reset");
    #(3.0);
    rst_n = 1'b0;
    run_cycles(4, "in second reset");
    close_check("outputs known in second reset");
    #(7.0);
    rst_n = 1'b1;
    run_cycles(RUN_CYCLES, "after second reset");
    close_check("outputs known after second reset");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "pll_ctrl reset test failed");
    $finish;
  end

endmodule

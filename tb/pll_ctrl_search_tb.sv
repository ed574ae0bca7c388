// ---------------------------------------------------------------------------
// pll_ctrl_search_tb.sv   Band search, trim and lock of pll_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl_search_tb;

  // ---------------------------------------------------------------------------
  // Oscillator at mid control, typical band map
  // ---------------------------------------------------------------------------

  real band_ghz [16] = '{4.3713, 4.3167, 4.2614, 4.2102, 4.1561, 4.1081, 4.0598, 4.0144,
                         3.9645, 3.9214, 3.8780, 3.8370, 3.7942, 3.7551, 3.7158, 3.6788};

  real  clk_period_ns;
  real  frequency_scale;
  logic fbc_enable;
  real  fbc_phase_ns;

  logic       clk;
  logic       rst_n;
  logic       fbc;
  logic       wide;
  logic       rail;
  logic       psel;
  logic       penable;
  logic       pwrite;
  logic [5:0] paddr;
  logic [7:0] pwdata;
  logic [7:0] prdata;
  logic       pready;
  logic       en_bias;
  logic       en_vco;
  logic       en_pfd;
  logic       en_cp;
  logic       preset;
  logic       precharge;
  logic [3:0] band;
  logic [3:0] trim;
  logic       locked;
  logic       fail;

  pll_ctrl u_dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fbc       (fbc),
    .wide      (wide),
    .rail      (rail),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .en_bias   (en_bias),
    .en_vco    (en_vco),
    .en_pfd    (en_pfd),
    .en_cp     (en_cp),
    .preset    (preset),
    .precharge (precharge),
    .band      (band),
    .trim      (trim),
    .locked    (locked),
    .fail      (fail)
  );

  initial begin
    clk = 1'b0;
    forever #(clk_period_ns / 2.0) clk = !clk;
  end

  // fbc = f / 64, from the band in use
  initial begin
    fbc = 1'b0;
    #(fbc_phase_ns);
    forever begin
      if (fbc_enable && en_vco) begin
        #(32.0 / (band_ghz[band] * frequency_scale));
        fbc = !fbc;
      end else begin
        #(1.0);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Checks and APB
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic expect_equal(input string name, input int value, input int expected);
    if (value == expected) begin
      $display("PASS %s = %0d", name, value);
      passed++;
    end else begin
      $display("FAIL %s = %0d, expected %0d", name, value, expected);
      failed++;
    end
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [7:0] data);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [7:0] data);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(negedge clk);
    penable = 1'b1;
    data    = prdata;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic start_from_reset(input real clk_ns, input real scale);
    clk_period_ns   = clk_ns;
    frequency_scale = scale;
    fbc_enable      = 1'b1;
    wide            = 1'b0;
    rail            = 1'b0;
    rst_n           = 1'b0;
    #(100.0);
    rst_n = 1'b1;
  endtask

  // Waits for locked or fail, at most the given clk cycles
  task automatic wait_for_end(input int cycles);
    int count;
    count = 0;
    while (!locked && !fail && count < cycles) begin
      @(posedge clk);
      count++;
    end
  endtask

  // Waits for fail, at most the given clk cycles
  task automatic wait_for_fail(input int cycles);
    int count;
    count = 0;
    while (!fail && count < cycles) begin
      @(posedge clk);
      count++;
    end
  endtask

  task automatic read_count(output int count);
    logic [7:0] low;
    logic [7:0] high;
    apb_read(6'h09, low);
    apb_read(6'h0A, high);
    count = {high[0], low};
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  logic [7:0] data;
  int         earlier;
  int         searches;
  int         count;
  int         odd_totals;
  time        lock_time;

  // Sequencer timing in clk cycles
  time bias_rise;
  time vco_rise;
  time window_rise;

  initial begin
    @(posedge en_bias) bias_rise = $time;
    @(posedge en_vco) vco_rise = $time;
    @(posedge u_dut.window_en) window_rise = $time;
  end

  // Latest edges of the outputs
  time bias_fall_last;
  time bias_rise_last;
  time vco_rise_last;
  time cp_rise_last;
  time cp_fall_last;
  time locked_fall_last;

  always @(negedge en_bias) bias_fall_last   = $time;
  always @(posedge en_bias) bias_rise_last   = $time;
  always @(posedge en_vco)  vco_rise_last    = $time;
  always @(posedge en_cp)   cp_rise_last     = $time;
  always @(negedge en_cp)   cp_fall_last     = $time;
  always @(negedge locked)  locked_fall_last = $time;

  // precharge follows the PRESET state one cycle late, as the other
  // registered outputs do, and every whole pulse lasts 20 cycles
  logic was_preset;
  int   precharge_cycles = 0;
  int   precharge_pulses = 0;
  int   precharge_odd    = 0;
  int   precharge_wrong  = 0;
  int   precharge_rises  = 0;
  int   locked_rises     = 0;
  time  precharge_rise;
  time  fail_rise_last;

  always @(posedge clk or negedge u_dut.reset_n) begin
    if (!u_dut.reset_n) begin
      was_preset       <= 1'b0;
      precharge_cycles = 0;
    end else begin
      was_preset <= u_dut.state == 4'd2;
      if (precharge) begin
        precharge_cycles++;
      end else if (precharge_cycles != 0) begin
        precharge_pulses++;
        if (precharge_cycles != 20 && u_dut.state != 4'd0)
          precharge_odd++;
        precharge_cycles = 0;
      end
    end
  end

  always @(negedge clk) if (precharge !== was_preset) precharge_wrong++;
  always @(posedge precharge) precharge_rises++;
  always @(posedge locked)    locked_rises++;
  always @(posedge fail)      fail_rise_last = $time;

  initial @(posedge precharge) precharge_rise = $time;

  function automatic int cycles_between(input time first, input time last);
    return int'((last - first) / time'(clk_period_ns));
  endfunction

  initial begin
    psel            = 1'b0;
    penable         = 1'b0;
    pwrite          = 1'b0;
    paddr           = 6'd0;
    pwdata          = 8'd0;
    clk_period_ns   = 16.0;
    frequency_scale = 1.0;
    fbc_enable      = 1'b1;
    fbc_phase_ns    = 0.0;
    wide            = 1'b0;
    rail            = 1'b0;

    // Cold start at 4.0 GHz, trim entry k holds k
    start_from_reset(16.0, 1.0);
    for (int k = 0; k < 8; k++)
      apb_write(6'h10 + 6'(k), {4'(2 * k + 1), 4'(2 * k)});
    wait_for_end(3000);
    lock_time = $time;
    expect_equal("cold start locked", locked, 1);
    expect_equal("cold start band", band, 7);
    expect_equal("cold start trim", trim, 7);
    expect_equal("cold start en_pfd", en_pfd, 1);
    expect_equal("cold start preset", preset, 0);
    expect_equal("cold start precharge", precharge, 0);
    expect_equal("precharge rises with en_vco at a cold start", precharge_rise == vco_rise, 1);
    expect_equal("cold start precharges once", precharge_rises, 1);
    read_count(count);
    expect_equal("last count, band 8, within 2 of 317", (count >= 315 && count <= 319), 1);
    $display("cold start lock at %0.2f us", (lock_time - 100) / 1000.0);
    // 16 us before BIAS grew from 32 to 96 cycles (1.024 us more)
    expect_equal("cold start lock within 17.1 us", lock_time < 17124, 1);

    expect_equal("en_bias to en_vco, cycles", int'((vco_rise - bias_rise) / 16), 96);
    // The enable pins are registered and follow the state by one cycle
    expect_equal("en_vco to first window, cycles", int'((window_rise - vco_rise) / 16), 27);

    // Loss of lock soon after lock, and relock in a second search
    earlier = precharge_rises;
    repeat (4) begin
      @(negedge clk) wide = 1'b1;
      @(negedge clk) wide = 1'b0;
      @(negedge clk);
    end
    repeat (4) @(negedge clk);
    expect_equal("slip drops locked", locked, 0);
    apb_read(6'h01, data);
    expect_equal("STATUS lost", data[1], 1);
    wait_for_end(3000);
    expect_equal("relocked", locked, 1);
    expect_equal("relock precharges once", precharge_rises - earlier, 1);
    apb_read(6'h01, data);
    expect_equal("lost stays set", data[1], 1);
    apb_write(6'h00, 8'h0B);
    repeat (3) @(negedge clk);
    apb_read(6'h01, data);
    expect_equal("restart clears lost", data[1], 0);

    // Three wide samples in 16 cycles keep lock
    wait_for_end(3000);
    repeat (3) begin
      @(negedge clk) wide = 1'b1;
      @(negedge clk) wide = 1'b0;
      repeat (2) @(negedge clk);
    end
    repeat (20) @(negedge clk);
    expect_equal("three wide samples keep lock", locked, 1);

    // Reference of 100 MHz cannot be reached
    start_from_reset(20.0, 1.0);
    wait_for_end(3000);
    expect_equal("100 MHz reference fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("100 MHz fail code", data[6:4], 1);
    expect_equal("100 MHz band", band, 15);

    // fbc stops in the middle of the second window
    start_from_reset(16.0, 1.0);
    repeat (52 + 180 + 80) @(posedge clk);
    fbc_enable = 1'b0;
    wait_for_end(400);
    expect_equal("fbc stopped fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("fbc stopped fail code", data[6:4], 2);

    // A restart with fbc back searches again
    fbc_enable = 1'b1;
    apb_write(6'h00, 8'h0B);
    repeat (3) @(negedge clk);
    expect_equal("restart clears fail", fail, 0);
    wait_for_end(3000);
    expect_equal("locked after restart", locked, 1);

    // Manual codes
    start_from_reset(16.0, 1.0);
    apb_write(6'h03, 8'h5C);
    apb_write(6'h00, 8'h07);
    apb_write(6'h00, 8'h0F);
    wait_for_end(3000);
    expect_equal("manual band", band, 12);
    expect_equal("manual trim", trim, 5);

    // Oscillator 1 % fast at every band
    start_from_reset(16.0, 1.01);
    wait_for_end(3000);
    expect_equal("fast oscillator locked", locked, 1);
    expect_equal("fast oscillator band", band, 8);

    // Both edges counted, so odd totals occur over fbc phases
    odd_totals = 0;
    for (int k = 0; k < 8; k++) begin
      fbc_phase_ns = 2.0 * k + 0.3;
      start_from_reset(16.0, 1.0 + 0.0007 * k);
      wait_for_end(3000);
      read_count(count);
      if (count % 2 == 1)
        odd_totals++;
    end
    expect_equal("odd totals seen", odd_totals > 0, 1);

    // Restart drops en_bias for 32 cycles and runs the bias start-up again
    start_from_reset(16.0, 1.0);
    wait_for_end(3000);
    apb_write(6'h00, 8'h0B);
    @(posedge en_vco) #1;
    expect_equal("restart holds en_bias low, cycles", cycles_between(bias_fall_last, bias_rise_last), 32);
    expect_equal("en_bias to en_vco after restart, cycles", cycles_between(bias_rise_last, vco_rise_last), 96);
    wait_for_end(3000);
    expect_equal("locked after the bias restart", locked, 1);

    // start low then high holds en_bias low for 32 cycles after start returns
    apb_write(6'h00, 8'h02);
    repeat (5) @(negedge clk);
    apb_write(6'h00, 8'h03);
    @(posedge en_bias) #1;
    expect_equal("start low then high holds en_bias low over 32 cycles",
                 cycles_between(bias_fall_last, bias_rise_last) > 32, 1);

    // Acquisition time-out with wide held high: a second search, then fail code 3
    start_from_reset(16.0, 1.0);
    wide = 1'b1;
    @(negedge en_cp) #1;
    expect_equal("first acquisition times out after 2048 cycles", cycles_between(cp_rise_last, cp_fall_last), 2048);
    @(negedge clk);
    expect_equal("first time-out does not fail", fail, 0);
    expect_equal("first time-out searches again with preset", preset, 1);
    @(negedge en_cp) #1;
    expect_equal("second acquisition times out after 2048 cycles", cycles_between(cp_rise_last, cp_fall_last), 2048);
    repeat (2) @(negedge clk);
    expect_equal("second time-out fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("acquisition time-out fail code", data[6:4], 3);
    apb_read(6'h02, data);
    expect_equal("acquisition time-out state FAIL", data[3:0], 9);

    // Restart from that fail kicks the bias and locks once wide is quiet
    wide = 1'b0;
    apb_write(6'h00, 8'h0B);
    @(posedge en_bias) #1;
    expect_equal("restart from fail holds en_bias low, cycles", cycles_between(bias_fall_last, bias_rise_last), 32);
    expect_equal("restart clears the time-out fail", fail, 0);
    wait_for_end(3000);
    expect_equal("locked after restart from the time-out", locked, 1);

    // A loop that locks in its second search does not fail
    start_from_reset(16.0, 1.0);
    wide = 1'b1;
    @(negedge en_cp) #1;
    wide = 1'b0;
    wait_for_end(4000);
    expect_equal("lock in the second search", locked, 1);
    apb_read(6'h01, data);
    expect_equal("lock in the second search leaves STATUS without fail", data[6:2], 0);

    // A lock that lasts ACQUIRE_WINDOW clears the retry, so a later loss
    // without auto_relock gets two searches
    apb_write(6'h00, 8'h01);
    repeat (2100) @(negedge clk);
    expect_equal("lock in the second search held over the time-out", locked, 1);
    wide = 1'b1;
    @(negedge en_cp) #1;
    expect_equal("loss without auto_relock times out after 2048 cycles in ACQUIRE",
                 cycles_between(locked_fall_last, cp_fall_last), 2048);
    @(negedge clk);
    expect_equal("time-out after a lasting lock searches again before failing", fail, 0);
    wait_for_end(4000);
    expect_equal("second search after the loss fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("second search after the loss fail code", data[6:4], 3);
    wide = 1'b0;

    // A short lock in the second attempt keeps the retry. Without
    // auto_relock the attempt's time-out runs on through the lock.
    start_from_reset(16.0, 1.0);
    wide = 1'b1;
    @(negedge en_cp) #1;
    wide = 1'b0;
    wait_for_end(4000);
    expect_equal("lock in the second search before a short loss", locked, 1);
    apb_write(6'h00, 8'h01);
    earlier = precharge_rises;
    wide = 1'b1;
    wait_for_fail(2100);
    expect_equal("short lock in the second attempt without auto_relock fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("short lock in the second attempt fail code", data[6:4], 3);
    expect_equal("short lock's attempt lasts 2048 cycles from the pump's enable",
                 cycles_between(cp_rise_last, cp_fall_last), 2048);
    expect_equal("short lock without auto_relock searches no more", precharge_rises - earlier, 0);
    wide = 1'b0;

    // With auto_relock the search after a short lock is the next attempt
    start_from_reset(16.0, 1.0);
    wide = 1'b1;
    @(negedge en_cp) #1;
    wide = 1'b0;
    wait_for_end(4000);
    expect_equal("lock in the second search before a short loss, auto_relock", locked, 1);
    earlier = precharge_rises;
    wide = 1'b1;
    repeat (20) @(negedge clk);
    expect_equal("short lock in the second attempt with auto_relock fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("short lock in the second attempt with auto_relock fail code", data[6:4], 3);
    expect_equal("short lock with auto_relock searches no more", precharge_rises - earlier, 0);
    wide = 1'b0;

    // rail blocks lock, and both attempts time out
    start_from_reset(16.0, 1.0);
    rail = 1'b1;
    earlier   = locked_rises;
    searches = precharge_rises;
    wait_for_end(6000);
    expect_equal("rail held high fails", fail, 1);
    apb_read(6'h01, data);
    expect_equal("rail held high fail code", data[6:4], 3);
    expect_equal("STATUS rail with rail high", data[3], 1);
    expect_equal("rail held high never locks", locked_rises - earlier, 0);
    expect_equal("rail held high searches twice", precharge_rises - searches, 2);
    rail = 1'b0;

    // rail in LOCKED counts as wide: two samples keep lock, a held rail drops it
    start_from_reset(16.0, 1.0);
    wait_for_end(3000);
    expect_equal("locked before rail rises", locked, 1);
    @(negedge clk) rail = 1'b1;
    repeat (2) @(negedge clk);
    rail = 1'b0;
    repeat (20) @(negedge clk);
    expect_equal("two rail samples keep lock", locked, 1);
    rail = 1'b1;
    repeat (8) @(negedge clk);
    expect_equal("rail held in LOCKED drops locked within 8 cycles", locked, 0);
    apb_read(6'h01, data);
    expect_equal("rail in LOCKED sets lost", data[1], 1);
    expect_equal("STATUS rail after the loss", data[3], 1);
    rail = 1'b0;
    wait_for_end(3000);
    expect_equal("relocked once rail falls", locked, 1);
    apb_read(6'h01, data);
    expect_equal("STATUS rail low again", data[3], 0);

    // ACQUIRE_WINDOW sets the time-out in units of 16 cycles
    start_from_reset(16.0, 1.0);
    apb_read(6'h0B, data);
    expect_equal("ACQUIRE_WINDOW reset value", data, 128);
    apb_write(6'h0B, 8'd3);
    wide = 1'b1;
    @(negedge en_cp) #1;
    expect_equal("ACQUIRE_WINDOW 3 times out after 48 cycles", cycles_between(cp_rise_last, cp_fall_last), 48);
    apb_write(6'h0B, 8'd0);
    @(negedge en_cp) #1;
    expect_equal("ACQUIRE_WINDOW 0 times out after 4096 cycles", cycles_between(cp_rise_last, cp_fall_last), 4096);
    wide = 1'b0;

    // Manual codes that cannot lock time out as well
    start_from_reset(16.0, 1.0);
    apb_write(6'h03, 8'h80);
    apb_write(6'h00, 8'h07);
    earlier = precharge_rises;
    wide = 1'b1;
    wait_for_end(6000);
    expect_equal("manual codes with wide high fail", fail, 1);
    expect_equal("manual codes precharge in both attempts", precharge_rises - earlier, 2);
    apb_read(6'h01, data);
    expect_equal("manual codes with wide high fail code", data[6:4], 3);
    expect_equal("manual band kept through the second attempt", band, 0);
    wide = 1'b0;

    expect_equal("precharge follows PRESET one cycle late, every cycle", precharge_wrong, 0);
    expect_equal("precharge pulses of other than 20 cycles", precharge_odd, 0);
    $display("%0d whole precharge pulses", precharge_pulses);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "pll_ctrl search test failed");
    $finish;
  end

endmodule

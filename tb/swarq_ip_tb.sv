// ---------------------------------------------------------------------------
// swarq_ip_tb.sv   Behavioural IP model against loopsim's times
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module swarq_ip_tb #(
  parameter int CORNER = 0
);

  `include "swarq_ip_timing.svh"

  localparam real TOLERANCE   = 0.10;
  localparam real PERIOD_PPM  = 100.0;
  localparam real SPACING_NS  = 0.001;
  localparam real STANDBY_NS  = 2000.0;
  localparam real TIMEOUT_NS  = 60000.0;
  localparam int  PHASE_COUNT = 64;
  localparam real WATCHDOG_NS = 1.0e6;

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------

  logic       vdd = 1'b1;
  logic       vss = 1'b0;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [5:0] paddr = 6'd0;
  logic [7:0] pwdata = 8'd0;
  logic [7:0] prdata;
  logic       pready;
  logic       ph0;
  logic       ph1;
  logic       ph2;
  logic       ph3;
  logic       locked;
  logic       fail;
  logic       en_bias;
  logic       en_vco;
  logic       en_pfd;
  logic       en_cp;
  logic       preset;
  logic       precharge;
  logic [3:0] band;
  logic [3:0] trim;
  logic       fb;
  logic       fbc;
  logic       clk;
  logic       wide;
  logic       rail;
  real        vctrl;

  swarq_ip #(.CORNER(CORNER)) u_ip (.*);

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  // A phase step delays one rising edge by that much
  real ref_half_ns = 4.0;
  real step_ns     = 0.0;

  initial begin
    forever begin
      #(ref_half_ns);
      ref_clk = 1'b1;
      #(ref_half_ns);
      ref_clk = 1'b0;
      if (step_ns > 0) begin
        #(step_ns);
        step_ns = 0.0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------

  int cases  = 0;
  int misses = 0;

  task automatic report(input bit good, input string name, input string detail);
    cases++;
    if (!good)
      misses++;
    $display("%s  %s: %s", good ? "pass" : "MISS", name, detail);
  endtask

  // Model time against loopsim's figure
  task automatic judge(input string name, input real model_us, input real loopsim_us);
    real error;

    error = (model_us - loopsim_us) / loopsim_us;
    report(loopsim_us > 0 && error <= TOLERANCE && error >= -TOLERANCE, name,
           $sformatf("model %.3f us, loopsim %.3f us (%+.1f %%)", model_us, loopsim_us, error * 100));
  endtask

  // ---------------------------------------------------------------------------
  // APB
  // ---------------------------------------------------------------------------

  realtime write_done;

  task automatic apb_write(input logic [5:0] address, input logic [7:0] data);
    @(posedge clk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    write_done = $realtime;
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [7:0] data);
    @(posedge clk);
    psel   <= 1'b1;
    pwrite <= 1'b0;
    paddr  <= address;
    @(posedge clk);
    penable <= 1'b1;
    #1;
    data = prdata;
    @(posedge clk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Waits and measurements
  // ---------------------------------------------------------------------------

  // Polls on clk, whose edges register locked and fail
  task automatic wait_for_lock(output bit seen, output realtime at);
    realtime deadline;

    deadline = $realtime + TIMEOUT_NS;
    while (!locked && !fail && $realtime < deadline)
      @(posedge clk);
    seen = locked;
    at   = $realtime;
  endtask

  task automatic wait_for_fail(output bit seen, output realtime at);
    realtime deadline;

    deadline = $realtime + 2 * TIMEOUT_NS;
    while (!fail && $realtime < deadline)
      @(posedge clk);
    seen = fail;
    at   = $realtime;
  endtask

  // Mean ph0 period over PHASE_COUNT cycles, ns
  task automatic phase_period(output real period);
    realtime first;

    @(posedge ph0);
    first = $realtime;
    repeat (PHASE_COUNT)
      @(posedge ph0);
    period = ($realtime - first) / PHASE_COUNT;
  endtask

  // Rising edges of Q, Ibar and Qbar after one of I, as fractions of the period
  task automatic phase_spacing(input real period, output bit good, output string detail);
    realtime start;
    realtime rise [1:3];

    @(posedge ph0);
    start = $realtime;
    fork
      begin @(posedge ph1); rise[1] = $realtime - start; end
      begin @(posedge ph2); rise[2] = $realtime - start; end
      begin @(posedge ph3); rise[3] = $realtime - start; end
    join
    good = 1'b1;
    for (int k = 1; k <= 3; k++)
      if (rise[k] - k * period / 4 > SPACING_NS || k * period / 4 - rise[k] > SPACING_NS)
        good = 1'b0;
    detail = $sformatf("Q, Ibar, Qbar rise %.1f, %.1f, %.1f ps after I", rise[1] * 1e3, rise[2] * 1e3,
                       rise[3] * 1e3);
  endtask

  // Edges on any phase over a time, and whether all four end low
  task automatic phases_quiet(input real span, output bit good, output string detail);
    int edges;

    edges = 0;
    fork
      begin : count
        forever begin
          @(ph0 or ph1 or ph2 or ph3);
          edges++;
        end
      end
      #(span) disable count;
    join
    good   = edges == 0 && !ph0 && !ph1 && !ph2 && !ph3;
    detail = $sformatf("%0d phase edges in %.1f us, phases %b%b%b%b", edges, span / 1e3, ph0, ph1, ph2, ph3);
  endtask

  function automatic bit within_ppm(input real value, input real expected);
    return value > expected * (1 - PERIOD_PPM * 1e-6) && value < expected * (1 + PERIOD_PPM * 1e-6);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------

  realtime released;

  task automatic start_up(input real ref_mhz, input int mode);
    bit    good;
    string detail;

    rst_n = 1'b0;
    ref_half_ns = 500.0 / ref_mhz;
    repeat (8)
      @(posedge ref_clk);
    phases_quiet(1000.0, good, detail);
    report(good, $sformatf("phases low in reset before the %0d MHz start", mode_mhz(mode)), detail);

    @(posedge ref_clk);
    rst_n    = 1'b1;
    released = $realtime;

    // Software writes the mode as soon as reset is released
    if (mode != MODE_125)
      apb_write(6'h0C, 8'(mode));
  endtask

  function automatic int mode_mhz(input int mode);
    return mode == MODE_100 ? 100 : mode == MODE_250 ? 250 : 125;
  endfunction

  function automatic int ratio(input int mode);
    return mode == MODE_100 ? 40 : mode == MODE_250 ? 16 : 32;
  endfunction

  // Cold start, the phases before and after lock, standby and wake
  task automatic mode_cases(input int mode);
    bit      seen;
    bit      good;
    realtime at;
    real     period;
    real     expected;
    string   detail;
    string   name;
    int      kept;

    name = $sformatf("%0d MHz mode", mode_mhz(mode));
    start_up(mode_mhz(mode), mode);

    // Band's own frequency while the pump acquires
    wait (en_cp || fail);
    if (en_cp) begin
      phase_period(period);
      expected = 2e9 / band_hz(CORNER, band, 1);
      report(within_ppm(period, expected) && !locked, {name, ": phases at the band's frequency before lock"},
             $sformatf("ph0 period %.4f ps, band %0d at mid control %.4f ps", period * 1e3, band, expected * 1e3));
    end

    wait_for_lock(seen, at);
    if (!seen) begin
      report(1'b0, {name, ": cold start"}, fail ? "fail rose" : "no lock");
      return;
    end
    judge({name, ": cold start, reset release to locked"}, (at - released) / 1e3, lock_us(CORNER, mode));

    // 2.0 GHz is the reference times N / 2, whatever the mode
    repeat (4)
      @(posedge ref_clk);
    phase_period(period);
    expected = 2 * (2 * ref_half_ns) / ratio(mode);
    report(within_ppm(period, expected), {name, ": phases at 2.0 GHz when locked"},
           $sformatf("ph0 period %.4f ps", period * 1e3));
    phase_spacing(period, good, detail);
    report(good, {name, ": phase order I, Q, Ibar, Qbar"}, detail);
    report(vctrl > window_v(CORNER, 0) && vctrl < window_v(CORNER, 1) && !rail, {name, ": vctrl inside the window"},
           $sformatf("vctrl %.3f V, window %.3f to %.3f V, rail %b", vctrl, window_v(CORNER, 0), window_v(CORNER, 1),
                     rail));

    // Standby keeps band and trim and stops the phases
    kept = band;
    apb_write(6'h0C, 8'(mode) | 8'h04);
    wait (!en_vco);
    @(posedge clk);
    phases_quiet(STANDBY_NS, good, detail);
    report(good && en_bias && band == kept, {name, ": phases low in standby, band kept"},
           $sformatf("%s, band %0d of %0d, en_bias %b", detail, band, kept, en_bias));

    apb_write(6'h0C, 8'(mode));
    wait (en_cp || fail);
    if (en_cp) begin
      phase_period(period);
      expected = 2e9 / band_hz(CORNER, band, 1);
      report(within_ppm(period, expected) && !locked, {name, ": phases at the kept band's frequency after wake"},
             $sformatf("ph0 period %.4f ps, band %0d at mid control %.4f ps", period * 1e3, band, expected * 1e3));
    end
    wait_for_lock(seen, at);
    if (!seen)
      report(1'b0, {name, ": wake"}, fail ? "fail rose" : "no lock");
    else
      judge({name, ": wake to locked"}, (at - write_done) / 1e3, relock_us(CORNER, mode));
  endtask

  // A half-period step of the reference in the 125 MHz mode loses lock, and
  // auto_relock searches again from PRESET, as the cold start does from there
  task automatic loss_case();
    bit         seen;
    realtime    at;
    realtime    searched_at;
    logic [7:0] status;

    start_up(125.0, MODE_125);
    wait_for_lock(seen, at);
    if (!seen) begin
      report(1'b0, "loss of lock", "no first lock");
      return;
    end
    repeat (100)
      @(posedge ref_clk);

    step_ns = ref_half_ns;
    wait (!locked);
    wait (preset);
    searched_at = $realtime;
    wait_for_lock(seen, at);
    apb_read(6'h01, status);
    if (!seen)
      report(1'b0, "loss of lock and relock", fail ? "fail rose" : "no lock");
    else
      judge($sformatf("loss of lock and relock, preset to locked (lost %b)", status[1]), (at - searched_at) / 1e3,
            lock_us(CORNER, MODE_125) - preset_us(CORNER, MODE_125));
  endtask

  task automatic unreachable_case();
    bit         seen;
    realtime    at;
    logic [7:0] status;

    start_up(100.0, MODE_125);
    wait_for_fail(seen, at);
    if (!seen) begin
      report(1'b0, "100 MHz reference in the 125 MHz mode", locked ? "locked" : "fail never rose");
      return;
    end
    apb_read(6'h01, status);
    judge($sformatf("100 MHz reference in the 125 MHz mode, reset release to fail (code %0d)", status[6:4]),
          (at - released) / 1e3, fail_us(CORNER));
    report(status[6:4] == 3'd1 && !locked, "100 MHz reference in the 125 MHz mode raises fail code 1",
           $sformatf("STATUS 0x%02h", status));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // A run that hangs must not end quietly
  initial begin
    #(WATCHDOG_NS);
    $fatal(1, "swarq_ip_tb: no end after %.0f us", WATCHDOG_NS / 1e3);
  end

  initial begin
    $display("corner %0d", CORNER);
    mode_cases(MODE_125);
    mode_cases(MODE_100);
    mode_cases(MODE_250);
    loss_case();
    unreachable_case();

    $display("cases = %0d", cases);
    $display("misses = %0d", misses);
    $display("swarq_ip_tb done");
    $finish;
  end

endmodule

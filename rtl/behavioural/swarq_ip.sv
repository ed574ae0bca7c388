// ---------------------------------------------------------------------------
// swarq_ip.sv   Behavioural model of the SWARQ IP
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module swarq_ip #(
  parameter int CORNER = 0   // 0 typical, 1 slow, 2 fast
) (
  input  wire        vdd,
  input  wire        vss,
  input  wire        ref_clk,   // ref of pll.spice, renamed because ref is a keyword
  input  wire        rst_n,

  // APB
  input  wire        psel,
  input  wire        penable,
  input  wire        pwrite,
  input  wire  [5:0] paddr,
  input  wire  [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // Phases and status
  output logic       ph0,
  output logic       ph1,
  output logic       ph2,
  output logic       ph3,
  output logic       locked,
  output logic       fail,

  // Static codes and flags of pll.spice
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_pfd,
  output logic       en_cp,
  output logic       preset,
  output logic       precharge,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       fb,
  output logic       fbc,
  output logic       clk,
  output logic       wide,
  output logic       rail,
  output real        vctrl
);

  `include "swarq_ip_timing.svh"

  if (CORNER < CORNER_TYPICAL || CORNER > CORNER_FAST) begin : g_corner
    $error("swarq_ip: CORNER must be 0 (typical), 1 (slow) or 2 (fast)");
  end

  // ---------------------------------------------------------------------------
  // Supply and reset
  // ---------------------------------------------------------------------------

  // A reset held from time zero gives the flops no falling edge, so the
  // model's reset starts high and follows rst_n from 1 fs on.
  logic powered;
  logic reset_n;
  logic started = 1'b0;

  initial #1e-6 started = 1'b1;

  assign powered = vdd === 1'b1 && vss === 1'b0;
  assign reset_n = !started || (rst_n && powered);

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------

  logic en_div;
  logic m100;
  logic m250;

  pll_ctrl u_ctrl (
    .clk       (clk),
    .rst_n     (reset_n),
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
    .fail      (fail),
    .en_div    (en_div),
    .m100      (m100),
    .m250      (m250)
  );

  // ---------------------------------------------------------------------------
  // Mode
  // ---------------------------------------------------------------------------

  int mode;
  int ratio;

  assign mode  = m250 ? MODE_250 : m100 ? MODE_100 : MODE_125;
  assign ratio = m250 ? 16 : m100 ? 40 : 32;

  // ---------------------------------------------------------------------------
  // Reference prescaler (clk_pre)
  // ---------------------------------------------------------------------------

  // The prescalers have no reset, as on silicon, so clk runs through reset
  // and pll_ctrl's flops see its edges.
  logic ref_half = 1'b0;
  logic clk_q    = 1'b0;

  always @(posedge ref_clk) begin
    ref_half <= !ref_half;
    if (!m250 || ref_half)
      clk_q <= !clk_q;
  end

  assign clk = clk_q;

  // ---------------------------------------------------------------------------
  // Wake
  // ---------------------------------------------------------------------------

  // The relock is timed from the APB write that clears standby, as loopsim
  // times it, so the model watches its own APB port for that write.
  localparam logic [5:0] ADDR_MODE = 6'h0C;

  logic    asleep;
  realtime wake_at;

  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      asleep  = 1'b0;
      wake_at = 0;
    end else if (psel && penable && pwrite && paddr == ADDR_MODE) begin
      if (asleep && !pwdata[2])
        wake_at = $realtime;
      asleep = pwdata[2];
    end
  end

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------

  // The loop is judged on reference edges. It settles a fixed time after the
  // pump starts, the time loopsim's run of the same kind gives, less the lock
  // detector's own delay, which pll_ctrl adds. A reference period that moves
  // by more than 0.5 % starts the acquisition again.
  localparam real DISTURBED = 0.005;

  realtime last_ref;
  realtime ref_period;
  realtime acquire_from;
  realtime settle;
  logic    acquiring;
  logic    settled;
  logic    standby_seen;
  logic    woke;
  logic    en_vco_last;
  logic    en_cp_last;
  logic    disturbed;
  realtime period_now;
  logic [3:0] kept_band;
  logic    reachable;
  logic    above;
  real     target_hz;
  real     bottom_hz;
  real     middle_hz;
  real     top_hz;

  always @* begin
    target_hz = ref_period > 0 ? ratio * 1.0 / ref_period * 1e9 : 0.0;
    bottom_hz = band_hz(CORNER, band, 0);
    middle_hz = band_hz(CORNER, band, 1);
    top_hz    = band_hz(CORNER, band, 2);
    above     = target_hz > top_hz;
    reachable = target_hz >= bottom_hz && !above;
  end

  // A wake is the oscillator started again while the bias stayed on. When
  // its count kept the band, wide falls so that pll_ctrl's lock detector
  // declares lock at loopsim's relock time after the wake.
  always @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      last_ref     = 0;
      ref_period   = 0;
      acquire_from = 0;
      settle       = 0;
      acquiring    = 1'b0;
      settled      = 1'b0;
      standby_seen = 1'b0;
      woke         = 1'b0;
      en_vco_last  = 1'b0;
      en_cp_last   = 1'b0;
      kept_band    = 4'd0;
    end else begin
      period_now = last_ref > 0 ? $realtime - last_ref : 0;
      disturbed  = ref_period > 0 && (period_now > (1 + DISTURBED) * ref_period ||
                                      period_now < (1 - DISTURBED) * ref_period);
      ref_period = period_now;
      last_ref   = $realtime;

      if (!en_bias) begin
        standby_seen = 1'b0;
      end else if (en_vco_last && !en_vco) begin
        standby_seen = 1'b1;
        kept_band    = band;
      end

      if (!en_cp) begin
        acquiring = 1'b0;
        settled   = 1'b0;
      end else if (!en_cp_last || disturbed) begin
        woke         = standby_seen && !disturbed && band == kept_band;
        standby_seen = 1'b0;
        acquiring    = 1'b1;
        settled      = 1'b0;
        acquire_from = $realtime;
        if (woke)
          settle = wake_at + (relock_us(CORNER, mode) - detect_us(CORNER, mode)) * 1e3 - $realtime;
        else
          settle = settle_us(CORNER, mode) * 1e3;
      end else if (!settled && reachable && $realtime - acquire_from >= settle) begin
        settled = 1'b1;
      end

      en_vco_last = en_vco;
      en_cp_last  = en_cp;
    end
  end

  assign wide = en_pfd && acquiring && !settled;
  assign rail = en_cp && acquiring && !reachable;

  // Control voltage: preset holds mid control, a settled loop sits where the
  // band meets the target, and a target outside the band pins the pump
  real bottom_v;
  real top_v;
  real middle_v;

  always @* begin
    bottom_v = window_v(CORNER, 0);
    top_v    = window_v(CORNER, 1);
    middle_v = (bottom_v + top_v) / 2;
    if (!en_bias || !powered)
      vctrl = 0.0;
    else if (!acquiring)
      vctrl = middle_v;
    else if (!reachable)
      vctrl = above ? corner_vdd(CORNER) : 0.0;
    else if (!settled || top_hz == bottom_hz)
      vctrl = middle_v;
    else if (target_hz < middle_hz)
      vctrl = bottom_v + (middle_v - bottom_v) * (target_hz - bottom_hz) / (middle_hz - bottom_hz);
    else if (top_hz > middle_hz)
      vctrl = middle_v + (top_v - middle_v) * (target_hz - middle_hz) / (top_hz - middle_hz);
    else
      vctrl = middle_v;
  end

  // ---------------------------------------------------------------------------
  // Oscillator
  // ---------------------------------------------------------------------------

  // Edges are placed from the start of each stretch of constant frequency
  // rather than from the last edge, so rounding to the time precision never
  // builds up into a frequency error.
  logic    osc;
  logic    running;
  real     osc_hz;
  realtime half;
  realtime anchor;
  longint  edges;

  assign running = en_vco && powered;

  always @* begin
    if (settled)
      osc_hz = target_hz;
    else if (acquiring && !reachable)
      osc_hz = above ? top_hz : bottom_hz;
    else
      osc_hz = middle_hz;
  end

  initial begin
    forever begin
      osc = 1'b0;
      wait (running);
      if (!(osc_hz > 0))
        $fatal(1, "swarq_ip: no band frequency for corner %0d band %0d", CORNER, band);
      anchor = $realtime;
      edges  = 0;
      half   = 0.5e9 / osc_hz;
      while (running) begin
        edges = edges + 1;
        #(anchor + edges * half - $realtime);
        if (running)
          osc = !osc;
        if (0.5e9 / osc_hz != half) begin
          anchor = $realtime;
          edges  = 0;
          half   = 0.5e9 / osc_hz;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Dividers
  // ---------------------------------------------------------------------------

  // div_quad: I on the rising edge, Q on the falling one, so Q lags I by a
  // quarter of the 2 GHz cycle. The CML dividers and the phase buffers are
  // held low while the oscillator is off, as the phases must be.
  logic divider_on;
  logic phase_i = 1'b0;
  logic phase_q = 1'b0;
  logic div1g   = 1'b0;

  assign divider_on = en_div && running;

  always @(posedge osc or negedge divider_on) begin
    if (!divider_on)
      phase_i <= 1'b0;
    else
      phase_i <= !phase_i;
  end

  always @(negedge osc or negedge divider_on) begin
    if (!divider_on)
      phase_q <= 1'b0;
    else
      phase_q <= !phase_q;
  end

  // div_cml2
  always @(posedge phase_i or negedge divider_on) begin
    if (!divider_on)
      div1g <= 1'b0;
    else
      div1g <= !div1g;
  end

  // div_tspc: /8, /10 with m100, /4 with m250, without reset like the
  // prescalers
  logic [3:0] tspc_count = 4'd0;
  logic [3:0] tspc_next;
  logic       fb_q       = 1'b0;
  logic [3:0] tspc_ratio;

  assign tspc_ratio = m250 ? 4'd4 : m100 ? 4'd10 : 4'd8;
  assign tspc_next  = tspc_count + 4'd1 >= tspc_ratio ? 4'd0 : tspc_count + 4'd1;

  always @(posedge div1g) begin
    tspc_count <= tspc_next;
    fb_q       <= tspc_next < tspc_ratio / 2;
  end

  assign fb = fb_q;

  // Feedback prescaler (clk_pre)
  logic fb_half = 1'b0;
  logic fbc_q   = 1'b0;

  always @(posedge fb_q) begin
    fb_half <= !fb_half;
    if (!m250 || fb_half)
      fbc_q <= !fbc_q;
  end

  assign fbc = fbc_q;

  // ---------------------------------------------------------------------------
  // Phase buffers (I, Q, Ibar, Qbar)
  // ---------------------------------------------------------------------------

  assign ph0 = divider_on && phase_i;
  assign ph1 = divider_on && phase_q;
  assign ph2 = divider_on && !phase_i;
  assign ph3 = divider_on && !phase_q;

endmodule

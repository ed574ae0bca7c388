// ---------------------------------------------------------------------------
// pll_ctrl.sv   SWARQ sequencer, band search, trim and lock detect
// ---------------------------------------------------------------------------

module pll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbc,
  input  logic       wide,
  input  logic       rail,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [5:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_pfd,
  output logic       en_cp,
  output logic       preset,
  output logic       precharge,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       locked,
  output logic       fail,
  output logic       en_div,
  output logic       m100,
  output logic       m250
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  typedef enum logic [3:0] {
    ST_OFF       = 4'd0,
    ST_BIAS      = 4'd1,
    ST_PRESET    = 4'd2,
    ST_SETTLE    = 4'd3,
    ST_COUNT     = 4'd4,
    ST_HANDSHAKE = 4'd5,
    ST_DECIDE    = 4'd6,
    ST_ACQUIRE   = 4'd7,
    ST_LOCKED    = 4'd8,
    ST_FAIL      = 4'd9,
    ST_STANDBY   = 4'd10
  } state_t;

  localparam logic [11:0] DISCHARGE_CYCLES = 12'd32;
  localparam logic [11:0] BIAS_CYCLES      = 12'd96;   // vb_var at ss and -40 C needs 1.0 to 1.2 us
  localparam logic [11:0] OSC_START_CYCLES = 12'd20;
  localparam logic [11:0] SETTLE_CYCLES    = 12'd8;
  localparam logic [11:0] HANDSHAKE_CYCLES = 12'd16;

  // The same times at the 50 MHz clk of the 100 MHz mode
  localparam logic [11:0] DISCHARGE_CYCLES_100 = 12'd26;
  localparam logic [11:0] BIAS_CYCLES_100      = 12'd77;
  localparam logic [11:0] OSC_START_CYCLES_100 = 12'd16;
  localparam logic [11:0] SETTLE_CYCLES_100    = 12'd7;

  localparam logic [1:0]  MODE_125         = 2'd0;
  localparam logic [1:0]  MODE_100         = 2'd1;
  localparam logic [1:0]  MODE_250         = 2'd2;

  localparam logic [3:0]  BAND_START       = 4'd8;
  localparam logic [3:0]  TRIM_START       = 4'd8;
  localparam logic [9:0]  COUNT_MARGIN     = 10'd4;
  localparam logic [2:0]  FAIL_NONE        = 3'd0;
  localparam logic [2:0]  FAIL_COUNT       = 3'd1;
  localparam logic [2:0]  FAIL_HANDSHAKE   = 3'd2;
  localparam logic [2:0]  FAIL_ACQUIRE     = 3'd3;

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Timer loads are constants chosen by the mode, so that no subtractor
  // follows the sequencer's decisions
  function automatic logic [11:0] bias_load(input logic [1:0] mode);
    return (mode == MODE_100) ? BIAS_CYCLES_100 - 12'd1 : BIAS_CYCLES - 12'd1;
  endfunction

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------

  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  state_t           state;
  logic             lost_q;
  logic             fail_q;
  logic [2:0]       fail_code;
  logic [3:0]       band_q;
  logic [3:0]       trim_q;
  logic [9:0]       count_q;
  logic [8:0]       count_reg;
  logic             rail_sync;

  logic             start;
  logic             auto_relock;
  logic             manual;
  logic             restart;
  logic [3:0]       manual_band;
  logic [3:0]       manual_trim;
  logic [7:0]       search_window;
  logic [7:0]       lock_window;
  logic [7:0]       acquire_window;
  logic [8:0]       target;
  logic [15:0][3:0] trim_table;
  logic [15:0][7:0] typical_count;
  logic [1:0]       ref_mode;
  logic             standby;

  assign count_reg = count_q[9] ? 9'h1FF : count_q[8:0];

  // The register block is released by rst_n directly, because none of its
  // flops changes without an APB write and software may then write at once.
  apb_regs u_regs (
    .clk            (clk),
    .rst_n          (rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .locked         (locked),
    .lost           (lost_q),
    .fail           (fail_q),
    .rail           (rail_sync),
    .fail_code      (fail_code),
    .state          (state),
    .band           (band_q),
    .trim           (trim_q),
    .count          (count_reg),
    .start          (start),
    .auto_relock    (auto_relock),
    .manual         (manual),
    .restart        (restart),
    .manual_band    (manual_band),
    .manual_trim    (manual_trim),
    .search_window  (search_window),
    .lock_window    (lock_window),
    .acquire_window (acquire_window),
    .target         (target),
    .trim_table     (trim_table),
    .typical_count  (typical_count),
    .ref_mode       (ref_mode),
    .standby        (standby)
  );

  // ---------------------------------------------------------------------------
  // Mode in use
  // ---------------------------------------------------------------------------

  // clk and fbc are prescaled alike in every mode, so a window of clk cycles
  // holds the same half-counts at 4.0 GHz. Only the 100 MHz mode has a
  // slower clk (50 MHz), and its fixed-time states take fewer cycles.
  logic [1:0]  mode_q;
  logic        slow_clk;
  logic        mode_change;
  logic [11:0] discharge_load;
  logic [11:0] osc_start_load;
  logic [11:0] settle_load;

  assign slow_clk       = mode_q == MODE_100;
  assign mode_change    = ref_mode != mode_q;
  assign discharge_load = slow_clk ? DISCHARGE_CYCLES_100 - 12'd1 : DISCHARGE_CYCLES - 12'd1;
  assign osc_start_load = slow_clk ? OSC_START_CYCLES_100 - 12'd1 : OSC_START_CYCLES - 12'd1;
  assign settle_load    = slow_clk ? SETTLE_CYCLES_100 - 12'd1    : SETTLE_CYCLES - 12'd1;

  // ---------------------------------------------------------------------------
  // Half-counts of fbc
  // ---------------------------------------------------------------------------

  logic       window_en;
  logic [8:0] count_rise;
  logic [8:0] count_fall;
  logic       toggle_rise;
  logic       toggle_fall;
  logic       toggle_rise_sync;
  logic       toggle_fall_sync;
  logic       seen_rise;
  logic       seen_fall;
  logic       returned;
  logic [9:0] count_sum;
  logic [12:0] count_five;
  logic [10:0] count_scaled;
  logic [9:0] count_mode;

  fbc_counter #(.FALLING(1'b0)) u_count_rise (
    .fbc       (fbc),
    .rst_n     (rst_n),
    .window_en (window_en),
    .count     (count_rise),
    .toggle    (toggle_rise)
  );

  fbc_counter #(.FALLING(1'b1)) u_count_fall (
    .fbc       (fbc),
    .rst_n     (rst_n),
    .window_en (window_en),
    .count     (count_fall),
    .toggle    (toggle_fall)
  );

  sync2 u_toggle_rise_sync (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (toggle_rise),
    .q     (toggle_rise_sync)
  );

  sync2 u_toggle_fall_sync (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (toggle_fall),
    .q     (toggle_fall_sync)
  );

  // The counts are read directly once both toggles are back, because each
  // counter stopped at least one fbc edge before its toggle moved.
  assign returned  = (toggle_rise_sync != seen_rise) && (toggle_fall_sync != seen_fall);
  assign count_sum = {1'b0, count_rise} + {1'b0, count_fall};

  // The 100 MHz mode counts over 4/5 of SEARCH_WINDOW, 2.56 us at the reset
  // value, and scales the count by 5/4, so that counts, TARGET and
  // TYPICAL_COUNT keep the same meaning in every mode.
  assign count_five   = {1'b0, count_sum, 2'b00} + {3'd0, count_sum};
  assign count_scaled = 11'((count_five + 13'd2) >> 2);
  assign count_mode   = !slow_clk        ? count_sum :
                        count_scaled[10] ? 10'h3FF   : count_scaled[9:0];

  // ---------------------------------------------------------------------------
  // Lock detect
  // ---------------------------------------------------------------------------

  logic clean;
  logic slip;
  logic wake_loop;

  lock_detect u_lock (
    .clk         (clk),
    .rst_n       (reset_n),
    .wide        (wide),
    .rail        (rail),
    .active      (state == ST_ACQUIRE || state == ST_LOCKED || wake_loop),
    .locked      (state == ST_LOCKED),
    .lock_window (lock_window),
    .clean       (clean),
    .slip        (slip),
    .rail_sync   (rail_sync)
  );

  // ---------------------------------------------------------------------------
  // Band search choices
  // ---------------------------------------------------------------------------

  logic [2:0] step;
  logic [3:0] first_band;
  logic [9:0] first_count;
  logic [9:0] target_count;
  logic       fast;
  logic [3:0] next_band;
  logic       keep_first;
  logic [9:0] kept_count;

  assign target_count = {1'b0, target};
  assign fast         = count_q > target_count;

  // Next band of the binary search, or the neighbour across the target
  always_comb begin
    case (step)
      3'd0:    next_band = {fast, 3'b100};
      3'd1:    next_band = (band_q & 4'b1000) | {1'b0, fast, 2'b10};
      3'd2:    next_band = (band_q & 4'b1100) | {2'b00, fast, 1'b1};
      default: next_band = fast ? band_q + 4'd1 : band_q - 4'd1;
    endcase
  end

  // Nearer of the last search band and its neighbour, ties to the lower code
  always_comb begin
    logic [9:0] first_distance;
    logic [9:0] last_distance;

    first_distance = distance(first_count, target_count);
    last_distance  = distance(count_q, target_count);
    keep_first     = (first_distance < last_distance) ||
                     (first_distance == last_distance && first_band < band_q);
    kept_count     = keep_first ? first_count : count_q;
  end

  // ---------------------------------------------------------------------------
  // Trim choice
  // ---------------------------------------------------------------------------

  // The table scan runs during the first count window, so it costs no time.
  logic       trim_scan;
  logic       trim_scan_start;
  logic [3:0] trim_index;
  logic [3:0] best_index;
  logic [9:0] best_distance;
  logic [9:0] trim_distance;
  logic       trim_better;

  assign trim_distance = distance({2'b01, typical_count[trim_index]}, target_count);
  assign trim_better   = trim_distance < best_distance;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_scan     <= 1'b0;
      trim_index    <= 4'd0;
      best_index    <= 4'd0;
      best_distance <= 10'h3FF;
    end else if (trim_scan_start) begin
      trim_scan     <= 1'b1;
      trim_index    <= 4'd0;
      best_index    <= 4'd0;
      best_distance <= 10'h3FF;
    end else if (trim_scan) begin
      if (trim_better) begin
        best_index    <= trim_index;
        best_distance <= trim_distance;
      end
      trim_scan  <= trim_index != 4'd15;
      trim_index <= trim_index + 4'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic [11:0] timer;
  logic [11:0] lock_age;
  logic        retried;
  logic        lasting;
  logic [11:0] acquire_cycles;
  logic [11:0] window_load;
  logic [11:0] window_next;
  logic        window_done;
  logic        count_far;
  logic        waking;
  logic        railed_at_end;
  logic        kept;
  logic        may_sleep;

  // The 100 MHz window is timed in steps of 5 from 4 * SEARCH_WINDOW - 1
  assign window_load = slow_clk ? {2'd0, search_window - 8'd1, 2'b11} : {4'd0, search_window - 8'd1};
  assign window_next = slow_clk ? timer - 12'd5 : timer - 12'd1;
  assign window_done = slow_clk ? timer < 12'd5 : timer == 12'd0;

  // Verdict on the search's last count, or on a wake's one count
  assign count_far = distance((step == 3'd4 && !waking) ? kept_count : count_q, target_count) > COUNT_MARGIN;

  // Standby waits out an open count window, because the counters hold their
  // enable while fbc is stopped and would flush it into the next window.
  assign may_sleep = state == ST_PRESET || state == ST_SETTLE || state == ST_DECIDE ||
                     state == ST_ACQUIRE || state == ST_LOCKED;

  // A wake closes the loop from SETTLE on, so that lock detection runs
  // during the kept band's one count. LOCKED is still reached only through
  // the count's verdict in DECIDE.
  assign wake_loop = waking && (state == ST_SETTLE || state == ST_COUNT ||
                                state == ST_HANDSHAKE || state == ST_DECIDE);

  assign acquire_cycles = {acquire_window - 8'd1, 4'hF};
  assign lasting        = lock_age == 12'd0;

  assign trim_scan_start = state == ST_PRESET && timer == 12'd0 && start && !restart && !manual;

  // A restart or a new start holds OFF for DISCHARGE_CYCLES (0.51 us) with
  // en_bias low, about nine times the 57 ns the bias's gates take to park,
  // so that a bias caught in its zero-current state starts again.
  // Reset goes straight to BIAS, because en_bias is low for the whole reset.
  // A new mode is taken in OFF or BIAS only, with the oscillator off, so the
  // dividers never see a short cycle.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode_q        <= MODE_125;
      waking        <= 1'b0;
      railed_at_end <= 1'b0;
      kept          <= 1'b0;
      state         <= ST_BIAS;
      timer         <= BIAS_CYCLES - 12'd1;
      lock_age      <= 12'd0;
      retried       <= 1'b0;
      step          <= 3'd0;
      band_q        <= BAND_START;
      trim_q        <= TRIM_START;
      count_q       <= 10'd0;
      first_band    <= 4'd0;
      first_count   <= 10'd0;
      window_en     <= 1'b0;
      seen_rise     <= 1'b0;
      seen_fall     <= 1'b0;
      lost_q        <= 1'b0;
      fail_q        <= 1'b0;
      fail_code     <= FAIL_NONE;
    end else if (!start || restart) begin
      state     <= ST_OFF;
      timer     <= discharge_load;
      window_en <= 1'b0;
      if (restart) begin
        lost_q    <= 1'b0;
        fail_q    <= 1'b0;
        fail_code <= FAIL_NONE;
      end
    end else if (mode_change && state != ST_OFF && state != ST_BIAS) begin
      state     <= ST_OFF;
      timer     <= discharge_load;
      window_en <= 1'b0;
    end else if (standby && may_sleep) begin
      state     <= ST_STANDBY;
      window_en <= 1'b0;
      kept      <= state == ST_ACQUIRE || state == ST_LOCKED || waking;
      waking    <= 1'b0;
    end else begin
      case (state)

        // Bias discharge before a start
        ST_OFF: begin
          if (timer == 12'd0) begin
            mode_q    <= ref_mode;
            state     <= ST_BIAS;
            timer     <= bias_load(ref_mode);
            waking    <= 1'b0;
            kept      <= 1'b0;
            retried   <= 1'b0;
            band_q    <= BAND_START;
            trim_q    <= TRIM_START;
            lost_q    <= 1'b0;
            fail_q    <= 1'b0;
            fail_code <= FAIL_NONE;
          end else begin
            timer <= timer - 12'd1;
          end
        end

        // Bias start-up, timed again from a new mode, whose clk may differ
        ST_BIAS: begin
          if (mode_change) begin
            mode_q <= ref_mode;
            timer  <= bias_load(ref_mode);
          end else if (timer == 12'd0 && standby) begin
            state <= ST_STANDBY;
            kept  <= 1'b0;
          end else if (timer == 12'd0) begin
            state  <= ST_PRESET;
            timer  <= osc_start_load;
            band_q <= BAND_START;
          end else begin
            timer <= timer - 12'd1;
          end
        end

        // Oscillator start-up with vctrl preset
        ST_PRESET: begin
          if (timer != 12'd0) begin
            timer <= timer - 12'd1;
          end else if (manual) begin
            state  <= ST_ACQUIRE;
            timer  <= acquire_cycles;
            band_q <= manual_band;
            trim_q <= manual_trim;
            waking <= 1'b0;
          end else if (waking) begin
            state <= ST_SETTLE;
            timer <= settle_load;
          end else begin
            state  <= ST_SETTLE;
            timer  <= settle_load;
            step   <= 3'd0;
            band_q <= BAND_START;
          end
        end

        // Count window
        ST_SETTLE: begin
          if (timer == 12'd0) begin
            state     <= ST_COUNT;
            timer     <= window_load;
            window_en <= 1'b1;
            seen_rise <= toggle_rise_sync;
            seen_fall <= toggle_fall_sync;
          end else begin
            timer <= timer - 12'd1;
          end
        end

        ST_COUNT: begin
          if (window_done) begin
            state         <= ST_HANDSHAKE;
            timer         <= HANDSHAKE_CYCLES - 12'd1;
            window_en     <= 1'b0;
            railed_at_end <= rail_sync;
          end else begin
            timer <= window_next;
          end
        end

        ST_HANDSHAKE: begin
          if (returned) begin
            state     <= ST_DECIDE;
            count_q   <= count_mode;
            seen_rise <= toggle_rise_sync;
            seen_fall <= toggle_fall_sync;
          end else if (timer == 12'd0) begin
            state     <= ST_FAIL;
            fail_q    <= 1'b1;
            fail_code <= FAIL_HANDSHAKE;
          end else begin
            timer <= timer - 12'd1;
          end
        end

        // Search step, neighbour window and verdict
        // Band 15 above the target has no slower neighbour, so it is judged
        // on its own count without a fifth window.
        // A wake keeps its band when the one count lies inside the margin
        // and vctrl was inside the window at the count's end. Otherwise it
        // searches from band 8, through PRESET because the closed loop may
        // have left vctrl at a rail.
        ST_DECIDE: begin
          if (waking) begin
            waking <= 1'b0;
            if (!count_far && !railed_at_end) begin
              state <= ST_ACQUIRE;
              timer <= acquire_cycles;
            end else begin
              state  <= ST_PRESET;
              timer  <= osc_start_load;
              band_q <= BAND_START;
            end
          end else if (step < 3'd3 || (step == 3'd3 && !(fast && band_q == 4'd15))) begin
            state  <= ST_SETTLE;
            timer  <= settle_load;
            step   <= step + 3'd1;
            band_q <= next_band;
            if (step == 3'd3) begin
              first_band  <= band_q;
              first_count <= count_q;
            end
          end else begin
            if (step == 3'd4 && keep_first)
              band_q <= first_band;

            if (count_far) begin
              state     <= ST_FAIL;
              fail_q    <= 1'b1;
              fail_code <= FAIL_COUNT;
            end else begin
              state  <= ST_ACQUIRE;
              timer  <= acquire_cycles;
              trim_q <= trim_table[best_index];
            end
          end
        end

        // Lock, acquisition time-out and loss of lock
        // An attempt ends well only once its lock has lasted ACQUIRE_WINDOW.
        // A loop that has not locked within ACQUIRE_WINDOW of entering
        // ACQUIRE searches once more from PRESET, and fails only if the
        // second attempt times out too.
        ST_ACQUIRE: begin
          if (clean) begin
            state    <= ST_LOCKED;
            lock_age <= acquire_cycles;
            if (timer != 12'd0)
              timer <= timer - 12'd1;
          end else if (timer != 12'd0) begin
            timer <= timer - 12'd1;
          end else if (!retried) begin
            state   <= ST_PRESET;
            timer   <= osc_start_load;
            band_q  <= BAND_START;
            retried <= 1'b1;
          end else begin
            state     <= ST_FAIL;
            fail_q    <= 1'b1;
            fail_code <= FAIL_ACQUIRE;
          end
        end

        // The attempt's timer runs on through a lock shorter than the
        // time-out, so a loop that locks between slips still reaches fail.
        // With auto_relock the search after such a loss is the next attempt.
        ST_LOCKED: begin
          if (timer != 12'd0)
            timer <= timer - 12'd1;
          if (!lasting)
            lock_age <= lock_age - 12'd1;
          else
            retried <= 1'b0;

          if (slip) begin
            lost_q <= 1'b1;
            if (lasting && auto_relock) begin
              state  <= ST_PRESET;
              timer  <= osc_start_load;
              band_q <= BAND_START;
            end else if (lasting) begin
              state <= ST_ACQUIRE;
              timer <= acquire_cycles;
            end else if (!auto_relock) begin
              state <= ST_ACQUIRE;
            end else if (!retried) begin
              state   <= ST_PRESET;
              timer   <= osc_start_load;
              band_q  <= BAND_START;
              retried <= 1'b1;
            end else begin
              state     <= ST_FAIL;
              fail_q    <= 1'b1;
              fail_code <= FAIL_ACQUIRE;
            end
          end
        end

        // Held until restart, standby included
        ST_FAIL: begin
        end

        // Bias on, band and trim kept
        ST_STANDBY: begin
          if (!standby) begin
            state   <= ST_PRESET;
            timer   <= osc_start_load;
            retried <= 1'b0;
            waking  <= kept;
            if (!kept)
              band_q <= BAND_START;
          end
        end

        default: begin
          state <= ST_OFF;
          timer <= discharge_load;
        end

      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_bias   <= 1'b0;
      en_vco    <= 1'b0;
      en_pfd    <= 1'b0;
      en_cp     <= 1'b0;
      preset    <= 1'b0;
      precharge <= 1'b0;
      locked    <= 1'b0;
      en_div    <= 1'b0;
      m100      <= 1'b0;
      m250      <= 1'b0;
    end else begin
      en_bias   <= state != ST_OFF;
      en_vco    <= state != ST_OFF && state != ST_BIAS && state != ST_STANDBY;
      en_pfd    <= state == ST_ACQUIRE || state == ST_LOCKED || wake_loop;
      en_cp     <= state == ST_ACQUIRE || state == ST_LOCKED || wake_loop;
      preset    <= state != ST_OFF && state != ST_BIAS && state != ST_STANDBY &&
                   state != ST_ACQUIRE && state != ST_LOCKED && !wake_loop;
      precharge <= state == ST_PRESET;
      locked    <= state == ST_LOCKED;
      en_div    <= state != ST_OFF && state != ST_STANDBY;
      m100      <= mode_q == MODE_100;
      m250      <= mode_q == MODE_250;
    end
  end

  assign band = band_q;
  assign trim = trim_q;
  assign fail = fail_q;

endmodule

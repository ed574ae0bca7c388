// ---------------------------------------------------------------------------
// lock_detect.sv   Lock and loss of lock from wide and rail
// ---------------------------------------------------------------------------

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wide,
  input  logic       rail,
  input  logic       active,
  input  logic       locked,
  input  logic [7:0] lock_window,
  output logic       clean,
  output logic       slip,
  output logic       rail_sync
);

  localparam int unsigned SLIP_SAMPLES = 4;

  logic        wide_sync;
  logic        flagged;
  logic [2:0]  active_delay;
  logic        armed;
  logic [7:0]  clean_count;
  logic [15:0] history;
  logic [4:0]  flagged_count;

  sync2 u_wide_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (wide),
    .q     (wide_sync)
  );

  sync2 u_rail_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (rail),
    .q     (rail_sync)
  );

  // A rail sample counts as a wide sample, in the clean run and in the slip
  // history alike. The comparators watch vctrl, which carries every pump
  // pulse on C2, so a lock near the window's edge can show a single rail
  // sample and keeps the same 4-in-16 filter as wide, while a loop held at
  // a rail flags every sample and loses lock within 4 cycles.
  assign flagged = wide_sync || rail_sync;

  // Samples count from three cycles after the pump is enabled, one for the
  // registered enable pins and two for the synchronisers, so that no
  // sample taken before the detector ran counts as clean.
  assign armed = active && active_delay[2];

  // Clean run and recent flagged samples
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active_delay <= 3'd0;
      clean_count  <= 8'd0;
      history      <= 16'd0;
    end else begin
      active_delay <= active ? {active_delay[1:0], 1'b1} : 3'd0;

      if (!armed || flagged)
        clean_count <= 8'd0;
      else if (clean_count != 8'hFF)
        clean_count <= clean_count + 8'd1;

      if (locked)
        history <= {history[14:0], flagged};
      else
        history <= 16'd0;
    end
  end

  // Flagged samples in the last 16 cycles
  always_comb begin
    flagged_count = 5'd0;
    for (int i = 0; i < 16; i++)
      flagged_count = flagged_count + {4'd0, history[i]};
  end

  assign clean = armed && (clean_count >= lock_window);
  assign slip  = locked && (flagged_count >= 5'(SLIP_SAMPLES));

endmodule

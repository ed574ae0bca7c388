// ---------------------------------------------------------------------------
// lock_detect.sv   Lock and loss of lock from the wide flag
// ---------------------------------------------------------------------------

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wide,
  input  logic       active,
  input  logic       locked,
  input  logic [7:0] lock_window,
  output logic       clean,
  output logic       slip
);

  localparam int unsigned SLIP_SAMPLES = 4;

  logic        wide_sync;
  logic [2:0]  active_delay;
  logic        armed;
  logic [7:0]  clean_count;
  logic [15:0] history;
  logic [4:0]  wide_count;

  sync2 u_wide_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (wide),
    .q     (wide_sync)
  );

  // Samples count from three cycles after the pump is enabled, one for the
  // registered enable pins and two for the wide synchroniser, so that no
  // sample taken before the detector ran counts as clean.
  assign armed = active && active_delay[2];

  // Clean run and recent wide samples
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active_delay <= 3'd0;
      clean_count  <= 8'd0;
      history      <= 16'd0;
    end else begin
      active_delay <= active ? {active_delay[1:0], 1'b1} : 3'd0;

      if (!armed || wide_sync)
        clean_count <= 8'd0;
      else if (clean_count != 8'hFF)
        clean_count <= clean_count + 8'd1;

      if (locked)
        history <= {history[14:0], wide_sync};
      else
        history <= 16'd0;
    end
  end

  // Wide samples in the last 16 cycles
  always_comb begin
    wide_count = 5'd0;
    for (int i = 0; i < 16; i++)
      wide_count = wide_count + {4'd0, history[i]};
  end

  assign clean = armed && (clean_count >= lock_window);
  assign slip  = locked && (wide_count >= 5'(SLIP_SAMPLES));

endmodule

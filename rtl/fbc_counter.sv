// ---------------------------------------------------------------------------
// fbc_counter.sv   Half-count counter on one fbc edge
// ---------------------------------------------------------------------------

module fbc_counter #(
  parameter bit FALLING = 1'b0
) (
  input  logic       fbc,
  input  logic       rst_n,
  input  logic       window_en,
  output logic [8:0] count,
  output logic       toggle
);

  logic       enable_meta;
  logic       enable;
  logic       enable_last;
  logic [8:0] count_next;
  logic       toggle_next;

  // Count while enabled, hold when frozen
  always_comb begin
    count_next  = count;
    toggle_next = toggle;

    if (enable && !enable_last)
      count_next = 9'd1;
    else if (enable && count != 9'h1FF)
      count_next = count + 9'd1;

    if (!enable && enable_last)
      toggle_next = !toggle;
  end

  // Flops on the chosen fbc edge
  // rst_n is used without a release synchroniser because every flop here
  // already equals its reset value while window_en is low, and window_en stays
  // low for more than 50 clk cycles after reset.
  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge fbc or negedge rst_n) begin
        if (!rst_n) begin
          enable_meta <= 1'b0;
          enable      <= 1'b0;
          enable_last <= 1'b0;
          count       <= 9'd0;
          toggle      <= 1'b0;
        end else begin
          enable_meta <= window_en;
          enable      <= enable_meta;
          enable_last <= enable;
          count       <= count_next;
          toggle      <= toggle_next;
        end
      end
    end else begin : g_rising
      always_ff @(posedge fbc or negedge rst_n) begin
        if (!rst_n) begin
          enable_meta <= 1'b0;
          enable      <= 1'b0;
          enable_last <= 1'b0;
          count       <= 9'd0;
          toggle      <= 1'b0;
        end else begin
          enable_meta <= window_en;
          enable      <= enable_meta;
          enable_last <= enable;
          count       <= count_next;
          toggle      <= toggle_next;
        end
      end
    end
  endgenerate

endmodule

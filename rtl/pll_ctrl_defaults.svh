// PLACEHOLDER reset tables, to be replaced by the generated file.
// ---------------------------------------------------------------------------
// pll_ctrl_defaults.svh   Reset values of TRIM_TABLE and TYPICAL_COUNT
// ---------------------------------------------------------------------------
// TYPICAL_COUNT is round(f * 320 / 4.0 GHz) - 256 with f taken from the
// typical band map at mid control (0.90 V). Every trim entry is 8.

localparam logic [63:0] TRIM_TABLE_RESET = {
  4'd8,    // band 15
  4'd8,    // band 14
  4'd8,    // band 13
  4'd8,    // band 12
  4'd8,    // band 11
  4'd8,    // band 10
  4'd8,    // band 9
  4'd8,    // band 8
  4'd8,    // band 7
  4'd8,    // band 6
  4'd8,    // band 5
  4'd8,    // band 4
  4'd8,    // band 3
  4'd8,    // band 2
  4'd8,    // band 1
  4'd8     // band 0
};

localparam logic [127:0] TYPICAL_COUNT_RESET = {
  8'd38,   // band 15   3.6788 GHz
  8'd41,   // band 14   3.7158 GHz
  8'd44,   // band 13   3.7551 GHz
  8'd48,   // band 12   3.7942 GHz
  8'd51,   // band 11   3.8370 GHz
  8'd54,   // band 10   3.8780 GHz
  8'd58,   // band 9    3.9214 GHz
  8'd61,   // band 8    3.9645 GHz
  8'd65,   // band 7    4.0144 GHz
  8'd69,   // band 6    4.0598 GHz
  8'd73,   // band 5    4.1081 GHz
  8'd76,   // band 4    4.1561 GHz
  8'd81,   // band 3    4.2102 GHz
  8'd85,   // band 2    4.2614 GHz
  8'd89,   // band 1    4.3167 GHz
  8'd94    // band 0    4.3713 GHz
};

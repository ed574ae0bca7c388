// ---------------------------------------------------------------------------
// apb_regs.sv   APB register block of pll_ctrl
// ---------------------------------------------------------------------------

module apb_regs (
  input  logic             clk,
  input  logic             rst_n,

  // APB
  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [5:0]       paddr,
  input  logic [7:0]       pwdata,
  output logic [7:0]       prdata,
  output logic             pready,

  // Status from the sequencer
  input  logic             locked,
  input  logic             lost,
  input  logic             fail,
  input  logic             rail,
  input  logic [2:0]       fail_code,
  input  logic [3:0]       state,
  input  logic [3:0]       band,
  input  logic [3:0]       trim,
  input  logic [8:0]       count,

  // Settings
  output logic             start,
  output logic             auto_relock,
  output logic             manual,
  output logic             restart,
  output logic [3:0]       manual_band,
  output logic [3:0]       manual_trim,
  output logic [7:0]       search_window,
  output logic [7:0]       lock_window,
  output logic [7:0]       acquire_window,
  output logic [8:0]       target,
  output logic [15:0][3:0] trim_table,
  output logic [15:0][7:0] typical_count,
  output logic [1:0]       ref_mode,
  output logic             standby
);

  `include "pll_ctrl_defaults.svh"

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------

  localparam logic [5:0] ADDR_CONTROL        = 6'h00;
  localparam logic [5:0] ADDR_STATUS         = 6'h01;
  localparam logic [5:0] ADDR_STATE          = 6'h02;
  localparam logic [5:0] ADDR_MANUAL         = 6'h03;
  localparam logic [5:0] ADDR_CODES          = 6'h04;
  localparam logic [5:0] ADDR_SEARCH_WINDOW  = 6'h05;
  localparam logic [5:0] ADDR_LOCK_WINDOW    = 6'h06;
  localparam logic [5:0] ADDR_TARGET_LO      = 6'h07;
  localparam logic [5:0] ADDR_TARGET_HI      = 6'h08;
  localparam logic [5:0] ADDR_COUNT_LO       = 6'h09;
  localparam logic [5:0] ADDR_COUNT_HI       = 6'h0A;
  localparam logic [5:0] ADDR_ACQUIRE_WINDOW = 6'h0B;
  localparam logic [5:0] ADDR_MODE           = 6'h0C;

  localparam logic [7:0] SEARCH_WINDOW_RESET  = 8'd160;
  localparam logic [7:0] LOCK_WINDOW_RESET    = 8'd64;
  localparam logic [8:0] TARGET_RESET         = 9'd320;

  // 2048 clk cycles (32.8 us) lie well above the 20 us cold-start lock time,
  // so a loop that would lock is never cut off by the time-out.
  localparam logic [7:0] ACQUIRE_WINDOW_RESET = 8'd128;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  logic write;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b1;
      auto_relock    <= 1'b1;
      manual         <= 1'b0;
      restart        <= 1'b0;
      manual_band    <= 4'd8;
      manual_trim    <= 4'd8;
      search_window  <= SEARCH_WINDOW_RESET;
      lock_window    <= LOCK_WINDOW_RESET;
      acquire_window <= ACQUIRE_WINDOW_RESET;
      target         <= TARGET_RESET;
      trim_table     <= TRIM_TABLE_RESET;
      typical_count  <= TYPICAL_COUNT_RESET;
      ref_mode       <= 2'd0;
      standby        <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (write) begin
        case (paddr)
          ADDR_CONTROL: begin
            start       <= pwdata[0];
            auto_relock <= pwdata[1];
            manual      <= pwdata[2];
            restart     <= pwdata[3];
          end
          ADDR_MANUAL: begin
            manual_band <= pwdata[3:0];
            manual_trim <= pwdata[7:4];
          end
          ADDR_SEARCH_WINDOW:  search_window  <= pwdata;
          ADDR_LOCK_WINDOW:    lock_window    <= pwdata;
          ADDR_ACQUIRE_WINDOW: acquire_window <= pwdata;
          ADDR_TARGET_LO:      target[7:0]    <= pwdata;
          ADDR_TARGET_HI:      target[8]      <= pwdata[0];
          // Mode 3 names no divider ratio, so it leaves the mode as it was
          ADDR_MODE: begin
            if (pwdata[1:0] != 2'd3)
              ref_mode <= pwdata[1:0];
            standby <= pwdata[2];
          end
          default: begin
            if (paddr[5:3] == 3'b010) begin
              trim_table[{paddr[2:0], 1'b0}] <= pwdata[3:0];
              trim_table[{paddr[2:0], 1'b1}] <= pwdata[7:4];
            end else if (paddr[5:4] == 2'b10) begin
              typical_count[paddr[3:0]] <= pwdata;
            end
          end
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  logic [7:0] read_data;
  logic [7:0] target_lo;
  logic [7:0] target_hi;
  logic [7:0] count_lo;
  logic [7:0] count_hi;
  logic [7:0] trim_pair;
  logic [7:0] typical_entry;
  logic       trim_table_addr;
  logic       typical_count_addr;

  // Table lookups are kept out of the read mux because Icarus makes an
  // always_comb process with constant selects sensitive to whole vectors.
  assign target_lo          = target[7:0];
  assign target_hi          = {7'd0, target[8]};
  assign count_lo           = count[7:0];
  assign count_hi           = {7'd0, count[8]};
  assign trim_pair          = {trim_table[{paddr[2:0], 1'b1}], trim_table[{paddr[2:0], 1'b0}]};
  assign typical_entry      = typical_count[paddr[3:0]];
  assign trim_table_addr    = paddr[5:3] == 3'b010;
  assign typical_count_addr = paddr[5:4] == 2'b10;

  always_comb begin
    case (paddr)
      ADDR_CONTROL:        read_data = {5'd0, manual, auto_relock, start};
      ADDR_STATUS:         read_data = {1'b0, fail_code, rail, fail, lost, locked};
      ADDR_STATE:          read_data = {4'd0, state};
      ADDR_MANUAL:         read_data = {manual_trim, manual_band};
      ADDR_CODES:          read_data = {trim, band};
      ADDR_SEARCH_WINDOW:  read_data = search_window;
      ADDR_LOCK_WINDOW:    read_data = lock_window;
      ADDR_TARGET_LO:      read_data = target_lo;
      ADDR_TARGET_HI:      read_data = target_hi;
      ADDR_COUNT_LO:       read_data = count_lo;
      ADDR_COUNT_HI:       read_data = count_hi;
      ADDR_ACQUIRE_WINDOW: read_data = acquire_window;
      ADDR_MODE:           read_data = {5'd0, standby, ref_mode};
      default: begin
        if (trim_table_addr)
          read_data = trim_pair;
        else if (typical_count_addr)
          read_data = typical_entry;
        else
          read_data = 8'd0;
      end
    endcase
  end

  assign prdata = (psel && !pwrite) ? read_data : 8'd0;

endmodule

# ---------------------------------------------------------------------------
# pll_ctrl.sdc   Constraints of pll_ctrl
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design pll_ctrl

set clk_period   16.0
set fbc_period   14.0
set apb_max      4.0
set apb_min      0.5
set control_max  4.0

set apb_inputs   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set async_inputs [get_ports {rst_n wide rail}]
set apb_outputs  [get_ports {prdata[*] pready}]
set controls     [get_ports {en_bias en_vco en_pfd en_cp preset precharge band[*] trim[*] locked fail en_div m100 m250}]

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# fbc reaches about 70 MHz during the band search, above its 62.5 MHz at lock
create_clock -name fbc -period $fbc_period [get_ports fbc]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------------------
# Drivers, loads and derates
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------

set outside [at_mean_arrival clk]

# prdata is decoded from paddr in the same cycle, so the APB budgets on
# either side leave half the clk period for the read mux
set_input_delay  {*}$outside -max $apb_max     $apb_inputs
set_input_delay  {*}$outside -min $apb_min     $apb_inputs
set_output_delay {*}$outside -max $apb_max     $apb_outputs
set_output_delay {*}$outside -min 0.0          $apb_outputs
set_output_delay {*}$outside -max $control_max $controls
set_output_delay {*}$outside -min 0.0          $controls

# ---------------------------------------------------------------------------
# Asynchronous inputs and crossings
# ---------------------------------------------------------------------------

# rst_n, the detector's wide flag and the pump's rail flag have no clock.
# Each is bounded to one clk period from the port and has no hold check,
# because rst_n enters the registers through reset synchronisers or while
# they are idle, and wide and rail enter through two-flop synchronisers.
# The zero input delay only ties them to clk, and the bound replaces its
# setup check.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# window_en enters each fbc counter through two flops. The toggles return
# through two-flop synchronisers, and the counts are read only after both
# toggles are back, so every crossing is bounded to one period of the
# capturing clock and has no hold check.
set_max_delay $fbc_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fbc]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fbc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fbc]
set_false_path -hold -from [get_clocks fbc] -to [get_clocks clk]

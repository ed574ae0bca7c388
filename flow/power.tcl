# ---------------------------------------------------------------------------
# power.tcl   Typical power of the routed pll_ctrl
# ---------------------------------------------------------------------------

read_liberty $::env(TYPICAL_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(RESULTS_DIR)/6_final.sdc
read_spef    $::env(RESULTS_DIR)/6_final.spef

# Clocks run all the time at their SDC periods, and data inputs toggle in
# one clock cycle of ten
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
report_power

* SWARQ supply current at the operating point, running and in standby

* ----------------------------------------------------------------------------
* standby.sp  --  whole macro at its operating point in each power state
* ----------------------------------------------------------------------------
* The macro's supply is vdd alone. The code buffers run from vdd_tb and the
* lane cells from vdd_lane, so neither is counted. The reference is held
* low. pll_split is pll with a zero-volt source in each block's supply,
* written by the standby bench from cells/pll.spice, which also writes the
* control section.
.include header.spice
.include cells.spice

.param vdd        = 1.8

* ============================================================================
* Supplies and reference
* ============================================================================
Vvdd      vdd      0   {vdd}
Vtb       vdd_tb   0   {vdd}
Vlane     vdd_lane 0   {vdd}

Vref      ref_src  0   0
Rref      ref_src  ref 50

* The filter holds vctrl where the loop let it go, and leakage of some tens
* of nA takes it down over milliseconds. The pump's idle current follows
* vctrl (320 uA at 0.45 V and 469 uA at 0.9 V, typical, en_cp low), so vctrl
* is held at mid control, the preset level, through 100 kohm, which the
* leakage moves by a few mV.
Vhold     hold     0   {vdd / 2}
Rhold     hold     vctrl 100k

* ============================================================================
* Codes and enables, each through a kit buffer
* ============================================================================
* Every block on, band 8 and trim 9. The control section sets the levels of
* each state.
Vset_en_bias   set_en_bias   0 {vdd}
Vset_en_vco    set_en_vco    0 {vdd}
Vset_en_pfd    set_en_pfd    0 {vdd}
Vset_en_cp     set_en_cp     0 {vdd}
Vset_en_div    set_en_div    0 {vdd}
Vset_preset    set_preset    0 0
Vset_precharge set_precharge 0 0
Vset_band0     set_band0     0 0
Vset_band1     set_band1     0 0
Vset_band2     set_band2     0 0
Vset_band3     set_band3     0 {vdd}
Vset_trim0     set_trim0     0 {vdd}
Vset_trim1     set_trim1     0 0
Vset_trim2     set_trim2     0 0
Vset_trim3     set_trim3     0 {vdd}
Vset_m100      set_m100      0 0
Vset_m250      set_m250      0 0

Xbuf_en_bias   set_en_bias   0 0 vdd_tb vdd_tb en_bias   sky130_fd_sc_hd__buf_2
Xbuf_en_vco    set_en_vco    0 0 vdd_tb vdd_tb en_vco    sky130_fd_sc_hd__buf_2
Xbuf_en_pfd    set_en_pfd    0 0 vdd_tb vdd_tb en_pfd    sky130_fd_sc_hd__buf_2
Xbuf_en_cp     set_en_cp     0 0 vdd_tb vdd_tb en_cp     sky130_fd_sc_hd__buf_2
Xbuf_en_div    set_en_div    0 0 vdd_tb vdd_tb en_div    sky130_fd_sc_hd__buf_2
Xbuf_preset    set_preset    0 0 vdd_tb vdd_tb preset    sky130_fd_sc_hd__buf_2
Xbuf_precharge set_precharge 0 0 vdd_tb vdd_tb precharge sky130_fd_sc_hd__buf_2
Xbuf_band0     set_band0     0 0 vdd_tb vdd_tb band0     sky130_fd_sc_hd__buf_2
Xbuf_band1     set_band1     0 0 vdd_tb vdd_tb band1     sky130_fd_sc_hd__buf_2
Xbuf_band2     set_band2     0 0 vdd_tb vdd_tb band2     sky130_fd_sc_hd__buf_2
Xbuf_band3     set_band3     0 0 vdd_tb vdd_tb band3     sky130_fd_sc_hd__buf_2
Xbuf_trim0     set_trim0     0 0 vdd_tb vdd_tb trim0     sky130_fd_sc_hd__buf_2
Xbuf_trim1     set_trim1     0 0 vdd_tb vdd_tb trim1     sky130_fd_sc_hd__buf_2
Xbuf_trim2     set_trim2     0 0 vdd_tb vdd_tb trim2     sky130_fd_sc_hd__buf_2
Xbuf_trim3     set_trim3     0 0 vdd_tb vdd_tb trim3     sky130_fd_sc_hd__buf_2
Xbuf_m100      set_m100      0 0 vdd_tb vdd_tb m100      sky130_fd_sc_hd__buf_2
Xbuf_m250      set_m250      0 0 vdd_tb vdd_tb m250      sky130_fd_sc_hd__buf_2

* ============================================================================
* The IP
* ============================================================================
Xpll vdd 0 ref en_bias en_vco en_pfd en_cp preset precharge band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ ph0 ph1 ph2 ph3 fb fbc clk wide rail vctrl en_div m100 m250 pll_split
Crail rail 0 2f   $ synchroniser input in pll_ctrl with its wire

* ============================================================================
* Lanes
* ============================================================================
* Each phase drives four lane inputs over a 600 um met4 spine, 90 fF and
* 30 ohm in three pi sections.
Cs0_0 ph0   0 15f
Rs0_1 ph0   sp0_1 10
Cs0_1 sp0_1 0 30f
Rs0_2 sp0_1 sp0_2 10
Cs0_2 sp0_2 0 30f
Rs0_3 sp0_2 sp0_3 10
Cs0_3 sp0_3 0 15f
Xlane0_0 sp0_3 0 0 vdd_lane vdd_lane lane0_0 sky130_fd_sc_hd__clkinv_8
Xlane0_1 sp0_3 0 0 vdd_lane vdd_lane lane0_1 sky130_fd_sc_hd__clkinv_8
Xlane0_2 sp0_3 0 0 vdd_lane vdd_lane lane0_2 sky130_fd_sc_hd__clkinv_8
Xlane0_3 sp0_3 0 0 vdd_lane vdd_lane lane0_3 sky130_fd_sc_hd__clkinv_8

Cs1_0 ph1   0 15f
Rs1_1 ph1   sp1_1 10
Cs1_1 sp1_1 0 30f
Rs1_2 sp1_1 sp1_2 10
Cs1_2 sp1_2 0 30f
Rs1_3 sp1_2 sp1_3 10
Cs1_3 sp1_3 0 15f
Xlane1_0 sp1_3 0 0 vdd_lane vdd_lane lane1_0 sky130_fd_sc_hd__clkinv_8
Xlane1_1 sp1_3 0 0 vdd_lane vdd_lane lane1_1 sky130_fd_sc_hd__clkinv_8
Xlane1_2 sp1_3 0 0 vdd_lane vdd_lane lane1_2 sky130_fd_sc_hd__clkinv_8
Xlane1_3 sp1_3 0 0 vdd_lane vdd_lane lane1_3 sky130_fd_sc_hd__clkinv_8

Cs2_0 ph2   0 15f
Rs2_1 ph2   sp2_1 10
Cs2_1 sp2_1 0 30f
Rs2_2 sp2_1 sp2_2 10
Cs2_2 sp2_2 0 30f
Rs2_3 sp2_2 sp2_3 10
Cs2_3 sp2_3 0 15f
Xlane2_0 sp2_3 0 0 vdd_lane vdd_lane lane2_0 sky130_fd_sc_hd__clkinv_8
Xlane2_1 sp2_3 0 0 vdd_lane vdd_lane lane2_1 sky130_fd_sc_hd__clkinv_8
Xlane2_2 sp2_3 0 0 vdd_lane vdd_lane lane2_2 sky130_fd_sc_hd__clkinv_8
Xlane2_3 sp2_3 0 0 vdd_lane vdd_lane lane2_3 sky130_fd_sc_hd__clkinv_8

Cs3_0 ph3   0 15f
Rs3_1 ph3   sp3_1 10
Cs3_1 sp3_1 0 30f
Rs3_2 sp3_1 sp3_2 10
Cs3_2 sp3_2 0 30f
Rs3_3 sp3_2 sp3_3 10
Cs3_3 sp3_3 0 15f
Xlane3_0 sp3_3 0 0 vdd_lane vdd_lane lane3_0 sky130_fd_sc_hd__clkinv_8
Xlane3_1 sp3_3 0 0 vdd_lane vdd_lane lane3_1 sky130_fd_sc_hd__clkinv_8
Xlane3_2 sp3_3 0 0 vdd_lane vdd_lane lane3_2 sky130_fd_sc_hd__clkinv_8
Xlane3_3 sp3_3 0 0 vdd_lane vdd_lane lane3_3 sky130_fd_sc_hd__clkinv_8


* SWARQ locked loop on transistors, lane cells, from the settled state

* ----------------------------------------------------------------------------
* loop_locked.sp  --  whole transistor loop held in lock
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param vdd        = 1.8
.param band0      = 0
.param band1      = 0
.param band2      = 0
.param band3      = 1
.param trim0      = 1
.param trim1      = 0
.param trim2      = 0
.param trim3      = 1
.param vctrl      = 0.9
.param vtune      = 0.9
.param vzero      = 0.9
.param ref_delay  = 2n
.param t_detector = 10n
.param t_step     = 7p
.param t_start    = 0
.param t_stop     = 100n
.param t_from     = 20n
.param t_to       = 100n
.csparam t_step   = {t_step}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}
.csparam t_from   = {t_from}
.csparam t_to     = {t_to}

* ============================================================================
* Supplies and reference
* ============================================================================
Vvdd      vdd      0   {vdd}
Vlane     vdd_lane 0   {vdd}

* reference through 50 ohm, 100 ps edges
Vref      ref_src  0   pulse(0 {vdd} {ref_delay} 100p 100p 3.9n 8n)
Rref      ref_src  ref 50

* ============================================================================
* Codes and enables, each through a kit buffer
* ============================================================================
Vset_en_bias set_en_bias 0 {vdd}
Vset_en_vco  set_en_vco  0 {vdd}
Vset_en_pfd  set_en_pfd  0 pwl(0 0 {t_detector} 0 {t_detector + 50p} {vdd})
Vset_en_cp   set_en_cp   0 {vdd}
Vset_preset  set_preset  0 0
Vset_precharge set_precharge 0 0
Vset_band0   set_band0   0 {band0 * vdd}
Vset_band1   set_band1   0 {band1 * vdd}
Vset_band2   set_band2   0 {band2 * vdd}
Vset_band3   set_band3   0 {band3 * vdd}
Vset_trim0   set_trim0   0 {trim0 * vdd}
Vset_trim1   set_trim1   0 {trim1 * vdd}
Vset_trim2   set_trim2   0 {trim2 * vdd}
Vset_trim3   set_trim3   0 {trim3 * vdd}

Xbuf_en_bias set_en_bias 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
Xbuf_en_vco  set_en_vco  0 0 vdd vdd en_vco  sky130_fd_sc_hd__buf_2
Xbuf_en_pfd  set_en_pfd  0 0 vdd vdd en_pfd  sky130_fd_sc_hd__buf_2
Xbuf_en_cp   set_en_cp   0 0 vdd vdd en_cp   sky130_fd_sc_hd__buf_2
Xbuf_preset  set_preset  0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
Xbuf_precharge set_precharge 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_2
Xbuf_band0   set_band0   0 0 vdd vdd band0   sky130_fd_sc_hd__buf_2
Xbuf_band1   set_band1   0 0 vdd vdd band1   sky130_fd_sc_hd__buf_2
Xbuf_band2   set_band2   0 0 vdd vdd band2   sky130_fd_sc_hd__buf_2
Xbuf_band3   set_band3   0 0 vdd vdd band3   sky130_fd_sc_hd__buf_2
Xbuf_trim0   set_trim0   0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
Xbuf_trim1   set_trim1   0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
Xbuf_trim2   set_trim2   0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
Xbuf_trim3   set_trim3   0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2

* ============================================================================
* The IP
* ============================================================================
Xpll vdd 0 ref en_bias en_vco en_pfd en_cp preset precharge band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ ph0 ph1 ph2 ph3 fb fbc clk wide rail vctrl vdd 0 0 pll
Crail rail 0 2f   $ synchroniser input in pll_ctrl with its wire

* ============================================================================
* Lanes
* ============================================================================
* Each phase runs over a 600 um met4 spine (90 fF, 30 ohm, three pi
* sections) to four lane clock inputs.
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
Cl0_0 lane0_0 0 10f
Cl0_1 lane0_1 0 10f
Cl0_2 lane0_2 0 10f
Cl0_3 lane0_3 0 10f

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
Cl1_0 lane1_0 0 10f
Cl1_1 lane1_1 0 10f
Cl1_2 lane1_2 0 10f
Cl1_3 lane1_3 0 10f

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
Cl2_0 lane2_0 0 10f
Cl2_1 lane2_1 0 10f
Cl2_2 lane2_2 0 10f
Cl2_3 lane2_3 0 10f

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
Cl3_0 lane3_0 0 10f
Cl3_1 lane3_1 0 10f
Cl3_2 lane3_2 0 10f
Cl3_3 lane3_3 0 10f

* ============================================================================
* Starting state
* ============================================================================
* The filter starts where the settling run left it, shifted for this
* oscillator's own frequency. The tank is kicked off balance to start.
.ic v(vctrl)={vctrl} v(xpll.vtune)={vtune} v(xpll.xfilter.nz)={vzero}
.ic v(xpll.outp)={vdd + 0.05} v(xpll.outn)={vdd - 0.05}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1 Gohm on every node: without it the operating point fails at the fast corner
option method=trap klu rshunt=1e9
save v(fb) v(ref) v(vctrl) v(xpll.outp) v(xpll.outn) i(vvdd)
tran $&t_step $&t_stop $&t_start $&t_step
wrdata wave.dat v(fb) v(ref) v(vctrl) v(xpll.outp) v(xpll.outn)
meas tran supply_current avg i(vvdd) from=$&t_from to=$&t_to
rusage totiter traniter tranpoints trantime
quit
.endc
.end

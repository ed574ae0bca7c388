* SWARQ phase step on transistors, lane pins

* ----------------------------------------------------------------------------
* loop_step.sp  --  whole transistor loop after a phase step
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
.csparam t_step   = {t_step}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}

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
* sections) to four lane clock inputs, here as their 20.2 fF pin
* capacitance (clkinv_8, tt Liberty).
Cs0_0 ph0   0 15f
Rs0_1 ph0   sp0_1 10
Cs0_1 sp0_1 0 30f
Rs0_2 sp0_1 sp0_2 10
Cs0_2 sp0_2 0 30f
Rs0_3 sp0_2 sp0_3 10
Cs0_3 sp0_3 0 15f
Cpin0_0 sp0_3 0 20.2f
Cpin0_1 sp0_3 0 20.2f
Cpin0_2 sp0_3 0 20.2f
Cpin0_3 sp0_3 0 20.2f

Cs1_0 ph1   0 15f
Rs1_1 ph1   sp1_1 10
Cs1_1 sp1_1 0 30f
Rs1_2 sp1_1 sp1_2 10
Cs1_2 sp1_2 0 30f
Rs1_3 sp1_2 sp1_3 10
Cs1_3 sp1_3 0 15f
Cpin1_0 sp1_3 0 20.2f
Cpin1_1 sp1_3 0 20.2f
Cpin1_2 sp1_3 0 20.2f
Cpin1_3 sp1_3 0 20.2f

Cs2_0 ph2   0 15f
Rs2_1 ph2   sp2_1 10
Cs2_1 sp2_1 0 30f
Rs2_2 sp2_1 sp2_2 10
Cs2_2 sp2_2 0 30f
Rs2_3 sp2_2 sp2_3 10
Cs2_3 sp2_3 0 15f
Cpin2_0 sp2_3 0 20.2f
Cpin2_1 sp2_3 0 20.2f
Cpin2_2 sp2_3 0 20.2f
Cpin2_3 sp2_3 0 20.2f

Cs3_0 ph3   0 15f
Rs3_1 ph3   sp3_1 10
Cs3_1 sp3_1 0 30f
Rs3_2 sp3_1 sp3_2 10
Cs3_2 sp3_2 0 30f
Rs3_3 sp3_2 sp3_3 10
Cs3_3 sp3_3 0 15f
Cpin3_0 sp3_3 0 20.2f
Cpin3_1 sp3_3 0 20.2f
Cpin3_2 sp3_3 0 20.2f
Cpin3_3 sp3_3 0 20.2f

* ============================================================================
* Starting state
* ============================================================================
* The filter starts at the control voltage that gives the target on this
* oscillator. The tank is kicked off balance to start.
.ic v(vctrl)={vctrl} v(xpll.vtune)={vtune} v(xpll.xfilter.nz)={vzero}
.ic v(xpll.outp)={vdd + 0.05} v(xpll.outn)={vdd - 0.05}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1 Gohm on every node: without it the operating point fails at the fast corner
option method=trap klu rshunt=1e9
save v(fb) v(ref) v(vctrl)
tran $&t_step $&t_stop $&t_start $&t_step
wrdata wave.dat v(fb) v(ref) v(vctrl)
rusage totiter traniter tranpoints trantime
quit
.endc
.end

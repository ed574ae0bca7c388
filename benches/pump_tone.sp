* SWARQ pump noise transfer, current tones at the pump's gate lines and outputs in lock

* ----------------------------------------------------------------------------
* pump_tone.sp  --  locked detector and pump with injected tones
* ----------------------------------------------------------------------------
* Detector and pump run at the zero-net-charge offset with vctrl held at the
* lock voltage. A small current tone is pushed into each noise entry of the
* pump, and the current into the holding source is written out. The tones sit
* at odd multiples of 1 MHz, so no second-order product of two tones lands on
* a third, and every tone fits a whole number of periods into a 1 us window.

.include header.spice
.include cells.spice
.include kit_cells.spice

.param vdd           = 1.8
.param vctrl         = 0.9
.param lead          = 0         $ reference ahead of the feedback, s
.param code0         = 1
.param code1         = 0
.param code2         = 0
.param code3         = 1
.param tone_up       = 300n      $ into the up mirror gate line, A
.param tone_down     = 100n      $ into the down mirror gate line
.param tone_out_up   = 1u        $ into the up sources' common drain
.param tone_out_down = 1u        $ into the down sinks' common drain
.param freq_up       = 1e6
.param freq_down     = 3e6
.param freq_out_up   = 5e6
.param freq_out_down = 7e6
.param t_first       = 2n
.param t_stop        = 1.326u
.param t_max         = 50p

* ============================================================================
* Supplies and static codes
* ============================================================================
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

Ven      en_s     0        {vdd}
Vpr      pr_s     0        0
Vt0      t0_s     0        {vdd * code0}
Vt1      t1_s     0        {vdd * code1}
Vt2      t2_s     0        {vdd * code2}
Vt3      t3_s     0        {vdd * code3}
Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
Xb_t0    t0_s  0 0 vdd_tb vdd_tb trim0  sky130_fd_sc_hd__buf_2
Xb_t1    t1_s  0 0 vdd_tb vdd_tb trim1  sky130_fd_sc_hd__buf_2
Xb_t2    t2_s  0 0 vdd_tb vdd_tb trim2  sky130_fd_sc_hd__buf_2
Xb_t3    t3_s  0 0 vdd_tb vdd_tb trim3  sky130_fd_sc_hd__buf_2

* ============================================================================
* Clocks through 50 ohm, 100 ps edges
* ============================================================================
Vref     ref_s    0        pulse(0 {vdd} {t_first - max(lead, 0)} 100p 100p 3.9n 8n)
Vfb      fb_s     0        pulse(0 {vdd} {t_first + min(lead, 0)} 100p 100p 3.9n 8n)
Rref     ref_s    ref      50
Rfb      fb_s     fb       50

* ============================================================================
* Bias, with its other outputs loaded like their consumers
* ============================================================================
Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
XLv      ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLq      ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLd      ib_d2  ib_d2  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLb0     ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb1     ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb2     ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb3     ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLr      vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150
Cw_ib    ib_cp    0        20f

* ============================================================================
* Detector and pump, vctrl held
* ============================================================================
Xpfd     vdd 0 en ref fb up upb dn dnb wide pfd
Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail    rail     0        2f   $ synchroniser input in pll_ctrl with its wire
Xwl      wide 0 0 vdd_tb vdd_tb wide_l sky130_fd_sc_hd__inv_1
Vhold    vctrl    0        {vctrl}

* ============================================================================
* Tones, each into its node
* ============================================================================
Iup      0        xcp.pd   sin(0 {tone_up} {freq_up})
Idown    0        xcp.nd   sin(0 {tone_down} {freq_down})
Iout_up  0        xcp.xp   sin(0 {tone_out_up} {freq_out_up})
Iout_down 0       xcp.xn   sin(0 {tone_out_down} {freq_out_down})

.tran 5p {t_stop} 0 {t_max}

.control
set num_threads=1
option method=gear
run
wrdata pump_tone.txt i(vhold)
.endc
.end

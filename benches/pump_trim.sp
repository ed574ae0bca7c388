* pump locked cycles at one trim, vctrl held by its initial condition
* ----------------------------------------------------------------------------
* pump_trim.sp  --  detector, pump and filter with aligned clocks
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice
.option method=trap reltol=1e-4

* ============================================================================
* Operating point, set by pump.py
* ============================================================================
.param supply = 1.8
.param vctrl  = 0.9
.param bit0   = 1         $ trim bits, 0 or 1
.param bit1   = 0
.param bit2   = 0
.param bit3   = 1

* ============================================================================
* Supplies, the bench buffers run from vdd_tb
* ============================================================================
Vdd      vdd      0        {supply}
Vtb      vdd_tb   0        {supply}

* ============================================================================
* Codes through kit buffers, enables high and preset low
* ============================================================================
Ven      en_s     0        {supply}
Vpr      pr_s     0        0
Vt0      t0_s     0        {supply * bit0}
Vt1      t1_s     0        {supply * bit1}
Vt2      t2_s     0        {supply * bit2}
Vt3      t3_s     0        {supply * bit3}
Xb_bias  en_s  0 0 vdd_tb vdd_tb en_bias sky130_fd_sc_hd__buf_2
Xb_pfd   en_s  0 0 vdd_tb vdd_tb en_pfd  sky130_fd_sc_hd__buf_2
Xb_cp    en_s  0 0 vdd_tb vdd_tb en_cp   sky130_fd_sc_hd__buf_2
Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset  sky130_fd_sc_hd__buf_2
Xb_t0    t0_s  0 0 vdd_tb vdd_tb trim0   sky130_fd_sc_hd__buf_2
Xb_t1    t1_s  0 0 vdd_tb vdd_tb trim1   sky130_fd_sc_hd__buf_2
Xb_t2    t2_s  0 0 vdd_tb vdd_tb trim2   sky130_fd_sc_hd__buf_2
Xb_t3    t3_s  0 0 vdd_tb vdd_tb trim3   sky130_fd_sc_hd__buf_2

* ============================================================================
* Reference and feedback aligned, 100 ps edges through 50 ohm
* ============================================================================
Vref     ref_s    0        pulse(0 {supply} 2n 100p 100p 3.9n 8n)
Rref     ref_s    ref      50
Vfb      fb_s     0        pulse(0 {supply} 2n 100p 100p 3.9n 8n)
Rfb      fb_s     fb       50

* ============================================================================
* Bias, its other outputs loaded like their consumers
* ============================================================================
Xbias    vdd 0 en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_bias bias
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
* Detector, pump and filter as in pll, vtune loaded by 0.4 pF of MIM
* ============================================================================
Xpfd     vdd 0 en_pfd ref fb up upb dn dnb wide pfd
Xcp      vdd 0 en_cp preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp pump rail 0 0 charge_pump
Crail    rail     0        2f   $ synchroniser input in pll_ctrl with its wire
Vm       pump     vctrl    0
Xlf      vctrl    vtune    0 loop_filter
XC3      vtune    0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xclk     vdd 0 ref clk 0 clk_pre
Xfbc     vdd 0 fb fbc 0 clk_pre
Xwl      wide 0 0 vdd_tb vdd_tb wide_l sky130_fd_sc_hd__inv_1
Cw_ref   ref      0        15f
Cw_fb    fb       0        12f
Cw_up    up       0        4f
Cw_upb   upb      0        4f
Cw_dn    dn       0        4f
Cw_dnb   dnb      0        4f
Cw_vc    vctrl    0        10f
Cw_clk   clk      0        5f
Cw_fbc   fbc      0        5f

* No resistor holds vctrl, so a current that reaches it at DC shows as net
* charge. bu and bd have no DC path with both clocks low and are held at reset.
.ic v(vctrl)={vctrl} v(vtune)={vctrl} v(xlf.nz)={vctrl} v(xpfd.bu)={supply} v(xpfd.bd)={supply}

* ============================================================================
* Three reference edges, the last cycle is measured
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vm) v(vtune)
tran 5p 22n 0 20p
wrdata trim.txt i(vm) v(vtune)
rusage totiter traniter tranpoints trantime
quit
.endc
.end

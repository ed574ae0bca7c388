* SWARQ settling run, fitted oscillator and divider

* ----------------------------------------------------------------------------
* loop_settling.sp  --  transistor detector, pump, filter around a fitted VCO
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param vdd        = 1.8
.param trim0      = 1
.param trim1      = 0
.param trim2      = 0
.param trim3      = 1
.param vctrl      = 0.9
.param ref_delay  = 14n
.param t_detector = 13n
.param f_offset   = 0
.param gain       = 2e8
.param curvature  = 0
.param centre     = 0.9
.param share      = 0.8
.param r_slow     = 3e4
.param c_a        = 2p
.param r_b        = 1e4
.param c_b        = 1p
.param t_step     = 20p
.param t_start    = 12n
.param t_stop     = 1.2u
.param t_state    = 1.1u
.csparam t_step   = {t_step}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}
.csparam t_state  = {t_state}

* ============================================================================
* Supplies and reference
* ============================================================================
Vvdd      vdd      0   {vdd}

* reference through 50 ohm, 100 ps edges
Vref      ref_src  0   pulse(0 {vdd} {ref_delay} 100p 100p 3.9n 8n)
Rref      ref_src  ref 50

* ============================================================================
* Codes and enables, each through a kit buffer
* ============================================================================
Vset_en_bias set_en_bias 0 {vdd}
Vset_en_pfd  set_en_pfd  0 pwl(0 0 {t_detector} 0 {t_detector + 50p} {vdd})
Vset_en_cp   set_en_cp   0 {vdd}
Vset_preset  set_preset  0 0
Vset_trim0   set_trim0   0 {trim0 * vdd}
Vset_trim1   set_trim1   0 {trim1 * vdd}
Vset_trim2   set_trim2   0 {trim2 * vdd}
Vset_trim3   set_trim3   0 {trim3 * vdd}

Xbuf_en_bias set_en_bias 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
Xbuf_en_pfd  set_en_pfd  0 0 vdd vdd en_pfd  sky130_fd_sc_hd__buf_2
Xbuf_en_cp   set_en_cp   0 0 vdd vdd en_cp   sky130_fd_sc_hd__buf_2
Xbuf_preset  set_preset  0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
Xbuf_trim0   set_trim0   0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
Xbuf_trim1   set_trim1   0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
Xbuf_trim2   set_trim2   0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
Xbuf_trim3   set_trim3   0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2

* ============================================================================
* Transistor blocks, wired as in pll
* ============================================================================
Xbias   vdd 0 en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_bias bias
Xpfd    vdd 0 en_pfd ref fb up upb dn dnb wide pfd
Xpump   vdd 0 en_cp preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail   rail 0 2f   $ synchroniser input in pll_ctrl with its wire
Xfilter vctrl vtune 0 loop_filter
Xfbc    vdd 0 fb fbc 0 clk_pre
Xclk    vdd 0 ref clk 0 clk_pre

* wiring, as in pll
Cw_fb    fb    0 12f
Cw_ref   ref   0 15f
Cw_up    up    0 4f
Cw_upb   upb   0 4f
Cw_dn    dn    0 4f
Cw_dnb   dnb   0 4f
Cw_vctrl vctrl 0 10f
Cw_ibcp  ib_cp 0 20f
Cw_fbc   fbc   0 5f
Cw_clk   clk   0 5f
Cw_wide  wide  0 5f

* bias consumers as their input diodes
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XDdq  ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDd2  ib_d2  ib_d2  0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDpb0 ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDpb1 ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDpb2 ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDpb3 ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRvar vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

* ============================================================================
* Fitted oscillator and divider
* ============================================================================
* vtune input, C_a beside a series R_b, C_b fitted to its admittance. A load
* that fits one capacitor gets c_b = 0.
Cvt_a vtune 0    {c_a}
Rvt_b vtune vt_b {r_b}
Cvt_b vt_b  0    {c_b}

* control seen by the varactors: a share at once, the rest through their bias network
Bslow    slow_src  0        v=v(vtune)
Rslow    slow_src  slow     {r_slow}
Cslow    slow      0        1p
Beff     effective 0        v={share * v(vtune) + (1 - share) * v(slow)}

* oscillator excess phase in cycles, fitted to the band map
Bvco     0         excess   i={1e-9 * (f_offset + gain * (v(effective) - centre) + curvature * (v(effective) - centre)^2)}
Cvco     excess    0        1n

* divider by 32 on the total phase, fb through 50 ohm
Bfb      fb_src    0        v={vdd / 2 * (1 + tanh(30 * sin(2 * pi * (125e6 * time + v(excess) / 32))))}
Rfb      fb_src    fb       50

.ic v(vctrl)={vctrl} v(vtune)={vctrl} v(xfilter.nz)={vctrl} v(slow)={vctrl} v(vt_b)={vctrl} v(excess)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu rshunt=1e9
save v(fb) v(ref) v(vctrl) v(vtune) v(xfilter.nz)
tran $&t_step $&t_stop $&t_start $&t_step
wrdata wave.dat v(fb) v(ref) v(vctrl)
meas tran state_vctrl find v(vctrl) at=$&t_state
meas tran state_vtune find v(vtune) at=$&t_state
meas tran state_zero find v(xfilter.nz) at=$&t_state
rusage totiter traniter tranpoints trantime
quit
.endc
.end

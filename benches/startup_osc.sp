* SWARQ oscillator with its taps and vb_var forced, one point a block

* ----------------------------------------------------------------------------
* startup_osc.sp  --  frequency at forced tap values
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice
.option method=trap klu gminsteps=0   $ source stepping at once, as the vco bench decks

.param vdd       = 1.8
.param p0_vt1 = 1.6
.param p0_vt2 = 1.2
.param p0_vt3 = 0.8
.param p0_vb  = 1.2
.param p1_vt1 = 1.6
.param p1_vt2 = 1.2
.param p1_vt3 = 0.8
.param p1_vb  = 1.2
.param p2_vt1 = 1.6
.param p2_vt2 = 1.2
.param p2_vt3 = 0.8
.param p2_vb  = 1.2
.param p3_vt1 = 1.6
.param p3_vt2 = 1.2
.param p3_vt3 = 0.8
.param p3_vb  = 1.2
.param p4_vt1 = 1.6
.param p4_vt2 = 1.2
.param p4_vt3 = 0.8
.param p4_vb  = 1.2
.param p5_vt1 = 1.6
.param p5_vt2 = 1.2
.param p5_vt3 = 0.8
.param p5_vb  = 1.2
.csparam p0_vt1 = {p0_vt1}
.csparam p0_vt2 = {p0_vt2}
.csparam p0_vt3 = {p0_vt3}
.csparam p0_vb  = {p0_vb}
.csparam p1_vt1 = {p1_vt1}
.csparam p1_vt2 = {p1_vt2}
.csparam p1_vt3 = {p1_vt3}
.csparam p1_vb  = {p1_vb}
.csparam p2_vt1 = {p2_vt1}
.csparam p2_vt2 = {p2_vt2}
.csparam p2_vt3 = {p2_vt3}
.csparam p2_vb  = {p2_vb}
.csparam p3_vt1 = {p3_vt1}
.csparam p3_vt2 = {p3_vt2}
.csparam p3_vt3 = {p3_vt3}
.csparam p3_vb  = {p3_vb}
.csparam p4_vt1 = {p4_vt1}
.csparam p4_vt2 = {p4_vt2}
.csparam p4_vt3 = {p4_vt3}
.csparam p4_vb  = {p4_vb}
.csparam p5_vt1 = {p5_vt1}
.csparam p5_vt2 = {p5_vt2}
.csparam p5_vt3 = {p5_vt3}
.csparam p5_vb  = {p5_vb}

* ============================================================================
* Supply and static codes, band 8
* ============================================================================
Vss      vss       0        0
Vsupply  vdd       0        {vdd}
Vlane    vdd_lane  0        {vdd}
Ven      en_src    0        {vdd}
Vpre     precharge_src 0    0
Xbuf_en  en_src        vss vss vdd vdd en_bias   sky130_fd_sc_hd__buf_2
Xbuf_pre precharge_src vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2
Rw_ev    en_bias   en_vco   45   $ both enables from one buffer
Vband0   band0_src 0        0
Vband1   band1_src 0        0
Vband2   band2_src 0        0
Vband3   band3_src 0        {vdd}
Xbuf_b0  band0_src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbuf_b1  band1_src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbuf_b2  band2_src vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbuf_b3  band3_src vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2

* ============================================================================
* Taps and vb_var forced through 1 ohm
* ============================================================================
Vf1      f1        0        1.6
Rf1      f1        xvco.vt1 1
Vf2      f2        0        1.2
Rf2      f2        xvco.vt2 1
Vf3      f3        0        0.8
Rf3      f3        xvco.vt3 1
Vfb      fb        0        1.2
Rfb      fb        vb_var   1

* start-up kick, 0.9 pC across the tank, as in the vco bench
Ikick    outn      outp     PULSE(0 8m 20p 10p 10p 100p 1)

* ============================================================================
* Control voltage at mid control through the filter's output resistance
* ============================================================================
Vtune    vtune_src 0        {vdd / 2}
Rtune    vtune_src vtune    4k

* ============================================================================
* Bias, oscillator and coil
* ============================================================================
Xbias    vdd vss en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_bias bias
Xvco     vdd vss en_vco precharge ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil
Xcp_diode ib_cp   ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the pump's bias input

* ============================================================================
* Dividers and phase buffers
* ============================================================================
Xquad    vdd vss ib_dq outp outn ip in qp qn div_quad
Xcml2    vdd vss ib_d2 ip in div1g div_cml2
Xdummy   vdd vss ib_d2 qp qn dummy_out div_cml2
Xph0     vdd vss ib_pb0 ip in ph0 phase_buffer
Xph1     vdd vss ib_pb1 qp qn ph1 phase_buffer
Xph2     vdd vss ib_pb2 in ip ph2 phase_buffer
Xph3     vdd vss ib_pb3 qn qp ph3 phase_buffer
Cin_tspc div1g    vss      5f   $ div_tspc input, estimated

* lane spines as their capacitance, the lanes' pins lumped
Csp0     ph0      vss      170f
Csp1     ph1      vss      170f
Csp2     ph2      vss      170f
Csp3     ph3      vss      170f

* ============================================================================
* Estimated wiring between blocks
* ============================================================================
Cw_tankp outp     vss      15f
Cw_tankn outn     vss      15f
Cw_ip    ip       vss      20f
Cw_in    in       vss      20f
Cw_qp    qp       vss      20f
Cw_qn    qn       vss      20f
Cw_div1g div1g    vss      6f
Cw_vbvar vb_var   vss      20f
Cw_ibvco ib_vco   vss      20f
Cw_ibdq  ib_dq    vss      20f
Cw_ibd2  ib_d2    vss      20f
Cw_ibcp  ib_cp    vss      20f

* ============================================================================
* Analyses
* ============================================================================
* Each point starts from its own operating point and counts from 1.0 to
* 2.5 ns, as the vco bench's points do.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* point 0
alter vf1 dc = $&p0_vt1
alter vf2 dc = $&p0_vt2
alter vf3 dc = $&p0_vt3
alter vfb dc = $&p0_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_0.txt v(outp) v(outn)
destroy all

* point 1
alter vf1 dc = $&p1_vt1
alter vf2 dc = $&p1_vt2
alter vf3 dc = $&p1_vt3
alter vfb dc = $&p1_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_1.txt v(outp) v(outn)
destroy all

* point 2
alter vf1 dc = $&p2_vt1
alter vf2 dc = $&p2_vt2
alter vf3 dc = $&p2_vt3
alter vfb dc = $&p2_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_2.txt v(outp) v(outn)
destroy all

* point 3
alter vf1 dc = $&p3_vt1
alter vf2 dc = $&p3_vt2
alter vf3 dc = $&p3_vt3
alter vfb dc = $&p3_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_3.txt v(outp) v(outn)
destroy all

* point 4
alter vf1 dc = $&p4_vt1
alter vf2 dc = $&p4_vt2
alter vf3 dc = $&p4_vt3
alter vfb dc = $&p4_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_4.txt v(outp) v(outn)
destroy all

* point 5
alter vf1 dc = $&p5_vt1
alter vf2 dc = $&p5_vt2
alter vf3 dc = $&p5_vt3
alter vfb dc = $&p5_vb
tran 5p 2.5n 0.9n 5p
wrdata osc_5.txt v(outp) v(outn)
destroy all
quit
.endc
.end

* SWARQ varactor taps against vtune, and each tap's pull on the frequency

* ----------------------------------------------------------------------------
* model_taps.sp  --  slow tap network of the oscillator
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice
.option method=trap klu gminsteps=0   $ source stepping at once, as the vco bench decks

.param vdd    = 1.8
.param vtune  = 0.9
.param band0  = 0
.param band1  = 0
.param band2  = 0
.param band3  = 0
.param pull1  = 0.3u      $ into rfb, moves vt1 through the regulator's feedback resistor
.param pull2  = 1u        $ into vt2
.param pull3  = 1u        $ into vt3
.param t_stop = 2.5n      $ end of the frequency count
.csparam pull1 = {pull1}
.csparam pull2 = {pull2}
.csparam pull3 = {pull3}
.csparam t_stop = {t_stop}

* ============================================================================
* Supplies and codes
* ============================================================================
Vss      vss      0        0
Vsupply  vdd      0        {vdd}
Ven      en_src   0        {vdd}
Xbuf_en  en_src   vss vss vdd vdd en    sky130_fd_sc_hd__buf_2
Vband0   band0_src 0       {band0}
Xbuf_b0  band0_src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
Vband1   band1_src 0       {band1}
Xbuf_b1  band1_src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
Vband2   band2_src 0       {band2}
Xbuf_b2  band2_src vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
Vband3   band3_src 0       {band3}
Xbuf_b3  band3_src vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2

* ============================================================================
* Control voltage through the filter's output resistance
* ============================================================================
Vtune    vtune_src 0       dc {vtune} ac 1
Rtune    vtune_src vtune   4k

* ============================================================================
* Bias, oscillator and coil
* ============================================================================
Xbias    vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
Xvco     vdd vss en 0 ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil
Xcp_diode ib_cp   ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the pump's bias input
Ikick    outn     outp     PULSE(0 2m 20p 10p 10p 100p 1)   $ start-up kick, 0.2 pC

* Tap pulls, off for the .ac and switched on one at a time in the transients
Ipull1   0        xvco.rfb  dc 0
Ipull2   0        xvco.vt2  dc 0
Ipull3   0        xvco.vt3  dc 0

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

* ============================================================================
* Lane spines, lane inputs as their clkinv_8 pin capacitance
* ============================================================================
Csp0_0  ph0      vss      15f
Rsp0_1  ph0      sp0a     10
Csp0_1  sp0a     vss      30f
Rsp0_2  sp0a     sp0b     10
Csp0_2  sp0b     vss      30f
Rsp0_3  sp0b     sp0c     10
Csp0_3  sp0c     vss      15f
Clane0_0 sp0c     vss      20f
Clane0_1 sp0c     vss      20f
Clane0_2 sp0c     vss      20f
Clane0_3 sp0c     vss      20f
Csp1_0  ph1      vss      15f
Rsp1_1  ph1      sp1a     10
Csp1_1  sp1a     vss      30f
Rsp1_2  sp1a     sp1b     10
Csp1_2  sp1b     vss      30f
Rsp1_3  sp1b     sp1c     10
Csp1_3  sp1c     vss      15f
Clane1_0 sp1c     vss      20f
Clane1_1 sp1c     vss      20f
Clane1_2 sp1c     vss      20f
Clane1_3 sp1c     vss      20f
Csp2_0  ph2      vss      15f
Rsp2_1  ph2      sp2a     10
Csp2_1  sp2a     vss      30f
Rsp2_2  sp2a     sp2b     10
Csp2_2  sp2b     vss      30f
Rsp2_3  sp2b     sp2c     10
Csp2_3  sp2c     vss      15f
Clane2_0 sp2c     vss      20f
Clane2_1 sp2c     vss      20f
Clane2_2 sp2c     vss      20f
Clane2_3 sp2c     vss      20f
Csp3_0  ph3      vss      15f
Rsp3_1  ph3      sp3a     10
Csp3_1  sp3a     vss      30f
Rsp3_2  sp3a     sp3b     10
Csp3_2  sp3b     vss      30f
Rsp3_3  sp3b     sp3c     10
Csp3_3  sp3c     vss      15f
Clane3_0 sp3c     vss      20f
Clane3_1 sp3c     vss      20f
Clane3_2 sp3c     vss      20f
Clane3_3 sp3c     vss      20f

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
* The .ac is taken with the tank at rest, which serves for the taps because
* their networks are far slower than the swing. Each transient starts from
* its operating point, so the taps sit where that case's pull holds them.
* The frequency is counted up to t_stop, which the bench sets to the end of
* the map's count, so the transients stop there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* taps against vtune
ac dec 20 10k 100meg
let t1_re = real(v(xvco.vt1) / v(vtune))
let t1_im = imag(v(xvco.vt1) / v(vtune))
let t2_re = real(v(xvco.vt2) / v(vtune))
let t2_im = imag(v(xvco.vt2) / v(vtune))
let t3_re = real(v(xvco.vt3) / v(vtune))
let t3_im = imag(v(xvco.vt3) / v(vtune))
wrdata taps_ac.txt t1_re t1_im t2_re t2_im t3_re t3_im
destroy all

* one transient for each pull, none first
op
let tap1 = v(xvco.vt1)
let tap2 = v(xvco.vt2)
let tap3 = v(xvco.vt3)
echo "TAPS 0 $&tap1 $&tap2 $&tap3"
destroy all
tran 5p $&t_stop 1.4n 5p
wrdata pull_0.txt v(outp) v(outn)
destroy all

alter ipull1 dc = $&pull1
op
let tap1 = v(xvco.vt1)
let tap2 = v(xvco.vt2)
let tap3 = v(xvco.vt3)
echo "TAPS 1 $&tap1 $&tap2 $&tap3"
destroy all
tran 5p $&t_stop 1.4n 5p
wrdata pull_1.txt v(outp) v(outn)
destroy all

alter ipull1 dc = 0
alter ipull2 dc = $&pull2
op
let tap1 = v(xvco.vt1)
let tap2 = v(xvco.vt2)
let tap3 = v(xvco.vt3)
echo "TAPS 2 $&tap1 $&tap2 $&tap3"
destroy all
tran 5p $&t_stop 1.4n 5p
wrdata pull_2.txt v(outp) v(outn)
destroy all

alter ipull2 dc = 0
alter ipull3 dc = $&pull3
op
let tap1 = v(xvco.vt1)
let tap2 = v(xvco.vt2)
let tap3 = v(xvco.vt3)
echo "TAPS 3 $&tap1 $&tap2 $&tap3"
destroy all
tran 5p $&t_stop 1.4n 5p
wrdata pull_3.txt v(outp) v(outn)
destroy all

quit
.endc
.end

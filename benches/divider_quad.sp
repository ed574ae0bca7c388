* divider chain from the tank
* ----------------------------------------------------------------------------
* divider_quad.sp  --  div_quad to fbc from the tank, as in pll
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice

* ============================================================================
* Operating point, set by divider.py
* ============================================================================
.param supply = 1.8
.param common = 1.796      $ tank common mode
.param drive  = 0.4727     $ source amplitude, each side

* ============================================================================
* Supplies
* ============================================================================
Vvdd     vdd      0        {supply}

* ============================================================================
* Bias cell, enabled through kit buffers
* ============================================================================
* en_div rises 200 ps into the transient, as on a wake from standby, so the
* dividers are off in the operating point.
Ven      en_src   0        {supply}
Vdiv     div_src  0        pwl(0 0 200p 0 250p {supply})
Xbuf_en  en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_div div_src  0 0 vdd vdd en_div sky130_fd_sc_hd__buf_2
* divider.py writes the bias instance here, for the bias cell's own ports.
XLvco    ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcp     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLvar    vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

* ============================================================================
* Mode lines of the 125 MHz mode, static outputs of pll_ctrl
* ============================================================================
Xbuf_100 0 0 0 vdd vdd m100 sky130_fd_sc_hd__buf_2
Xbuf_250 0 0 0 vdd vdd m250 sky130_fd_sc_hd__buf_2

* ============================================================================
* Tank, a sine of its swing and common mode behind half its parallel resistance
* ============================================================================
Vtank_p  tank_p   0        sin({common} {drive} 4e9 0 0 0)
Vtank_n  tank_n   0        sin({common} {-drive} 4e9 0 0 0)
Rtank_p  tank_p   outp     251.5
Rtank_n  tank_n   outn     251.5

* ============================================================================
* Dividers and phase buffers as in pll
* ============================================================================
Xquad    vdd 0 ib_dq outp outn ip in qp qn div_quad
Xcml2    vdd 0 ib_d2 ip in div1g div_cml2
Xdummy   vdd 0 ib_d2 qp qn dummy_out div_cml2
Xtspc    vdd 0 div1g fb m100 m250 div_tspc
Xfbc     vdd 0 fb fbc m250 clk_pre
Xph0     vdd 0 ib_pb0 ip in ph0 phase_buffer
Xph1     vdd 0 ib_pb1 qp qn ph1 phase_buffer
Xph2     vdd 0 ib_pb2 in ip ph2 phase_buffer
Xph3     vdd 0 ib_pb3 qn qp ph3 phase_buffer

* pfd's fb input, its two buffer inverters as in the cell
Xpfd_1   fb   fba vdd 0 pfd_inv wn=0.84 wp=1.68
Xpfd_2   fba  fbi vdd 0 pfd_inv wn=1.68 wp=3.36
Cpfd     fbi  0        12f   $ a TSPC clock input, the first delay inverter and 3 fF of wire

* ============================================================================
* Lane spines and their four lane inputs, lumped
* ============================================================================
Cl0      ph0      0        171f  $ 90 fF of spine and four clkinv_8 pins of 20.2 fF
Cl1      ph1      0        171f
Cl2      ph2      0        171f
Cl3      ph3      0        171f

* ============================================================================
* Estimated wiring of pll
* ============================================================================
Cw_tankp outp     0        15f
Cw_tankn outn     0        15f
Cw_ip    ip       0        20f
Cw_in    in       0        20f
Cw_qp    qp       0        20f
Cw_qn    qn       0        20f
Cw_div1g div1g    0        6f
Cw_fb    fb       0        12f
Cl_fbc   fbc      0        15f   $ two pll_ctrl counter clocks and 30 um met1
Cw_vbvar vb_var   0        20f
Cw_ibvco ib_vco   0        20f
Cw_ibdq  ib_dq    0        20f
Cw_ibd2  ib_d2    0        20f
Cw_ibcp  ib_cp    0        20f

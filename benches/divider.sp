* divider chain edges in every mode
* ----------------------------------------------------------------------------
* divider.sp  --  div_cml2, div_tspc and clk_pre on fb with their loads
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice

* ============================================================================
* Operating point, set by divider.py
* ============================================================================
.param supply = 1.8
.param swing  = 0.38       $ div_quad's least output swing, each side
.param m100v  = 0
.param m250v  = 0

* ============================================================================
* Supplies
* ============================================================================
Vvdd     vdd      0        {supply}

* ============================================================================
* Bias cell, enabled through a kit buffer, its other outputs on their diodes
* ============================================================================
* en_div rises 200 ps into the transient, as on a wake from standby, so the
* dividers are off in the operating point.
Ven      en_src   0        {supply}
Vdiv     div_src  0        pwl(0 0 200p 0 250p {supply})
Xbuf_en  en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_div div_src  0 0 vdd vdd en_div sky130_fd_sc_hd__buf_2
* divider.py writes the bias instance here, for the bias cell's own ports.
XLvco    ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLdq     ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpb0    ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLpb1    ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLpb2    ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLpb3    ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLcp     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLvar    vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

* ============================================================================
* Mode lines, static outputs of pll_ctrl through kit buffers
* ============================================================================
Vm100    m100_src 0        {m100v}
Vm250    m250_src 0        {m250v}
Xbuf_100 m100_src 0 0 vdd vdd m100 sky130_fd_sc_hd__buf_2
Xbuf_250 m250_src 0 0 vdd vdd m250 sky130_fd_sc_hd__buf_2

* ============================================================================
* div_quad's I and Q outputs behind their 520 ohm loads
* ============================================================================
* Each side swings down from vdd by the tail current through its load, 0.51 V
* with 65 ps edges (20 to 80 %) at div_quad's outputs in the quadrature bench
* at typical and 0.38 V in the whole macro at ss, 1.71 V and -40 C, the least
* seen. A sine of 0.47 V a side left div_cml2 following its clock at typical
* and 125 C. Q lags I by a quarter period. The two phase buffers on each
* output are their input pairs' gate capacitance.
Vquad_p  quad_p   0        pulse({supply} {supply-swing} 0 60p 60p 190p 500p)
Vquad_n  quad_n   0        pulse({supply-swing} {supply} 0 60p 60p 190p 500p)
Vquad_qp quad_qp  0        pulse({supply} {supply-swing} 125p 60p 60p 190p 500p)
Vquad_qn quad_qn  0        pulse({supply-swing} {supply} 125p 60p 60p 190p 500p)
Rquad_p  quad_p   ip       520
Rquad_n  quad_n   in       520
Rquad_qp quad_qp  qp       520
Rquad_qn quad_qn  qn       520
Cw_ip    ip       0        20f   $ 100 um met3 to div_cml2 and two buffers
Cw_in    in       0        20f
Cw_qp    qp       0        20f   $ 100 um met3 to the dummy div_cml2 and two buffers
Cw_qn    qn       0        20f
Cpb_ip   ip       0        12f   $ two phase_buffer inputs, 4 um lvt gates each
Cpb_in   in       0        12f
Cpb_qp   qp       0        12f
Cpb_qn   qn       0        12f

* ============================================================================
* Dividers and their loads as in pll
* ============================================================================
* ib_d2 feeds div_cml2 and its dummy, as in pll.
Xcml2    vdd 0 ib_d2 ip in div1g div_cml2
Xdummy   vdd 0 ib_d2 qp qn dummy_out div_cml2
Xtspc    vdd 0 div1g fb m100 m250 div_tspc
Xfbc     vdd 0 fb fbc m250 clk_pre

* pfd's fb input, its two buffer inverters as in the cell. The rest of pfd
* sits behind them and would more than double the run time.
Xpfd_1   fb   fba vdd 0 pfd_inv wn=0.84 wp=1.68
Xpfd_2   fba  fbi vdd 0 pfd_inv wn=1.68 wp=3.36
Cpfd     fbi  0        12f   $ a TSPC clock input, the first delay inverter and 3 fF of wire

* ============================================================================
* Estimated wiring and inputs of pll
* ============================================================================
Cw_div1g div1g    0        6f
Cw_fb    fb       0        12f
Cl_fbc   fbc      0        15f   $ two pll_ctrl counter clocks and 30 um met1
Cw_ibd2  ib_d2    0        20f
Cw_ibdq  ib_dq    0        20f

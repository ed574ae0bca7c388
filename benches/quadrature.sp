* quadrature at the lane inputs
* ----------------------------------------------------------------------------
* quadrature.sp  --  div_quad, its loads and the phase buffers from the tank
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice

* ============================================================================
* Operating point, set by quadrature.py
* ============================================================================
.param supply = 1.8
.param common = 1.796      $ tank common mode
.param drive  = 0.4727     $ source amplitude, each side

* ============================================================================
* Supplies, the phase buffers on their own source for power
* ============================================================================
Vvdd     vdd      0        {supply}
Vpb      vdd_pb   0        {supply}

* ============================================================================
* Bias cell, enabled through a kit buffer
* ============================================================================
Ven      en_src   0        {supply}
Xbuf_en  en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
XLvco    ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcp     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvar    vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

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
Xtspc    vdd 0 div1g fb 0 0 div_tspc
Xph0     vdd_pb 0 ib_pb0 ip in ph0 phase_buffer
Xph1     vdd_pb 0 ib_pb1 qp qn ph1 phase_buffer
Xph2     vdd_pb 0 ib_pb2 in ip ph2 phase_buffer
Xph3     vdd_pb 0 ib_pb3 qn qp ph3 phase_buffer
Cfb      fb       0        12f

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
Cw_vbvar vb_var   0        20f
Cw_ibvco ib_vco   0        20f
Cw_ibdq  ib_dq    0        20f
Cw_ibd2  ib_d2    0        20f
Cw_ibcp  ib_cp    0        20f

* ============================================================================
* Lane spines, 90 fF and 30 ohm in three pi sections, four lane inputs each
* ============================================================================
* Each lane input is its clkinv_8 pin capacitance (20.2 fF in the tt Liberty).
* With the 16 cells in place a sample ran about twice as long, and the four
* spacings without mismatch moved by at most 0.003 deg.
Cs0_0    ph0      0        15f
Rs0_1    ph0      sp0_1    10
Cs0_1    sp0_1    0        30f
Rs0_2    sp0_1    sp0_2    10
Cs0_2    sp0_2    0        30f
Rs0_3    sp0_2    sp0_3    10
Cs0_3    sp0_3    0        15f
Cpin0    sp0_3    0        80.8f

Cs1_0    ph1      0        15f
Rs1_1    ph1      sp1_1    10
Cs1_1    sp1_1    0        30f
Rs1_2    sp1_1    sp1_2    10
Cs1_2    sp1_2    0        30f
Rs1_3    sp1_2    sp1_3    10
Cs1_3    sp1_3    0        15f
Cpin1    sp1_3    0        80.8f

Cs2_0    ph2      0        15f
Rs2_1    ph2      sp2_1    10
Cs2_1    sp2_1    0        30f
Rs2_2    sp2_1    sp2_2    10
Cs2_2    sp2_2    0        30f
Rs2_3    sp2_2    sp2_3    10
Cs2_3    sp2_3    0        15f
Cpin2    sp2_3    0        80.8f

Cs3_0    ph3      0        15f
Rs3_1    ph3      sp3_1    10
Cs3_1    sp3_1    0        30f
Rs3_2    sp3_1    sp3_2    10
Cs3_2    sp3_2    0        30f
Rs3_3    sp3_2    sp3_3    10
Cs3_3    sp3_3    0        15f
Cpin3    sp3_3    0        80.8f

* An imbalance on I starts the divider at once in a mismatch-free run.
.ic v(ip)=1.4 v(in)=1.6

* ============================================================================
* 5 ns to settle, then 21 whole 2 GHz periods
* ============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=trap
* KLU gave the same figures as the default solver in every sample at typical,
* slow and fast, with transient seconds over the 20 samples of 275 to 220
* typical, 529 to 399 slow and 317 to 192 fast (signoff sim runs one at a
* time, schematic with div_quad extracted, 2026-12-24).
option klu
* Newton from zero failed at every corner, and at fast and at slow and -40 C
* dynamic and true gmin stepping failed as well before source stepping found
* the point, about 5,800 iterations and 7 s a run at fast. Source stepping
* from the start takes 1,000 to 1,300 iterations and gave the same figures in
* every sample at typical, slow and fast (signoff sim runs, 2026-12-24), with
* itl1 at 300 as before.
option itl1=300
option noopiter gminsteps=0
* quadrature.py puts the slow corner's run at -40 C after the save line.
save v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(sp0_3) v(sp1_3) v(sp2_3) v(sp3_3) i(vpb) i(vvdd)
tran 5e-12 15.75e-9 4.5e-9 5e-12
meas tran i_pb avg i(vpb) from=5e-9 to=15.5e-9
meas tran i_core avg i(vvdd) from=5e-9 to=15.5e-9
echo "SUPPLY 0 $&i_pb $&i_core"
wrdata phases.txt v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(sp0_3) v(sp1_3) v(sp2_3) v(sp3_3)
rusage totiter traniter tranpoints trantime
quit
.endc
.end

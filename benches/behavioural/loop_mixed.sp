* SWARQ loop with transistor detector, pump and filter (development deck)

* ----------------------------------------------------------------------------
* loop_mixed.sp  --  behavioural oscillator and dividers only
* ----------------------------------------------------------------------------
* The run script puts the corner header and the cells in front of this deck.

.param fref     = 125e6
.param ndiv     = 32
.param fnom     = {fref*ndiv}
.param kvco     = 140e6
.param c3       = 0.40p
.param tstart   = 5.3n

Vvdd vdd 0 {vdd}

* reference through 50 ohm, 100 ps edges
Vref refsrc 0 pulse(0 {vdd} {tstart} 100p 100p {0.5/fref-100p} {1/fref})
Rref refsrc ref 50

* codes, trim 5, detector enabled just before the first reference edge
Vbias  en_bias 0 {vdd}
Vcp    en_cp   0 {vdd}
Vpfd   en_src  0 pwl(0 0 {tstart-2n} 0 {tstart-1.9n} {vdd})
Rpfd   en_src  en_pfd 1k
Vpre   preset  0 0
Vt0    trim0   0 {vdd}
Vt1    trim1   0 0
Vt2    trim2   0 {vdd}
Vt3    trim3   0 0

* transistor blocks
Xbias  vdd 0 en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_bias bias
Xpfd   vdd 0 en_pfd ref fb up upb dn dnb wide pfd
Xpump  vdd 0 en_cp preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail  rail 0 2f   $ synchroniser input in pll_ctrl with its wire
Xlf    vctrl vtune 0 loop_filter
Cvt    vtune 0 {c3}
Xd1    ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2    ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd3    ib_d2  ib_d2  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd4    ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd5    ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd6    ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd7    ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrl    vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

* behavioural oscillator and divider by 32, fb through 50 ohm
Gvco   0 excess value={1e-9*kvco*(v(vtune)-0.9)}
Cvco   excess 0 1n
Rvco   excess 0 1e15
Bfb    fbsrc 0 v={vdd/2*(1+tanh(30*sin(2*pi*(fnom/ndiv*time + v(excess)/ndiv))))}
Rfb    fbsrc fb 50

.ic v(vctrl)=0.9 v(xlf.nz)=0.9 v(vtune)=0.9 v(excess)=8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4
tran 10p 1u 0 10p
wrdata loop_mixed.dat v(ref) v(fb) v(vtune)
quit
.endc
.end

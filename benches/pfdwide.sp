* SWARQ pfd phase flag with early, aligned and late feedback

* ----------------------------------------------------------------------------
* pfdwide.sp  --  detector phase flag, three phase cases
* ----------------------------------------------------------------------------
* Five reference cycles each with fb 2 ns early, aligned and 1 ns late. The
* flag is read 3 ns after the last reference edge of each group. The fb edges
* are written out below (100 ps edges, 50 % duty).

Vvdd    vdd     0       {vdd}

* reference and feedback through 50 ohm
Vref    ref_src 0       pulse(0 {vdd} 3.95e-09 100p 100p 3.9n 8n)
Rref    ref_src ref     50
Vfb     fb_src  0       pwl(
+ 0 0
+ 1.95e-09 0
+ 2.05e-09 {vdd}
+ 5.95e-09 {vdd}
+ 6.05e-09 0
+ 9.95e-09 0
+ 1.005e-08 {vdd}
+ 1.395e-08 {vdd}
+ 1.405e-08 0
+ 1.795e-08 0
+ 1.805e-08 {vdd}
+ 2.195e-08 {vdd}
+ 2.205e-08 0
+ 2.595e-08 0
+ 2.605e-08 {vdd}
+ 2.995e-08 {vdd}
+ 3.005e-08 0
+ 3.395e-08 0
+ 3.405e-08 {vdd}
+ 3.795e-08 {vdd}
+ 3.805e-08 0
+ 4.395e-08 0
+ 4.405e-08 {vdd}
+ 4.795e-08 {vdd}
+ 4.805e-08 0
+ 5.195e-08 0
+ 5.205e-08 {vdd}
+ 5.595e-08 {vdd}
+ 5.605e-08 0
+ 5.995e-08 0
+ 6.005e-08 {vdd}
+ 6.395e-08 {vdd}
+ 6.405e-08 0
+ 6.795e-08 0
+ 6.805e-08 {vdd}
+ 7.195e-08 {vdd}
+ 7.205e-08 0
+ 7.595e-08 0
+ 7.605e-08 {vdd}
+ 7.995e-08 {vdd}
+ 8.005e-08 0
+ 8.495e-08 0
+ 8.505e-08 {vdd}
+ 8.895e-08 {vdd}
+ 8.905e-08 0
+ 9.295e-08 0
+ 9.305e-08 {vdd}
+ 9.695e-08 {vdd}
+ 9.705e-08 0
+ 1.01e-07 0
+ 1.011e-07 {vdd}
+ 1.049e-07 {vdd}
+ 1.051e-07 0
+ 1.089e-07 0
+ 1.091e-07 {vdd}
+ 1.129e-07 {vdd}
+ 1.13e-07 0
+ 1.169e-07 0
+ 1.171e-07 {vdd}
+ 1.21e-07 {vdd}
+ 1.211e-07 0
+ )
Rfb     fb_src  fb      50

* enables and codes through 1 kohm, trim 5
Ven     en_src  0       {vdd}
Ren     en_src  en      1k
Vpre    preset  0       0
Vt0     trim0   0       {vdd}
Vt1     trim1   0       0
Vt2     trim2   0       {vdd}
Vt3     trim3   0       0

* detector loaded by the pump and filter
Xbias   vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
Xpfd    vdd 0 en ref fb up upb dn dnb wide pfd
Xpump   vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail   rail  0 2f   $ synchroniser input in pll_ctrl with its wire
Xlf     vctrl vtune 0 loop_filter
Cvtune  vtune 0 0.4p

* bias loads, diode-connected like their consumers
Xd1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2 ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd3 ib_d2  ib_d2  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd4 ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd5 ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd6 ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd7 ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrl vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

* The detector's flop outputs bu and bd have no DC path while ref and fb
* are low, so the operating point holds them at the reset state (high).
* Without that it failed and ngspice's transient fallback dropped the .ic.
.ic v(vctrl)=0.9 v(vtune)=0.9 v(xlf.nz)=0.9 v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}

.control
set num_threads=1
option method=trap
save v(wide) v(vdd)
tran 5p 1.195e-07
meas tran wide_early_v find v(wide) at=3.9e-08
meas tran wide_aligned_v find v(wide) at=7.9e-08
meas tran wide_late_v find v(wide) at=1.19e-07
meas tran supply find v(vdd) at=1n
let wide_early_fb = wide_early_v gt supply/2
let wide_aligned = wide_aligned_v gt supply/2
let wide_late_fb = wide_late_v gt supply/2
print wide_early_fb wide_aligned wide_late_fb
.endc
.end

* SWARQ load on vctrl besides the filter

* ----------------------------------------------------------------------------
* model_vctrl.sp  --  capacitance of the pump's output between pulses
* ----------------------------------------------------------------------------
* A detector pulse charges C2, the vtune load and whatever else sits on vctrl
* within a nanosecond. Besides the filter that is the pump's output with its
* switches open (switch drains, the dummy buffer's input pair, the preset
* switches) and the wire from pump to filter. The detector holds up and dn
* low with ref and fb at ground; vctrl is held at the lock voltage with an
* AC source, and the capacitance is read at 1 GHz, the scale of a pulse's
* edges. loopsim puts it beside C2.
.include header.spice
.include cells.spice
.include kit_cells.spice

.param vdd   = 1.8
.param vctrl = 0.9
.param trim0 = 1.8
.param trim1 = 0
.param trim2 = 0
.param trim3 = 1.8

* ============================================================================
* Supplies and static codes through kit buffers, en high and preset low
* ============================================================================
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}
Ven      en_s     0        {vdd}
Vpr      pr_s     0        0
Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
Vt0      t0_s     0        {trim0}
Xb_t0    t0_s  0 0 vdd_tb vdd_tb trim0  sky130_fd_sc_hd__buf_2
Vt1      t1_s     0        {trim1}
Xb_t1    t1_s  0 0 vdd_tb vdd_tb trim1  sky130_fd_sc_hd__buf_2
Vt2      t2_s     0        {trim2}
Xb_t2    t2_s  0 0 vdd_tb vdd_tb trim2  sky130_fd_sc_hd__buf_2
Vt3      t3_s     0        {trim3}
Xb_t3    t3_s  0 0 vdd_tb vdd_tb trim3  sky130_fd_sc_hd__buf_2

* ============================================================================
* Bias, detector at rest and pump
* ============================================================================
Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
XLv      ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ oscillator mirror
XLq      ib_dq ib_dq 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ div_quad mirror
XLd      ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ div_cml2 mirrors
XLb0     ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ phase buffer mirrors
XLb1     ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb2     ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb3     ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLr      vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150   $ varactor bias load
Cw_ib    ib_cp 0 20f

Rref     ref      0        50
Rfb      fb       0        50
Xpfd     vdd 0 en ref fb up upb dn dnb wide pfd
Xwl      wide     0 0 vdd_tb vdd_tb wide_l sky130_fd_sc_hd__inv_1
Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail    rail     0        2f    $ synchroniser input in pll_ctrl with its wire
Cw_vctrl vctrl    0        10f   $ the pll cell's pump-to-filter wire, as estimated there
Vhold    vctrl    0        dc {vctrl} ac 1

.control
set num_threads=1
ac lin 1 1g 1g
let c_f = -imag(i(vhold)) / (2 * pi * frequency)
let g_s = -real(i(vhold))
echo "VCTRL_LOAD $&c_f $&g_s"
quit
.endc
.end

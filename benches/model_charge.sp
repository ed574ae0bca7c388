* SWARQ detector and pump charge against the phase offset

* ----------------------------------------------------------------------------
* model_charge.sp  --  pump charge for each reference lead
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice
.option method=gear

.param vdd    = 1.8
.param vctrl  = 0.9
.param trim0  = 1.8
.param trim1  = 0
.param trim2  = 0
.param trim3  = 1.8
.param c3side = 38.7      $ MIM side for the oscillator's vtune capacitance below 10 MHz
.param period = 8n        $ fixed, the measures below count on it
.param first  = 2n
.param edge   = 100p
.param high   = {period / 2 - edge}
.param lead0  = 0p  $ settling cycles
.param lead1  = 0p
.param lead2  = 0p  $ no offset, against which every lead is taken
.param lead3  = 20p
.param lead4  = -20p
.param lead5  = 50p
.param lead6  = -50p
.param lead7  = 100p
.param lead8  = -100p
.param lead9  = 200p
.param lead10 = -200p
.param lead11 = 500p
.param lead12 = -500p
.param lead13 = 1000p
.param lead14 = -1000p

* ============================================================================
* Supplies and static codes through kit buffers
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
* Clocks through 50 ohm, the reference moved by each cycle's lead
* ============================================================================
Vfb      fb_s     0        pulse(0 {vdd} {first} {edge} {edge} {high} {period})
Vref     ref_s    0        pwl(
+ {first + 0 * period - lead0} 0  {first + 0 * period - lead0 + edge} {vdd}  {first + 0 * period - lead0 + edge + high} {vdd}  {first + 0 * period - lead0 + 2 * edge + high} 0
+ {first + 1 * period - lead1} 0  {first + 1 * period - lead1 + edge} {vdd}  {first + 1 * period - lead1 + edge + high} {vdd}  {first + 1 * period - lead1 + 2 * edge + high} 0
+ {first + 2 * period - lead2} 0  {first + 2 * period - lead2 + edge} {vdd}  {first + 2 * period - lead2 + edge + high} {vdd}  {first + 2 * period - lead2 + 2 * edge + high} 0
+ {first + 3 * period - lead3} 0  {first + 3 * period - lead3 + edge} {vdd}  {first + 3 * period - lead3 + edge + high} {vdd}  {first + 3 * period - lead3 + 2 * edge + high} 0
+ {first + 4 * period - lead4} 0  {first + 4 * period - lead4 + edge} {vdd}  {first + 4 * period - lead4 + edge + high} {vdd}  {first + 4 * period - lead4 + 2 * edge + high} 0
+ {first + 5 * period - lead5} 0  {first + 5 * period - lead5 + edge} {vdd}  {first + 5 * period - lead5 + edge + high} {vdd}  {first + 5 * period - lead5 + 2 * edge + high} 0
+ {first + 6 * period - lead6} 0  {first + 6 * period - lead6 + edge} {vdd}  {first + 6 * period - lead6 + edge + high} {vdd}  {first + 6 * period - lead6 + 2 * edge + high} 0
+ {first + 7 * period - lead7} 0  {first + 7 * period - lead7 + edge} {vdd}  {first + 7 * period - lead7 + edge + high} {vdd}  {first + 7 * period - lead7 + 2 * edge + high} 0
+ {first + 8 * period - lead8} 0  {first + 8 * period - lead8 + edge} {vdd}  {first + 8 * period - lead8 + edge + high} {vdd}  {first + 8 * period - lead8 + 2 * edge + high} 0
+ {first + 9 * period - lead9} 0  {first + 9 * period - lead9 + edge} {vdd}  {first + 9 * period - lead9 + edge + high} {vdd}  {first + 9 * period - lead9 + 2 * edge + high} 0
+ {first + 10 * period - lead10} 0  {first + 10 * period - lead10 + edge} {vdd}  {first + 10 * period - lead10 + edge + high} {vdd}  {first + 10 * period - lead10 + 2 * edge + high} 0
+ {first + 11 * period - lead11} 0  {first + 11 * period - lead11 + edge} {vdd}  {first + 11 * period - lead11 + edge + high} {vdd}  {first + 11 * period - lead11 + 2 * edge + high} 0
+ {first + 12 * period - lead12} 0  {first + 12 * period - lead12 + edge} {vdd}  {first + 12 * period - lead12 + edge + high} {vdd}  {first + 12 * period - lead12 + 2 * edge + high} 0
+ {first + 13 * period - lead13} 0  {first + 13 * period - lead13 + edge} {vdd}  {first + 13 * period - lead13 + edge + high} {vdd}  {first + 13 * period - lead13 + 2 * edge + high} 0
+ {first + 14 * period - lead14} 0  {first + 14 * period - lead14 + edge} {vdd}  {first + 14 * period - lead14 + edge + high} {vdd}  {first + 14 * period - lead14 + 2 * edge + high} 0
+ )
Rref     ref_s    ref      50
Rfb      fb_s     fb       50

* ============================================================================
* Bias, detector, pump and filter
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

Xpfd     vdd 0 en ref fb up upb dn dnb wide pfd
Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp pump rail 0 0 charge_pump
Crail    rail     0        2f   $ synchroniser input in pll_ctrl with its wire
Vm       pump     vctrl    0
Xlf      vctrl    vtune    0        loop_filter
XC3      vtune    0        sky130_fd_pr__cap_mim_m3_1 w={c3side} l={c3side}
Xwl      wide     0 0 vdd_tb vdd_tb wide_l sky130_fd_sc_hd__inv_1
Vhold    hold     0        {vctrl}
Rhold    hold     vctrl    10k   $ sets vctrl at DC, 0.6 us with C1

* ============================================================================
* Charge of each cycle, from half a period before its fb edge
* ============================================================================
.control
set num_threads=1
tran 5p 118n 0 10p
meas tran charge2 integ i(vm) from=14n to=22n
meas tran charge3 integ i(vm) from=22n to=30n
meas tran charge4 integ i(vm) from=30n to=38n
meas tran charge5 integ i(vm) from=38n to=46n
meas tran charge6 integ i(vm) from=46n to=54n
meas tran charge7 integ i(vm) from=54n to=62n
meas tran charge8 integ i(vm) from=62n to=70n
meas tran charge9 integ i(vm) from=70n to=78n
meas tran charge10 integ i(vm) from=78n to=86n
meas tran charge11 integ i(vm) from=86n to=94n
meas tran charge12 integ i(vm) from=94n to=102n
meas tran charge13 integ i(vm) from=102n to=110n
meas tran charge14 integ i(vm) from=110n to=118n
meas tran start_v find v(vctrl) at=2n
echo "START $&start_v"
echo "CHARGE 2 $&charge2"
echo "CHARGE 3 $&charge3"
echo "CHARGE 4 $&charge4"
echo "CHARGE 5 $&charge5"
echo "CHARGE 6 $&charge6"
echo "CHARGE 7 $&charge7"
echo "CHARGE 8 $&charge8"
echo "CHARGE 9 $&charge9"
echo "CHARGE 10 $&charge10"
echo "CHARGE 11 $&charge11"
echo "CHARGE 12 $&charge12"
echo "CHARGE 13 $&charge13"
echo "CHARGE 14 $&charge14"
quit
.endc
.end

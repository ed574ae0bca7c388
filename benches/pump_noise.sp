* SWARQ pump output noise with both sources on, and its transfer from each noise entry

* ----------------------------------------------------------------------------
* pump_noise.sp  --  static pump noise by device and entry transfers
* ----------------------------------------------------------------------------
* Up and dn are held on and vctrl is held at the lock voltage. One .ac run
* for each entry node gives the static transfer from a current pushed into
* that node to the holding source, on the noise grid and at every whole MHz
* up to 7 MHz, where the tones of the locked deck sit.

.include header.spice
.include cells.spice
.include kit_cells.spice

.param vdd       = 1.8
.param vctrl     = 0.9
.param code0     = 1
.param code1     = 0
.param code2     = 0
.param code3     = 1

* ============================================================================
* Supplies and static codes
* ============================================================================
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

Ven      en_s     0        {vdd}
Vpr      pr_s     0        0
Vt0      t0_s     0        {vdd * code0}
Vt1      t1_s     0        {vdd * code1}
Vt2      t2_s     0        {vdd * code2}
Vt3      t3_s     0        {vdd * code3}
Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
Xb_t0    t0_s  0 0 vdd_tb vdd_tb trim0  sky130_fd_sc_hd__buf_2
Xb_t1    t1_s  0 0 vdd_tb vdd_tb trim1  sky130_fd_sc_hd__buf_2
Xb_t2    t2_s  0 0 vdd_tb vdd_tb trim2  sky130_fd_sc_hd__buf_2
Xb_t3    t3_s  0 0 vdd_tb vdd_tb trim3  sky130_fd_sc_hd__buf_2

* ============================================================================
* Switch drivers of the detector's output size, both on
* ============================================================================
Vup      up_s     0        {vdd}
Vdn      dn_s     0        {vdd}
Xb_up    up_s  0 0 vdd_tb vdd_tb up_a  sky130_fd_sc_hd__buf_2
Xb_dn    dn_s  0 0 vdd_tb vdd_tb dn_a  sky130_fd_sc_hd__buf_2
Xi_up1   up_a   up_m   vdd 0 pfd_inv wn=1.68 wp=3.36
Xi_up2   up_m   up     vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_upb   up_a   upb    vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dn1   dn_a   dn_m   vdd 0 pfd_inv wn=1.68 wp=3.36
Xi_dn2   dn_m   dn     vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dnb   dn_a   dnb    vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_upd   upb    up_x   vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dnd   dnb    dn_x   vdd 0 pfd_inv wn=2.0 wp=4.0

* ============================================================================
* Bias, with its other outputs loaded like their consumers
* ============================================================================
Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
XLv      ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLq      ib_dq  ib_dq  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLd      ib_d2  ib_d2  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLb0     ib_pb0 ib_pb0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb1     ib_pb1 ib_pb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb2     ib_pb2 ib_pb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb3     ib_pb3 ib_pb3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLr      vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150
Cw_ib    ib_cp    0        20f

* ============================================================================
* Pump with vctrl held, its output current read as a voltage
* ============================================================================
Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail    rail     0        2f   $ synchroniser input in pll_ctrl with its wire
Vhold    vctrl    0        dc {vctrl} ac 1
Hsense   sense    0        Vhold 1

* ============================================================================
* Entry nodes, driven one at a time by the .ac runs
* ============================================================================
Iup      0        xcp.pd   dc 0 ac 0
Idown    0        xcp.nd   dc 0 ac 0
Iout_up  0        xcp.xp   dc 0 ac 0
Iout_down 0       xcp.xn   dc 0 ac 0

* KLU breaks .noise, so the default solver is kept.
.control
set num_threads=1
option method=gear
set sqrnoise
set filetype=ascii

* noise by device, A^2/Hz
* The summary count at the end of the noise line is what makes ngspice keep
* a vector for every device and generator.
noise v(sense) vhold dec 5 1e4 1e8 1
setplot noise1
write pump_noise.raw
destroy all

* static transfers, A/A
alter vhold acmag = 0
foreach entry iup idown iout_up iout_down
  alter $entry acmag = 1
  ac dec 5 1e4 1e8
  wrdata grid_$entry i(vhold)
  destroy all
  ac lin 7 1e6 7e6
  wrdata mhz_$entry i(vhold)
  destroy all
  alter $entry acmag = 0
end
.endc
.end

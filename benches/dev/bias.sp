* bias development testbench
* ----------------------------------------------------------------------------
* bias.sp  --  start-up, currents and vb_var of the bias cell
* ----------------------------------------------------------------------------
* The header is the header.spice that a signoff sim run of the bias bench
* writes into its run folder, copied to build/dev/header_typical.spice with
* MC_MM_SWITCH set to 0. The include is swapped for header_slow.spice or
* header_fast.spice to run the other corners. Every result is printed by
* meas or print.

.include ../../build/dev/header_typical.spice
.include ../../cells/bias.spice

* ============================================================================
* Supply and enable
* ============================================================================
* vdd ramps from 0 in 1 us and steps up by 50 mV at 4 us. en rises at
* 1.5 us, falls at 6 us and rises again at 7 us to check a restart.
.param vstep = {vdd + 0.05}
Vvdd      vdd    0      dc {vdd} pwl(0 0 1u {vdd} 4u {vdd} 4.001u {vstep})
Ven       enin   0      dc 1.8 pwl(0 0 1.5u 0 1.5001u 1.8 6u 1.8 6.0001u 0 7u 0 7.0001u 1.8)

* en driver, two kit inverters for real edges
XMd1p     enm    enin   vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMd1n     enm    enin   0      0      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd2p     en     enm    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMd2n     en     enm    0      0      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_en     en     0      10f    $ estimated 100 um met1 from the sequencer

* ============================================================================
* Device under test with consumer loads
* ============================================================================
Vmdd      vdd    vdd1   0
X1 vdd1 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias

* Zero-volt ammeters sit between each port and its consumer diode.
Vmvco     ib_vco lvco   0
Vmdq      ib_dq  ldq    0
Vmd2      ib_d2  ld2    0
Vmpb0     ib_pb0 lpb0   0
Vmpb1     ib_pb1 lpb1   0
Vmpb2     ib_pb2 lpb2   0
Vmpb3     ib_pb3 lpb3   0
Vmcp      ib_cp  lcp    0
XLvco     lvco   lvco   0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ oscillator tail diode
XLdq      ldq    ldq    0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd2      ld2    ld2    0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpb0     lpb0   lpb0   0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpb1     lpb1   lpb1   0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpb2     lpb2   lpb2   0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpb3     lpb3   lpb3   0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcp      lcp    lcp    0      0      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ports  lvco   0      20f    $ estimated 200 um met2 to the oscillator

* varactor ladder stand-in, 120 kohm with one tap capacitor
Vmvb      vb_var lvb    0
XRlad1    lvb    ltap   0      sky130_fd_pr__res_high_po w=0.35 l=39.6    $ 40 kohm
XRlad2    ltap   0      0      sky130_fd_pr__res_high_po w=0.35 l=79.6    $ 80 kohm
XCtap     ltap   0      sky130_fd_pr__cap_mim_m3_1 w=10 l=10              $ 0.2 pF tap decoupling
Cw_vb     lvb    0      20f    $ estimated 200 um met2 to the oscillator

.control
set num_threads=1

* Each analysis starts from a reset, because a dc sweep that follows a
* transient run otherwise finds the PNP with a wrong base-emitter voltage.

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
op
let i_out = i(vmvco)+i(vmdq)+i(vmd2)+i(vmpb0)+i(vmpb1)+i(vmpb2)+i(vmpb3)+i(vmcp)
let i_core = i(vmdd) - i_out - i(vmvb)
print i(vmvco) i(vmdq) i(vmd2) i(vmpb0) i(vmpb1) i(vmpb2) i(vmpb3) i(vmcp)
print v(vb_var) v(ib_vco) v(ib_dq) v(ib_cp) i(vmvb)
print i_out i_core
let p_core_mw = i_core*v(vdd)*1000
print p_core_mw

* ----------------------------------------------------------------------------
* start-up, disable and restart
* ----------------------------------------------------------------------------
reset
tran 2n 9u
meas tran ivco_before  find i(vmvco) at=1.45u
meas tran vb_before    find v(vb_var) at=1.45u
meas tran ivco_on      find i(vmvco) at=3.9u
meas tran icp_on       find i(vmcp)  at=3.9u
meas tran vb_on        find v(vb_var) at=3.9u
let ivco_95 = 0.95*ivco_on
let vb_99 = 0.99*vb_on
meas tran t_ivco95     when i(vmvco)=$&ivco_95 rise=1
meas tran t_vb99       when v(vb_var)=$&vb_99 rise=1
meas tran vb_stepmax   max v(vb_var) from=4u to=5u
meas tran vb_stepmin   min v(vb_var) from=4u to=5u
meas tran vb_after     find v(vb_var) at=5.9u
meas tran ivco_off     find i(vmvco) at=6.9u
meas tran vb_off       find v(vb_var) at=6.9u
meas tran t_restart95  when i(vmvco)=$&ivco_95 rise=2
meas tran ivco_restart find i(vmvco) at=9u
let t_start_us = (t_ivco95 - 1.5u)*1e6
let t_vb_us    = (t_vb99 - 1.5u)*1e6
let t_re_us    = (t_restart95 - 7u)*1e6
print t_start_us t_vb_us t_re_us

* ----------------------------------------------------------------------------
* supply sweep
* ----------------------------------------------------------------------------
* The sweep runs downwards, because the first point at 1.6 V does not
* converge at slow process and -40 C.
reset
dc vvdd 2.0 1.6 -0.01
meas dc vb_171  find v(vb_var) at=1.71
meas dc vb_189  find v(vb_var) at=1.89
meas dc ivco_171 find i(vmvco) at=1.71
meas dc ivco_189 find i(vmvco) at=1.89
meas dc icp_171 find i(vmcp) at=1.71
meas dc icp_189 find i(vmcp) at=1.89
meas dc vb_160  find v(vb_var) at=1.6
meas dc vb_200  find v(vb_var) at=2.0
let dvb_dvdd = (vb_189 - vb_171)/0.18
let divco_pct_per_v = (ivco_189 - ivco_171)/0.18/((ivco_189 + ivco_171)/2)*100
let dicp_pct_per_v  = (icp_189 - icp_171)/0.18/((icp_189 + icp_171)/2)*100
print dvb_dvdd divco_pct_per_v dicp_pct_per_v

* ----------------------------------------------------------------------------
* port compliance
* ----------------------------------------------------------------------------
* Each ammeter is swept in turn from -0.55 V to 0.6 V, which takes its port
* across 0.35 V to 1.2 V at every corner.
reset
dc vmvco -0.55 0.6 0.01
meas dc cvco_035 find i(vmvco) when v(ib_vco)=0.35
meas dc cvco_120 find i(vmvco) when v(ib_vco)=1.2
reset
dc vmdq -0.55 0.6 0.01
meas dc cdq_035 find i(vmdq) when v(ib_dq)=0.35
meas dc cdq_120 find i(vmdq) when v(ib_dq)=1.2
reset
dc vmcp -0.55 0.6 0.01
meas dc ccp_035 find i(vmcp) when v(ib_cp)=0.35
meas dc ccp_120 find i(vmcp) when v(ib_cp)=1.2

* ----------------------------------------------------------------------------
* vb_var over temperature
* ----------------------------------------------------------------------------
reset
dc temp -40 125 5
meas dc vb_m40  find v(vb_var) at=-40
meas dc vb_27   find v(vb_var) at=27
meas dc vb_125  find v(vb_var) at=125
meas dc vb_tmax max v(vb_var)
meas dc vb_tmin min v(vb_var)
meas dc ivco_m40 find i(vmvco) at=-40
meas dc ivco_125 find i(vmvco) at=125
let vb_span_mv = (vb_tmax - vb_tmin)*1000
print vb_span_mv

* ----------------------------------------------------------------------------
* start-up with en high during the ramp
* ----------------------------------------------------------------------------
let vsup = @vvdd[dc]
set vsupply = "$&vsup"
reset
alter @ven[pwl] = [ 0 0 1u $vsupply ]
tran 2n 3u
meas tran ivco_tied  find i(vmvco) at=2.9u
let ivco_95 = 0.95*ivco_tied
meas tran t_tied95   when i(vmvco)=$&ivco_95 rise=1
meas tran vb_tied    find v(vb_var) at=2.9u

* ----------------------------------------------------------------------------
* slow ramp of 100 us with en high
* ----------------------------------------------------------------------------
reset
alter @vvdd[pwl] = [ 0 0 100u $vsupply ]
alter @ven[pwl] = [ 0 0 100u $vsupply ]
tran 20n 110u
meas tran ivco_slow  find i(vmvco) at=109u
let ivco_95 = 0.95*ivco_slow
meas tran t_slow95   when i(vmvco)=$&ivco_95 rise=1
meas tran vb_slow    find v(vb_var) at=109u
.endc

.end

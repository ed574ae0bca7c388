* SWARQ varactor taps from en_bias at the sequencer's timing, tank at rest

* ----------------------------------------------------------------------------
* startup_taps.sp  --  bias and oscillator taps over the band search
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice
.option method=trap klu gminsteps=0   $ source stepping at once, as the vco bench decks

.param vdd       = 1.8
.param t_bias    = 100n     $ en_bias rises
.param t_vco     = 612n     $ en_vco and precharge, 32 clk cycles later
.param t_release = 932n     $ precharge falls after the 20 cycles of PRESET
.param t_stop    = 14.9u    $ past the end of the fifth count window
.param t_max     = 4n
.param edge      = 100p     $ source edges ahead of the kit buffers
.csparam t_stop  = {t_stop}
.csparam t_max   = {t_max}
.csparam vdd     = {vdd}

* ============================================================================
* Supply and sequencer outputs
* ============================================================================
Vss      vss       0        0
Vsupply  vdd       0        {vdd}
Vlane    vdd_lane  0        {vdd}
Ven_bias en_bias_src   0    PULSE(0 {vdd} {t_bias} {edge} {edge} 1 2)
Ven_vco  en_vco_src    0    PULSE(0 {vdd} {t_vco} {edge} {edge} 1 2)
Vpre     precharge_src 0    PULSE(0 {vdd} {t_vco} {edge} {edge} {t_release - t_vco} 2)
Xbuf_eb  en_bias_src   vss vss vdd vdd en_bias_drv   sky130_fd_sc_hd__buf_2
Xbuf_ev  en_vco_src    vss vss vdd vdd en_vco_drv    sky130_fd_sc_hd__buf_2
Xbuf_pre precharge_src vss vss vdd vdd precharge_drv sky130_fd_sc_hd__buf_2

* flop outputs to the blocks, estimated 50 um met1 each
Rw_eb    en_bias_drv   en_bias    45
Cw_eb    en_bias       vss        8f
Rw_ev    en_vco_drv    en_vco     45
Cw_ev    en_vco        vss        8f
Rw_pre   precharge_drv precharge  45
Cw_pre   precharge     vss        8f

* band 8
Vband0   band0_src 0        0
Vband1   band1_src 0        0
Vband2   band2_src 0        0
Vband3   band3_src 0        {vdd}
Xbuf_b0  band0_src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbuf_b1  band1_src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbuf_b2  band2_src vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbuf_b3  band3_src vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2

* ============================================================================
* Control voltage at mid control through the filter's output resistance
* ============================================================================
Vtune    vtune_src 0        {vdd / 2}
Rtune    vtune_src vtune    4k

* ============================================================================
* Bias, oscillator and coil
* ============================================================================
Xbias    vdd vss en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_bias bias
Xvco     vdd vss en_vco precharge ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil

* A free tank grows from the solver's noise, so it is held at rest by a
* differential load below the pair's negative resistance (about -160 ohm at
* slow). It carries no DC current, since outp and outn sit at one level.
Rrest    outp outn  50

Xcp_diode ib_cp   ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the pump's bias input

* ============================================================================
* Bias loads
* ============================================================================
* The dividers and phase buffers are left out, since a CML divider with its
* clock at rest runs as a ring of its own and the tank would not stay at
* rest. Each bias output sinks into a diode of the kind its consumer has,
* and div_quad's input stands as a capacitance on the tank.
Xdq_diode ib_dq   ib_dq  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2_diode ib_d2   ib_d2  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_diode ib_pb0  ib_pb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_diode ib_pb1  ib_pb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_diode ib_pb2  ib_pb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_diode ib_pb3  ib_pb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdq_p    outp     vss      30f   $ div_quad clock input, estimated
Cdq_n    outn     vss      30f   $ matches Cdq_p

* ============================================================================
* Estimated wiring between blocks
* ============================================================================
Cw_tankp outp     vss      15f
Cw_tankn outn     vss      15f
Cw_vbvar vb_var   vss      20f
Cw_ibvco ib_vco   vss      20f
Cw_ibdq  ib_dq    vss      20f
Cw_ibd2  ib_d2    vss      20f
Cw_ibcp  ib_cp    vss      20f

* ============================================================================
* Analyses
* ============================================================================
* The transient starts with every enable low. The op after it has every
* enable at its final level and gives the settled taps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 1n $&t_stop 0 $&t_max
let swing = abs(v(outp) - v(outn))
meas tran rest_swing max swing
echo "REST 0 $&rest_swing"
wrdata taps_tran.txt v(xvco.vt1) v(xvco.vt2) v(xvco.vt3) v(vb_var)
destroy all

alter @ven_bias[pulse] = [ $&vdd $&vdd 0 100p 100p 1 2 ]
alter @ven_vco[pulse] = [ $&vdd $&vdd 0 100p 100p 1 2 ]
alter @vpre[pulse] = [ 0 0 0 100p 100p 1 2 ]
op
let tap1 = v(xvco.vt1)
let tap2 = v(xvco.vt2)
let tap3 = v(xvco.vt3)
let bias = v(vb_var)
echo "SETTLED 0 $&tap1 $&tap2 $&tap3 $&bias"
quit
.endc
.end

* ----------------------------------------------------------------------------
* pfd.spice  --  TSPC phase-frequency detector with phase flag
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMn     y   a   vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMp     y   a   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
XMn1    y   a   x   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMn2    x   b   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMp1    y   a   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
XMp2    y   b   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XMn1    y   a   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMn2    y   b   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMp1    x   a   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
XMp2    y   b   x   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
.ends pfd_nor2

* always-on transmission gate, stands in for one inverter delay
.subckt pfd_pass a y vdd vss wn=0.84 wp=1.68
XMn     a   vdd y   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ sized by the instance
XMp     a   vss y   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ sized by the instance
.ends pfd_pass

* clocked transmission gate, on while cn is high
.subckt pfd_tgate a y cn cp vdd vss
XMn     a   cn  y   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, a pass device on a small node
XMp     a   cp  y   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x the nfet for an even on resistance
.ends pfd_tgate

* ============================================================================
* TSPC flop with D high and reset
* ============================================================================
* A is precharged while clk is low, B falls on the rising edge, and rst
* pulls A low, which returns B high. Both nodes are dynamic for half a
* reference period.

.subckt pfd_tspc clk rst b vdd vss
XMp1    n1  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ 3x min, precharge of A
XMp2    a   rst n1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ series with Mp1
XMn1    a   rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ 3x min, fast reset
XMp3    b   a   vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30  $ returns B high fast on reset
XMn2    b   clk n2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ 3x min, sets the clock-to-output delay
XMn3    n2  a   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ series with Mn2
.ends pfd_tspc

* ============================================================================
* Static master-slave flop for the phase flag
* ============================================================================
* A static flop is used here because the TSPC output stage glitches on
* every clock edge when D is low, which the lock detector would count.

.subckt pfd_dff d clk q qb vdd vss
Xck     clk  ckb  vdd vss pfd_inv wn=0.42 wp=0.84
Xck2    ckb  ck   vdd vss pfd_inv wn=0.42 wp=0.84
Xt1     d    m    ckb ck   vdd vss pfd_tgate
Xi1     m    mb   vdd vss pfd_inv wn=0.42 wp=0.84
Xi2     mb   mf   vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3
Xt2     mf   m    ck  ckb  vdd vss pfd_tgate
Xt3     mb   s    ck  ckb  vdd vss pfd_tgate
Xi3     s    q    vdd vss pfd_inv wn=0.42 wp=0.84
Xi4     q    sf   vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3
Xt4     sf   s    ckb ck   vdd vss pfd_tgate
Xi5     q    qb   vdd vss pfd_inv wn=0.42 wp=0.84
.ends pfd_dff

* ============================================================================
* Detector
* ============================================================================

.subckt pfd vdd vss en ref fb up upb dn dnb wide

* input buffers, alike on both inputs to keep the offset at zero
Xbr1    ref    refa   vdd vss pfd_inv wn=0.84 wp=1.68     $ 2x min, defines the edge from the 50 ohm line
Xbr2    refa   refi   vdd vss pfd_inv wn=1.68 wp=3.36     $ fo2, drives the flop and the flag chain
Xbf1    fb     fba    vdd vss pfd_inv wn=0.84 wp=1.68     $ matches the ref buffer
Xbf2    fba    fbi    vdd vss pfd_inv wn=1.68 wp=3.36     $ matches the ref buffer

* flops
Xfu     refi   rst    bu     vdd vss pfd_tspc
Xfd     fbi    rst    bd     vdd vss pfd_tspc

* outputs, the pass gate matches the inverter so that up and upb cross together
Xou1    bu     upp    vdd vss pfd_pass wn=1.68 wp=3.36
Xou2    upp    up     vdd vss pfd_inv wn=2.0 wp=4.0       $ drives one switch driver inverter in the pump
Xob1    bu     upn    vdd vss pfd_inv wn=1.68 wp=3.36
Xob2    upn    upb    vdd vss pfd_inv wn=2.0 wp=4.0       $ drives one switch driver inverter in the pump
Xod1    bd     dnp    vdd vss pfd_pass wn=1.68 wp=3.36
Xod2    dnp    dn     vdd vss pfd_inv wn=2.0 wp=4.0       $ same as up for equal edges
Xoe1    bd     dnn    vdd vss pfd_inv wn=1.68 wp=3.36
Xoe2    dnn    dnb    vdd vss pfd_inv wn=2.0 wp=4.0       $ same as upb

* reset, the inverter sets the dead-zone pulse
Xrn     bu     bd     both   vdd vss pfd_nor2 wn=0.84 wp=3.36   $ taps the flop nodes, ahead of the output stage
Xrd1    both   rd1    vdd vss pfd_inv wn=0.84 wp=1.68          $ delay element
Xre     rd1    en     rst    vdd vss pfd_nand2 wn=1.68 wp=2.52  $ drives both flops

* phase flag, samples 0.5 ns after each output edge
* The chains count from the buffered inputs, so the sample falls about
* 0.8 ns after the pin edge, 0.5 ns after up or dn can rise.
Xwo1    up     dn     anyb   vdd vss pfd_nor2
Xwo2    anyb   any    vdd vss pfd_inv
Xdr1    refi   dr1    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45  $ L 0.45 delay element, six make 0.5 ns after the up edge
Xdr2    dr1    dr2    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdr3    dr2    dr3    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdr4    dr3    dr4    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdr5    dr4    dr5    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdr6    dr5    refd   vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdf1    fbi    df1    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45  $ same chain as the reference side
Xdf2    df1    df2    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdf3    df2    df3    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdf4    df3    df4    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdf5    df4    df5    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xdf6    df5    fbd    vdd vss pfd_inv wn=0.42 wp=0.84 l=0.45
Xwr     any    refd   wr     wrb    vdd vss pfd_dff
Xwf     dn     fbd    wf     wfb    vdd vss pfd_dff
Xwn     wr     wf     wideb  vdd vss pfd_nor2
Xwb     wideb  wide   vdd vss pfd_inv wn=0.84 wp=1.68     $ drives the synchroniser input

* wiring
Cw_up   up     vss    6f     $ estimated 30 um met1 to the pump
Cw_upb  upb    vss    6f     $ estimated 30 um met1 to the pump
Cw_dn   dn     vss    6f     $ estimated 30 um met1 to the pump
Cw_dnb  dnb    vss    6f     $ estimated 30 um met1 to the pump
Cw_rst  rst    vss    3f     $ estimated 15 um met1 to both flops
Cw_ref  refi   vss    3f     $ estimated 15 um met1
Cw_fb   fbi    vss    3f     $ estimated 15 um met1
Cw_wide wide   vss    10f    $ estimated 60 um met1 to the logic

.ends pfd

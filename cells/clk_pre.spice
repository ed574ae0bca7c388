* ----------------------------------------------------------------------------
* clk_pre.spice  --  TSPC prescaler by 2 or 4 for the logic clocks
* ----------------------------------------------------------------------------

.subckt clk_pre vdd vss in out m250

* ============================================================================
* Counter by 2 or 4, clocked by in
* ============================================================================
* Two TSPC flops, each giving the inverse of its input. With m250 low, a
* toggles by itself. With m250 high, a and b form a Johnson counter by 4.
* Both flops run on in, so out moves only on an input edge and a mode change
* never leaves a pulse shorter than one input period on clk. m250 comes from
* a flop on clk, so it settles one input period before the next sampling edge.
*
* The output stages carry a series device on the delayed clock ind. Without
* it an output that stays high dips at the clock edge, which in the count by
* 4 would reach clk as a runt pulse.

* delayed clock
XMd1p     inb    in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMd1n     inb    in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMd2p     ind    inb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMd2n     ind    inb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* flop A
XMap1     xa     da     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, 250 MHz clock leaves a wide margin
XMap2     aa     in     xa     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the data pmos
XMan3     aa     da     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMap4     ba     in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min precharge
XMan5     ba     aa     ya     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMan6     ya     in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMap7     qba    ba     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min
XMan8     qba    in     wa     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, three-high stack
XMan8d    wa     ind    za     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos
XMan9     za     ba     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos

* flop B
XMbp1     xb     an     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbp2     ab     in     xb     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn3     ab     an     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbp4     bb     in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn5     bb     ab     yb     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbn6     yb     in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbp7     qbb    bb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn8     qbb    in     wb     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn8d    wb     ind    zb     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos
XMbn9     zb     bb     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos

* flop outputs
XMiap     an     qba    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ fan-out 4, drives flop B, the select gate and the output driver
XMian     an     qba    vss    vss    sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84   $ half the pmos
XMibp     bn     qbb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMibn     bn     qbb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMimp     m250b  m250   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ static mode line, minimum
XMimn     m250b  m250   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* next state of a, da = not (m250 ? bn : an)
XMsp1     ps1    m250   vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ two-high pmos stack, 2x the nmos stack
XMsp2     ps1    bn     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMsp1
XMsp3     da     m250b  ps1    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMsp1
XMsp4     da     an     ps1    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMsp1
XMsn1     da     m250   ns1    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two-high nmos stack, 2x min
XMsn2     ns1    bn     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMsn1
XMsn3     da     m250b  ns2    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMsn1
XMsn4     ns2    an     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMsn1

* ============================================================================
* Output driver
* ============================================================================
* Wide devices are split with mult= and not nf=2. With nf=2 the kit's ff
* pfet_01v8 gives about 40% of the current of the same width in one finger.
XMop      out    an     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=3 mult=3   $ twice the nmos
XMon      out    an     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=3 mult=3   $ delay table, wn 1 slews 119 ps into 19 fF at ss, so 2.52 for 17 fF and margin

* wiring estimates
Cw_out    out    vss    2f     $ 10 um met1 to the cell edge

.ends clk_pre

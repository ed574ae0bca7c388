* ----------------------------------------------------------------------------
* div_tspc.spice  --  TSPC divider by 8, 10 or 4 from 1 GHz
* ----------------------------------------------------------------------------

.subckt div_tspc vdd vss in out m100 m250

* ============================================================================
* First divide-by-2, clocked by in
* ============================================================================
XM1p1     x1     qb1    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ 3x min, divides at 2.8 GHz at ss
XM1p2     a1     in     x1     vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ matches M1p1 in the stack
XM1n3     a1     qb1    vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, ratioed to the pmos stack
XM1p4     b1     in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ precharges b1 inside half a 1 GHz cycle at ss
XM1n5     b1     a1     y1     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, evaluate stack
XM1n6     y1     in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches M1n5
XM1p7     qb1    b1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ drives qb1 and the feedback gates
XM1n8     qb1    in     z1     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, output stack
XM1n9     z1     b1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches M1n8
XM1bp     q1     qb1    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ twice the nmos
XM1bn     q1     qb1    vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ drives the counter clock (about 15 fF) with 60 ps edges at ss

* delayed counter clock
XMe1p     q1b    q1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMe1n     q1b    q1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMe2p     q1d    q1b    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMe2n     q1d    q1b    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ============================================================================
* Counter by 4, 5 or 2, clocked by q1
* ============================================================================
* Three TSPC flops, each giving the inverse of its input, count the
* 500 MHz clock down. With both mode lines low, a and b form a Johnson
* counter by 4. m100 lets c add a fifth state (counts 00 10 11 01 in a, b
* and then 001 with c), and m250 turns a into a toggle. The mode lines move
* only while the oscillator is off, so no state change needs retiming.
*
* Every output stage carries a series device on the delayed clock q1d, as
* the retiming flop does. Without it an output that stays high dips at the
* clock edge, and the dip reaches the next flop inside its hold time.
* flop A
XMap1     xa     fa     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, 500 MHz clock leaves a wide margin
XMap2     aa     q1     xa     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the data pmos
XMan3     aa     fa     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMap4     ba     q1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min precharge
XMan5     ba     aa     ya     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMan6     ya     q1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMap7     qba    ba     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min
XMan8     qba    q1     wa     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, three-high stack
XMan8d    wa     q1d    za     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos
XMan9     za     ba     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos

* flop B
XMbp1     xb     an     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbp2     ab     q1     xb     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn3     ab     an     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbp4     bb     q1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn5     bb     ab     yb     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbn6     yb     q1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMbp7     qbb    bb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn8     qbb    q1     wb     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMbn8d    wb     q1d    zb     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos
XMbn9     zb     bb     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos

* flop C
XMcp1     xc     dc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMcp2     ac     q1     xc     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMcn3     ac     dc     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMcp4     bc     q1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMcn5     bc     ac     yc     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMcn6     yc     q1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMcp7     qbc    bc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMcn8     qbc    q1     wc     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as flop A
XMcn8d    wc     q1d    zc     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos
XMcn9     zc     bc     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the clock nmos

* flop outputs
XMiap     an     qba    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ fan-out 3, drives flop B, the feedback gate and the retiming flop
XMian     an     qba    vss    vss    sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84   $ half the pmos
XMibp     bn     qbb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMibn     bn     qbb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMicp     cn     qbc    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMicn     cn     qbc    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMimp     m250b  m250   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ static mode line, minimum
XMimn     m250b  m250   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* next state of a, fa = m250 ? a : b + c
XMfp1     pf1    m250b  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ two-high pmos stack, 2x the nmos stack
XMfp2     fa     an     pf1    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMfp1
XMfp3     pf2    m250   vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMfp1
XMfp4     fa     bn     pf2    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMfp1
XMfp5     fa     cn     pf2    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ matches XMfp1
XMfn1     fa     m250b  nf1    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two-high nmos stack, 2x min
XMfn2     fa     an     nf1    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMfn1
XMfn3     nf1    m250   vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMfn1
XMfn4     nf1    bn     nf2    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMfn1
XMfn5     nf2    cn     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMfn1

* next state of c, dc = not (b and m100)
XMgp1     dc     qbb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min
XMgp2     dc     m100   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMgp1
XMgn1     dc     qbb    nc1    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two-high stack, 2x min
XMgn2     nc1    m100   vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XMgn1

* ============================================================================
* Retiming flop, clocked by in
* ============================================================================
* an is resampled on the next rising edge of in, so the output edge follows
* in by one flop delay and not by the ripple through the counter. That
* ripple must stay below one input period less the setup time.
*
* A plain TSPC output stage pulls qbr low for a moment on every clock edge
* while br is still falling, which put a 0.28 V bump on out through the low
* half of each period. The extra series device Mrn8d, gated by in delayed by
* two inverters, keeps that stack open until br has settled.
XMrp1     xr     an     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the first stage, 1 GHz clock
XMrp2     ar     in     xr     vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the first stage
XMrn3     ar     an     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the first stage
XMrp4     br     in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the first stage
XMrn5     br     ar     yr     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the first stage
XMrn6     yr     in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the first stage
XMrp7     qbr    br     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 4x min, sets the timing edge
XMrn8     qbr    in     wr     vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ 3x min, three-high stack
XMrn8d    wr     ind    zr     vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ matches Mrn8
XMrn9     zr     br     vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ matches Mrn8

* delayed clock
XMd1p     inb    in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMd1n     inb    in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMd2p     ind    inb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos
XMd2n     ind    inb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ============================================================================
* Output driver
* ============================================================================
* Wide devices are split with mult= and not nf=2. With nf=2 the kit's ff
* pfet_01v8 gives about 40% of the current of the same width in one finger.
XMo1p     ob     qbr    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ fanout 3 to the last inverter
XMo1n     ob     qbr    vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ its fall sets the out rising edge
XMo2p     out    ob     vdd    vdd    sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 m=2 mult=2   $ twice the nmos
XMo2n     out    ob     vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=2 mult=2   $ delay table, wn 2 slews 94 ps into 28 fF at ss, so 2.52 for 25 fF

* wiring estimates
Cw_q1     q1     vss    2f     $ 10 um met1 to three flops
Cw_an     an     vss    1f     $ 5 um met1 to the retiming flop
Cw_out    out    vss    2f     $ 10 um met1 to the cell edge

.ends div_tspc

* ----------------------------------------------------------------------------
* div_tspc.spice  --  TSPC divide-by-8, 1 GHz to 125 MHz
* ----------------------------------------------------------------------------

.subckt div_tspc vdd vss in out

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
XM1bp     q1     qb1    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos, drives the second stage clock (3 fF)
XM1bn     q1     qb1    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ============================================================================
* Second divide-by-2, clocked by q1
* ============================================================================
XM2p1     x2     qb2    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, 500 MHz clock leaves a wide margin
XM2p2     a2     q1     x2     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches M2p1
XM2n3     a2     qb2    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM2p4     b2     q1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min precharge
XM2n5     b2     a2     y2     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM2n6     y2     q1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM2p7     qb2    b2     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min
XM2n8     qb2    q1     z2     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM2n9     z2     b2     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM2bp     q2     qb2    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos, drives the third stage clock
XM2bn     q2     qb2    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ============================================================================
* Third divide-by-2, clocked by q2
* ============================================================================
XM3p1     x3     qb3    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the second stage
XM3p2     a3     q2     x3     vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the second stage
XM3n3     a3     qb3    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM3p4     b3     q2     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the second stage
XM3n5     b3     a3     y3     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM3n6     y3     q2     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM3p7     qb3    b3     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the second stage
XM3n8     qb3    q2     z3     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM3n9     z3     b3     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM3bp     q3     qb3    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x nmos, drives only the retiming D input
XM3bn     q3     qb3    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* ============================================================================
* Retiming flop, clocked by in
* ============================================================================
* q3 is resampled on the next rising edge of in, so the output edge follows
* in by one flop delay and not by the ripple of three stages. The ripple
* delay (404 ps at ss) must stay below one input period less the setup time.
*
* A plain TSPC output stage pulls qbr low for a moment on every clock edge
* while br is still falling, which put a 0.28 V bump on out through the low
* half of each period. The extra series device Mrn8d, gated by in delayed by
* two inverters, keeps that stack open until br has settled.
XMrp1     xr     q3     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the first stage, 1 GHz clock
XMrp2     ar     in     xr     vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the first stage
XMrn3     ar     q3     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the first stage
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
* Wide devices are split with m= and not nf=2. With nf=2 the kit's ff
* pfet_01v8 gives about 40% of the current of the same width in one finger.
XMo1p     ob     qbr    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ fanout 3 to the last inverter
XMo1n     ob     qbr    vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ its fall sets the out rising edge
XMo2p     out    ob     vdd    vdd    sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 m=2   $ twice the nmos
XMo2n     out    ob     vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=2   $ delay table, wn 2 slews 94 ps into 28 fF at ss, so 2.52 for 25 fF

* wiring estimates
Cw_q1     q1     vss    1f     $ 5 um met1
Cw_out    out    vss    2f     $ 10 um met1 to the cell edge

.ends div_tspc

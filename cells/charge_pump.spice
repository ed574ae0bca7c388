* ----------------------------------------------------------------------------
* charge_pump.spice  --  current-steering charge pump with trimmed reference
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt cp_inv a y vdd vss
XMn     y   a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp     y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_inv

.subckt cp_nand2 a b y vdd vss
XMn1    y   a   x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2    x   b   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1    y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp2    y   b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_nand2

* ============================================================================
* Pump
* ============================================================================
* One unit is 25 uA. Every current source carries its own series switch at
* the source, and the diodes carry an always-on copy of it, so that the
* switch drop cancels in the mirror ratio.

.subckt charge_pump vdd vss en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl

* ----------------------------------------------------------------------------
* Control decode
* ----------------------------------------------------------------------------
Xi_en   en      enb     vdd vss cp_inv
Xi_pr   preset  prb     vdd vss cp_inv
Xn_run  en      prb     runb    vdd vss cp_nand2
Xi_run  runb    run     vdd vss cp_inv
Xn_t0   run     trim0   selb0   vdd vss cp_nand2
Xn_t1   run     trim1   selb1   vdd vss cp_nand2
Xn_t2   run     trim2   selb2   vdd vss cp_nand2
Xn_t3   run     trim3   selb3   vdd vss cp_nand2
Xi_t0   selb0   sel0    vdd vss cp_inv
Xi_t1   selb1   sel1    vdd vss cp_inv
Xi_t2   selb2   sel2    vdd vss cp_inv
Xi_t3   selb3   sel3    vdd vss cp_inv
Xn_dv   enb     prb     divon   vdd vss cp_nand2
Xi_dv   divon   divonb  vdd vss cp_inv

* ----------------------------------------------------------------------------
* Bias from ib_cp
* ----------------------------------------------------------------------------
XMib    ib_cp   ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58               $ 20 uA diode, gm/ID 10 at L 1
XMbp    pbias   ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58               $ 1:1, feeds the PMOS bias diode
XMbpd   pbias   pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ 20 uA diode, gm/ID 10 at L 1

* ----------------------------------------------------------------------------
* Divider, vdd/4 for the reference
* ----------------------------------------------------------------------------
* The divider and the reference also run while preset is high, so that the
* mirrors have settled when preset falls and the legs are switched in.
XMdv    dtop    divonb  vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 11 uA, 8 mV drop taken up in Rref
XRd1    dtop    d3      vss     sky130_fd_pr__res_high_po w=0.69 l=85                                               $ 40 kohm, only the ratio matters
XRd2    d3      d2      vss     sky130_fd_pr__res_high_po w=0.69 l=85
XRd3    d2      d1      vss     sky130_fd_pr__res_high_po w=0.69 l=85
XRd4    d1      vss     vss     sky130_fd_pr__res_high_po w=0.69 l=85

* ----------------------------------------------------------------------------
* Reference, vdd/4 across Rref gives about 50 uA
* ----------------------------------------------------------------------------
* The input pair sits in its own well tied to the common source, because
* with the body at vdd its source would leave the tail too little headroom
* at a 0.45 V input.
XMrt    rs      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ 20 uA tail, 1:1 of pbias
XMr1    ra      d1      rs      rs  sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58           $ gm/ID 14, low VSG for the 0.45 V input
XMr2    rg      vr      rs      rs  sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58           $ matches Mr1
XMr3    ra      ra      vss     vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ 10 uA load, gm/ID 10 at L 1
XMr4    rg      ra      vss     vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                 $ matches Mr3
XCrc    rg      vss     sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                                    $ 0.5 pF, sets the loop's dominant pole
XMrp    pd      rg      vr      vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.90 as=2.90 pd=20.58 ps=20.58        $ LVT gm/ID 12, keeps rg within the OTA output range
XRref   vr      vss     vss     sky130_fd_pr__res_high_po w=1.41 l=36.62                                            $ 8.71 kohm at tt, same width as R1, set for 475 uA at trim 5
XMro    rg      divonb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ reference runs while en or preset is high

* ----------------------------------------------------------------------------
* Mirror diodes
* ----------------------------------------------------------------------------
XMpd    pd      pd      pdx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 2 units, gm/ID 9 at L 1
XMpds   pdx     vss     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the leg switch
XMpc    nd      pd      pcx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 2 units to the NMOS diode
XMpcs   pcx     vss     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the leg switch
XMnd    nd      nd      ndx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ 2 units, gm/ID 9 at L 1
XMnds   ndx     vdd     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ copy of the leg switch
XCpd    pd      vdd     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the gate line against drain steps
XCnd    nd      vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the gate line against drain steps
XMpo    pd      divon   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ holds the sources off
XMno    nd      divonb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ holds the sinks off

* ----------------------------------------------------------------------------
* Up sources, 14 units plus binary trim
* ----------------------------------------------------------------------------
XMub    xp      pd      ubx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=14 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 350 uA base, L 1 for rout
XMubs   ubx     runb    vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit switch
XMu0    xp      pd      u0x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim0, 25 uA
XMu0s   u0x     selb0   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu1    xp      pd      u1x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim1, 50 uA
XMu1s   u1x     selb1   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu2    xp      pd      u2x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim2, 100 uA
XMu2s   u2x     selb2   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu3    xp      pd      u3x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim3, 200 uA
XMu3s   u3x     selb3   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Down sinks, 14 units plus binary trim
* ----------------------------------------------------------------------------
XMdb    xn      nd      dbx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 350 uA base, L 1 for rout
XMdbs   dbx     run     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch
XMd0    xn      nd      d0x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim0, 25 uA
XMd0s   d0x     sel0    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMd1    xn      nd      d1x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim1, 50 uA
XMd1s   d1x     sel1    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMd2    xn      nd      d2x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim2, 100 uA
XMd2s   d2x     sel2    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMd3    xn      nd      d3x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim3, 200 uA
XMd3s   d3x     sel3    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=8 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
XMsu    vctrl   upb     xp      vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58          $ 30 uA/um at 725 uA, cascodes the source at low vctrl
XMsud   dummy   up      xp      vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58          $ matches Msu
XMsd    vctrl   dn      xn      vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ 90 uA/um at 725 uA, cascodes the sink at high vctrl
XMsdd   dummy   dnb     xn      vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ matches Msd

* ----------------------------------------------------------------------------
* Dummy buffer, two unity-gain OTAs in parallel
* ----------------------------------------------------------------------------
* The PMOS-input half follows vctrl near the bottom of the control window
* and the LVT NMOS half near the top. Each output is a current, so the two
* simply add on the dummy node.
XMbt    bs      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 40 uA tail
XMb1    ba      vctrl   bs      bs  sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58           $ gm/ID 13, own well for headroom
XMb2    dummy   dummy   bs      bs  sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58           $ matches Mb1
XMb3    ba      ba      vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58               $ 20 uA load
XMb4    dummy   ba      vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58               $ matches Mb3
XMct    cs      ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ 40 uA tail
XMc1    ca      vctrl   cs      vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.90 as=2.90 pd=20.58 ps=20.58       $ gm/ID 17, LVT for headroom
XMc2    dummy   dummy   cs      vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.90 as=2.90 pd=20.58 ps=20.58       $ matches Mc1
XMc3    ca      ca      vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ 20 uA load
XMc4    dummy   ca      vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ matches Mc3
XCdm    dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the dummy node through a pulse

* ----------------------------------------------------------------------------
* Preset to vdd/2
* ----------------------------------------------------------------------------
* A low-resistance divider of its own, on only while preset is high, drives
* the gate. C1 charges through R1 in any case, and a 2 kohm source keeps the
* time constant near R1 * C1 so that vctrl settles within the bias and
* oscillator start-up.
XMpt    ptop    prb     vdd     vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           $ 220 ohm, matches Mpb so the tap sits at vdd/2
XRp1    ptop    pmid    vss     sky130_fd_pr__res_high_po w=1.41 l=16.16                                            $ 4 kohm
XRp2    pmid    pbot    vss     sky130_fd_pr__res_high_po w=1.41 l=16.16                                            $ 4 kohm
XMpb    pbot    preset  vss     vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ 220 ohm, matches Mpt
XMtn    vctrl   preset  pmid    vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 200 ohm against the 2 kohm tap
XMtp    vctrl   prb     pmid    vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ 2x the NMOS

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cw_vc   vctrl   vss     20f     $ estimated 100 um met2 to the filter
Cw_dm   dummy   vss     10f     $ estimated 50 um met1
Cw_xp   xp      vss     15f     $ estimated 80 um met1 across the source array
Cw_xn   xn      vss     10f     $ estimated 50 um met1 across the sink array
Cw_pd   pd      vss     15f     $ estimated 80 um met1 gate line
Cw_nd   nd      vss     10f     $ estimated 50 um met1 gate line

.ends charge_pump

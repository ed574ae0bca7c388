* ----------------------------------------------------------------------------
* charge_pump.spice  --  current-steering charge pump, trimmed reference, rail flag
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt cp_inv a y vdd vss
XMn     y   a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static codes only
XMp     y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x the NMOS for equal edges
.ends cp_inv

.subckt cp_nand2 a b y vdd vss
XMn1    y   a   x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x min, two in series
XMn2    x   b   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches Mn1
XMp1    y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ same as the inverter's PMOS
XMp2    y   b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ matches Mp1
.ends cp_nand2

.subckt cp_pmos_driver a y vdd vss
XMn     y   a   vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ fast fall, turns the PMOS switch on early
XMp     y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ slower rise, turns it off late
.ends cp_pmos_driver

.subckt cp_nmos_driver a y vdd vss
XMn     y   a   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ slow fall, turns the NMOS switch off late
XMp     y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ fast rise, turns it on early
.ends cp_nmos_driver

* ============================================================================
* Pump
* ============================================================================
* One unit is 32.1 uA at tt, set by Rref. The base is 14 units (450 uA) and
* trim adds 1, 2, 4 and 8 units, so I_CP runs from about 450 to 930 uA in 16
* linear steps, with about 700 uA at trim 8. The current is set this high
* because the oscillator's vtune load (2 to 4 pF) sits across the filter,
* and the filter's phase margin needs R1 small against it. The unit devices
* keep the diodes' width so that the ratios hold in the kit's width bins.
* To move the range, change Rref for the unit and the base count for the
* floor. Every current source carries its own series switch at the source,
* and the diodes carry an always-on copy of it, so that the switch drop
* cancels in the mirror ratio.
*
* I_CP follows N in the other reference modes. With m100 (N = 40) a branch
* of four Rref segments in parallel with Rref raises the unit by 1.25, and
* with m250 (N = 16) two more diode units take half of the reference
* current, so every leg carries half. Both are off in the 125 MHz mode.

.subckt charge_pump vdd vss en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail
+ m100 m250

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
Xi_m25  m250    m250b   vdd vss cp_inv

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
XRd2    d3      d2      vss     sky130_fd_pr__res_high_po w=0.69 l=85                                               $ matches Rd1
XRd3    d2      d1      vss     sky130_fd_pr__res_high_po w=0.69 l=85                                               $ matches Rd1
XRd4    d1      vss     vss     sky130_fd_pr__res_high_po w=0.69 l=85                                               $ matches Rd1

* ----------------------------------------------------------------------------
* Reference, vdd/4 across Rref gives 43 uA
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
XRref   vr      vss     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57                                            $ 6.86 kohm at tt, same width as R1, sets the 32.1 uA unit
XRm1    vr      vm1     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57                                            $ Rref segment, four in series give 0.25 of its current
XRm2    vm1     vm2     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57                                            $ matches Rm1
XRm3    vm2     vm3     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57                                            $ matches Rm1
XRm4    vm3     vmx     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57                                            $ matches Rm1
XMms    vmx     m100    vss     vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ about 0.1 kohm, under 0.1 % of the 1.25 ratio
XMro    rg      divonb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ reference runs while en or preset is high

* ----------------------------------------------------------------------------
* Mirror diodes
* ----------------------------------------------------------------------------
XMpd    pd      pd      pdx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 2 units, gm/ID 7.5 at L 1 and 32 uA a unit
XMpds   pdx     vss     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the leg switch
XMph    pd      pd      phx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 2 more diode units with m250, half the current a unit
XMphs   phx     m250b   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the leg switch, on with m250
XMpc    nd      pd      pcx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 2 units to the NMOS diode
XMpcs   pcx     vss     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the leg switch
XMnd    nd      nd      ndx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ 2 units, gm/ID 7.5 at L 1 and 32 uA a unit
XMnds   ndx     vdd     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ copy of the leg switch
XCpd    pd      vdd     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the gate line against drain steps
XCnd    nd      vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the gate line against drain steps
XMpo    pd      divon   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ holds the sources off
XMno    nd      divonb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ holds the sinks off

* ----------------------------------------------------------------------------
* Up sources, 14 units plus binary trim
* ----------------------------------------------------------------------------
XMub    xp      pd      ubx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=14 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 450 uA base, L 1 for rout
XMubs   ubx     runb    vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit switch
XMu0    xp      pd      u0x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim0, 1 unit, 32.1 uA
XMu0s   u0x     selb0   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ unit switch, one per source
XMu1    xp      pd      u1x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim1, 2 units, 64.2 uA
XMu1s   u1x     selb1   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ unit switch, one per source
XMu2    xp      pd      u2x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim2, 4 units, 128 uA
XMu2s   u2x     selb2   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ unit switch, one per source
XMu3    xp      pd      u3x     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ trim3, 8 units, 257 uA
XMu3s   u3x     selb3   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ unit switch, one per source

* ----------------------------------------------------------------------------
* Down sinks, 14 units plus binary trim
* ----------------------------------------------------------------------------
XMdb    xn      nd      dbx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 450 uA base, L 1 for rout
XMdbs   dbx     run     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch
XMd0    xn      nd      d0x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim0, 1 unit, 32.1 uA
XMd0s   d0x     sel0    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch, one per sink
XMd1    xn      nd      d1x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim1, 2 units, 64.2 uA
XMd1s   d1x     sel1    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch, one per sink
XMd2    xn      nd      d2x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim2, 4 units, 128 uA
XMd2s   d2x     sel2    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch, one per sink
XMd3    xn      nd      d3x     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ trim3, 8 units, 257 uA
XMd3s   d3x     sel3    vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=8 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ unit switch, one per sink

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Every switch gate has its own inverter, so each detector output sees one
* small gate. The inverters are skewed so that each pair turns its new side
* on before its old side off. Otherwise xp and xn dip at the crossover and
* refill from vctrl or the dummy node a few tens of picoseconds later.
Xg_su   up      up_gate         vdd vss cp_pmos_driver
Xg_sud  upb     up_dummy_gate   vdd vss cp_pmos_driver
Xg_sd   dnb     down_gate       vdd vss cp_nmos_driver
Xg_sdd  dn      down_dummy_gate vdd vss cp_nmos_driver
XMsu    vctrl   up_gate         xp      vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 m=2 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ 25 um, holds the up sources near saturation at the top of the window
XMsud   dummy   up_dummy_gate   xp      vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 m=2 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ matches Msu
XMsd    vctrl   down_gate       xn      vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 78 uA/um at 932 uA, cascodes the sink at high vctrl
XMsdd   dummy   down_dummy_gate xn      vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ matches Msd

* ----------------------------------------------------------------------------
* Dummy buffer, rail-to-rail input and a Miller output stage
* ----------------------------------------------------------------------------
* The PMOS pair follows vctrl in the lower part of the window and the LVT
* NMOS pair in the upper part. Both turn their difference into a current on
* x, the NMOS pair through a second mirror so that none of its devices sees
* x on its drain. Mo then drives the dummy node. The extra gain stage keeps
* the pump's own output conductance from pulling the dummy node away from
* vctrl at the ends of the window, which a single stage could not.
XMbt    bs      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ 80 uA tail, 4 units of pbias
XMb1    ba      dummy   bs      bs  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=2 ad=5.80 as=5.80 pd=40.58 ps=40.58    $ LVT gm/ID 11, own well, works up to 1.0 V
XMb2    x       vctrl   bs      bs  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=2 ad=5.80 as=5.80 pd=40.58 ps=40.58    $ matches Mb1
XMb3    ba      ba      vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ 40 uA, LVT so ba sits near x
XMb4    x       ba      vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ matches Mb3
XMct    cs      ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ 80 uA tail, 4 units of ib_cp
XMc1    ca      dummy   cs      vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.90 as=2.90 pd=20.58 ps=20.58    $ LVT gm/ID 18, works down to 0.7 V
XMc2    cb      vctrl   cs      vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.90 as=2.90 pd=20.58 ps=20.58    $ matches Mc1
XMc3    ca      ca      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 40 uA diode, LVT leaves Mc1 0.36 V at the top
XMc4    x       ca      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ matches Mc3
XMc5    cb      cb      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ matches Mc3
XMc6    cm      cb      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ matches Mc3
XMc7    cm      cm      vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ matches Mb3
XMc8    x       cm      vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ matches Mb3
XMo     dummy   x       vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ 200 uA, density of Mb3 so x sits at ba
XMol    dummy   pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 200 uA, puts the output pole above the crossover
XRz     x       xz      vss     sky130_fd_pr__res_high_po w=1.41 l=3.1                                              $ 1 kohm, about 2/gm of Mo, moves the Miller zero left
XCc     xz      dummy   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF Miller capacitor, under 10 % overshoot at fast
XCdm    dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                                  $ 2 pF, holds the dummy node through a pulse

* ----------------------------------------------------------------------------
* Preset to vdd/2
* ----------------------------------------------------------------------------
* A low-resistance divider of its own, on only while preset is high, drives
* the gate. C1 (60 pF) charges through R1 and the 2 kohm tap with a time
* constant of about 0.5 us, so from 0 V vctrl is still about 45 mV low when
* the search starts 0.3 us after the oscillator, and settles within the first
* 2.56 us count window. That moves the first count by well under one
* half-count.
XMpt    ptop    prb     vdd     vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           $ 220 ohm, matches Mpb so the tap sits at vdd/2
XRp1    ptop    pmid    vss     sky130_fd_pr__res_high_po w=1.41 l=16.16                                            $ 4 kohm
XRp2    pmid    pbot    vss     sky130_fd_pr__res_high_po w=1.41 l=16.16                                            $ 4 kohm
XMpb    pbot    preset  vss     vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ 220 ohm, matches Mpt
XMtn    vctrl   preset  pmid    vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 200 ohm against the 2 kohm tap
XMtp    vctrl   prb     pmid    vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ 2x the NMOS

* ----------------------------------------------------------------------------
* Rail flag
* ----------------------------------------------------------------------------
* rail is high while vctrl is below vlow (0.45 V) or above d3 (3/4 of vdd,
* which is vdd - 0.45 V at 1.8 V), and low while en is low. vlow is a share
* of Vbe plus a copy of the bias current across resistors of the bias core's
* width, so it holds over process, supply and temperature and does not follow
* vdd. Each comparator is a pair in weak inversion with cross-coupled loads
* 1.1 times the diodes, then a common-source stage to a CMOS level. The
* hysteresis is 11 to 38 mV (pump bench, schematic, signoff sim runs of
* 2026-12-23), and 21 to 47 mV with the extracted pump at typical from -40
* to 125 C (pump bench, signoff sim run of 2026-12-24). The flag takes about
* 0.4 us near its threshold (hand deck, schematic, 2026-12-23), which a
* railed loop outlasts by far. vctrl sees one small gate in each comparator,
* 2.5 to 6.1 fF in all over the window (hand deck, .ac at 1 MHz, schematic,
* 2026-12-23), and no DC path.

* vlow, 0.45 V
XMlr1   ve      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 1.1 uA into Q1 and Rla, L 4 keeps the copy ratio flat over temperature
XQlr    vss     vss     ve      sky130_fd_pr__pnp_05v5_W3p40L3p40                                                   $ about 0.6 uA at 27 C
XMlr2   vlow    pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 1.1 uA, matches Mlr1
XRla    ve      vlow    vss     sky130_fd_pr__res_high_po w=0.69 l=960                                              $ 454 kohm, with Rlb weighs Vbe by 0.38 against the rising current
XRlb    vlow    vss     vss     sky130_fd_pr__res_high_po w=0.69 l=600                                              $ 284 kohm, width of the bias core resistor so the sheet cancels
XClow   vlow    vss     sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                                    $ 0.5 pF, holds vlow against kick-back

* below 0.45 V, PMOS pair in its own well
XMlt    ls      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ about 0.5 uA tail, slow is fine
XMl1    la      vctrl   ls      ls  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ own well keeps the body effect off for tail headroom at 0.45 V, L 1 for offset
XMl2    lb      vlow    ls      ls  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ matches Ml1
XMl3    la      la      vss     vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ diode, lvt keeps la under the pair's source at ff and 125 C, 16 um2 for offset
XMl4    la      lb      vss     vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=4 ad=1.28 as=1.28 pd=9.38 ps=9.38           $ 1.1x the diode, hysteresis
XMl5    lb      la      vss     vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=4 ad=1.28 as=1.28 pd=9.38 ps=9.38           $ matches Ml4
XMl6    lb      lb      vss     vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ matches Ml3
XMl7    below_b la      vss     vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ 4x Ml3 in W/L, holds below_b low until the pair flips
XMl8    below_b pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ load, matches Mlt

* above 3/4 of vdd, NMOS pair
XMht    hs      ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.14 as=0.14 pd=1.58 ps=1.58               $ about 0.5 uA tail from the ib_cp line
XMh1    ha      vctrl   hs      vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ small gate on vctrl, weak inversion, L 1 for offset
XMh2    hb      d3      hs      vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ matches Mh1
XMh3    ha      ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ diode, lvt leaves the pair drain headroom at 1.26 V, 16 um2 for offset
XMh4    ha      hb      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=4 ad=1.28 as=1.28 pd=9.38 ps=9.38           $ 1.1x the diode, hysteresis
XMh5    hb      ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=4 ad=1.28 as=1.28 pd=9.38 ps=9.38           $ matches Mh4
XMh6    hb      hb      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ matches Mh3
XMh7    above   ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ 4x Mh3 in W/L, holds above low until the pair flips
XMh8    above   ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.14 as=0.14 pd=1.58 ps=1.58               $ load, matches Mht

* flag, low while en is low
Xi_ab   above   above_b vdd vss cp_inv
Xn_out  below_b above_b outside vdd vss cp_nand2
Xn_rl   en      outside rail_b  vdd vss cp_nand2
Xi_rl   rail_b  rail    vdd vss cp_inv

* ----------------------------------------------------------------------------
* Array end dummies
* ----------------------------------------------------------------------------
* Each unit array is drawn with one off device at either end, so that every
* unit sees the same neighbours. They are listed so that the schematic holds
* what is drawn.
XMud1   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ source array end
XMud2   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ source array end
XMud3   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ bias mirror end
XMud4   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ bias mirror end
XMus1   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ source switch array end
XMus2   vdd     vdd     vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ source switch array end
XMdd1   vss     vss     vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ sink array end
XMdd2   vss     vss     vss     vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ sink array end
XMds1   vss     vss     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58           $ sink switch array end
XMds2   vss     vss     vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58           $ sink switch array end

.ends charge_pump

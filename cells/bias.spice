* ----------------------------------------------------------------------------
* bias.spice  --  beta-multiplier bias and varactor reference
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var
+ en_div

* ============================================================================
* Enable
* ============================================================================
XMinvp    enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
XMinvn    enb    en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter

* Every gate of the cell is parked when en is low, so the core, the
* outputs and the buffer draw no current and vb_var is held at vss.
XMoffpg   pg     en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, pulls the mirror gate to vdd
XMoffng   ng     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, grounds the core NMOS gate
XMoffnc   nc     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, grounds the cascode gate
XMoffnb   nb     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, grounds the buffer bias
XMoffo1   o1     en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, turns the pass device off
XMoffvb   vb_var enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum switch, discharges vb_var and its bypass

* ============================================================================
* Beta multiplier
* ============================================================================
* The NMOS pair runs near weak inversion, so the core current is close to
* n*Vt*ln(8)/R1 and rises with temperature. Both NMOS are cascoded, which
* holds the drain of Mn2 near 0.2 V and removes its DIBL, the dominant
* supply term of an uncascoded weak-inversion core. Mn1 is diode-connected
* through its cascode. The PMOS diode takes 1.3 V, so the cascode gate nc
* comes from its own low-voltage branch (Mcb on Rcb) and not a diode stack.
* The drain of Mp3 follows vdd while the diode's does not, so Mp3 is drawn
* at L 4 to halve that supply term, and widened to carry the diode's
* current at tt.
XMp3      ng     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58   $ 10 uA, L 4 for output resistance, width matches the L 2 diode at tt
XMp4      pg     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror unit, diode
XMc1      ng     nc     nd1    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ lvt for headroom under the PMOS diode
XMn1      nd1    ng     vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ 0.5 uA/um, gm/ID 19, near weak inversion
XMc2      pg     nc     nd2    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ matches Mc1
XMn2      nd2    ng     nr     vss    sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32  $ K = 8
XR1       nr     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=15.15  $ 7.67 kohm, sets 10 uA at tt

* cascode bias
XMpcb     nc     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror unit, 10 uA
XMcb      nc     nc     ncs    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ replica of Mc1 and Mc2
XRcb      ncs    vss    vss    sky130_fd_pr__res_high_po w=0.69 l=41.5   $ 20 kohm, 0.2 V for Mn1 and Mn2 drains

* start-up
* The kick raises ng and nc and never touches pg, so the current in Mp4 is
* the Mc2 and Mn2 branch's own and Msd senses the core alone. Rok turns
* its copy into ok. While the core is off, ok is low, the NOR raises s and
* the two followers lift both core gates until the Mn2 branch conducts.
* The kick stops near 5 uA, half the final core current at tt, and
* the core's own loop gain takes it on from there.
XMsd      ok     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror unit, 10 uA at tt
XRok      ok     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=317    $ 150 kohm, ok at the NOR threshold of 0.7 V near 5 uA
XMsp1     sx     enb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR of ok and enb, small
XMsp2     s      ok     sx     vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR, small
XMsn1     s      ok     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR, small
XMsn2     s      enb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR, clears s when en is low
XMsug     vdd    s      ng     vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ follower kick of the core gate, tens of uA at first, pulls pg down through Mn2
XMsuc     vdd    s      nc     vss    sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ follower kick of the cascode gate

* ============================================================================
* Output mirrors
* ============================================================================
XMovco    ib_vco pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10   $ 10 units, 100 uA
XModq     dqx    pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5    $ 5 units, 50 uA
XMod2     d2x    pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10   $ 10 units, 100 uA for div_cml2 and its dummy in parallel
XMopb0    pb0x   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5    $ 5 units, 50 uA
XMopb1    pb1x   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5    $ 5 units, 50 uA
XMopb2    pb2x   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5    $ 5 units, 50 uA
XMopb3    pb3x   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5    $ 5 units, 50 uA
XMocp     ib_cp  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2    $ 2 units, 20 uA

* divider and phase buffer enable
* The outputs are cut at the drain by transmission gates, so pg and its
* load stay as they are and the other outputs do not move. Either device of
* a gate carries the current where the other runs out of V_GS: the nfet at
* a low consumer diode, the pfet at ss and -40 C, where div_cml2's diode
* sits near 1 V. The gate's drop shifts only the mirror's V_DS, which costs
* well under 0.1 % at L 2. When en_div rises, the charge on a cut drain
* reaches its consumer as a spike of some tens of fC.
XMinvdp   en_divb en_div vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
XMinvdn   en_divb en_div vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XMsndq    dqx    en_div ib_dq  vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ tens of mV at 50 uA wherever the pfet is off
XMspdq    dqx    en_divb ib_dq  vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ tens of mV at 50 uA and ss, -40 C
XMsnd2    d2x    en_div ib_d2  vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice XMsndq for twice the current
XMspd2    d2x    en_divb ib_d2  vdd    sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ twice XMspdq
XMsnpb0   pb0x   en_div ib_pb0 vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMsndq
XMsppb0   pb0x   en_divb ib_pb0 vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as XMspdq
XMsnpb1   pb1x   en_div ib_pb1 vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMsndq
XMsppb1   pb1x   en_divb ib_pb1 vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as XMspdq
XMsnpb2   pb2x   en_div ib_pb2 vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMsndq
XMsppb2   pb2x   en_divb ib_pb2 vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as XMspdq
XMsnpb3   pb3x   en_div ib_pb3 vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMsndq
XMsppb3   pb3x   en_divb ib_pb3 vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as XMspdq

* A cut output would leave its consumer's diode to drift down through its
* own leakage, so each is grounded.
XMgdq     ib_dq  en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch
XMgd2     ib_d2  en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch
XMgpb0    ib_pb0 en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch
XMgpb1    ib_pb1 en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch
XMgpb2    ib_pb2 en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch
XMgpb3    ib_pb3 en_divb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch

* ============================================================================
* Varactor reference
* ============================================================================
* vref = Vbe*Rb/(Ra+Rb) + I*(R2 + Ra||Rb) is 1.00 V and the buffer has a
* gain of 1.2. The core current is somewhat less than PTAT because the pair
* is only near weak inversion, so the base-emitter term is scaled by 0.82
* to flatten vb_var over temperature. Every resistor is the high-poly width
* of R1, so the sheet corner cancels. Holding vref at 1.0 V and not 1.2 V
* leaves Mpref 0.7 V of drain headroom at 1.71 V, which halves its share of
* the supply sensitivity.
XMpref    vref   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit at L 4 for output resistance
XR2       vref   vt     vss    sky130_fd_pr__res_high_po w=0.69 l=33.35  $ 16.3 kohm, sets vb_var 1.20 V at tt
XRa       vt     ve     vss    sky130_fd_pr__res_high_po w=0.69 l=75     $ 35.9 kohm, with Rb sets the Vbe weight
XRb       vt     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=340    $ 160.9 kohm, I*Rb well above Vbe at -40 C to keep Q1 on
XQ1       vss    vss    ve     sky130_fd_pr__pnp_05v5_W3p40L3p40   $ about 3.7 uA

* buffer bias
XMpnb     nb     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror unit, 10 uA
XMnb      nb     nb     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ strong inversion for mirror accuracy

* ============================================================================
* vb_var buffer
* ============================================================================
* Two-stage Miller amplifier with a gain of 1.2 set by a divider of six
* equal resistors. The PMOS pass device sources the ladder current, and the
* divider and an NMOS bleed keep it conducting, so the loop gain stays high
* with any ladder of 120 kohm or more.
XMtail    tail   nb     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of Mnb, 10 uA, slew 5 V/us on Cc
XMina     da     fb     tail   vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt for tail headroom at 1.0 V input, gm/ID 13
XMinb     o1     vref   tail   vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches Mina
XMlda     da     da     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt leaves the input pair 0.7 V of drain-source voltage, 1.25 uA/um like the pass
XMldb     o1     da     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches Mlda
XMpass    vb_var o1     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3   $ 28 uA for bleed, divider and ladder at the density of the load
XMbleed   vb_var nb     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA bleed, with the divider sets gm of the pass for p2

* feedback divider, 6 x 25.05 kohm, 8 uA
XRf1      vb_var fb     vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5
XRf2      fb     f1     vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5
XRf3      f1     f2     vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5
XRf4      f2     f3     vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5
XRf5      f3     f4     vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5
XRf6      f4     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=52   $ equal segments, so the gain is exactly 6/5

* compensation
XRz       o1     cz     vss    sky130_fd_pr__res_high_po w=0.69 l=15   $ 7.6 kohm, moves the zero into the left half plane
XCc       cz     vb_var sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2.1 pF, phase margin 67 degrees at tt, at least 63 at the corners
XCb       vb_var vss    sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ about 4 pF bypass for the varactor taps

* ============================================================================
* Wiring
* ============================================================================
Cw_pg     pg     vss    30f   $ mirror gate line, estimated 200 um met2 to eight outputs
Cw_ng     ng     vss    5f    $ core, estimated 30 um met1
Cw_vref   vref   vss    5f    $ estimated 30 um met1
Cw_vb     vb_var vss    10f   $ estimated 60 um met2 to the cell edge

.ends bias

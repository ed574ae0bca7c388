* ----------------------------------------------------------------------------
* vco.spice  --  4 GHz LC oscillator core with band bank
* ----------------------------------------------------------------------------

.subckt vco vdd vss en ib_vco vtune vb_var band0 band1 band2 band3 outp outn

* ============================================================================
* Cross-coupled pair
* ============================================================================
* The pair sits in deep n-well with its p-well on the common source cs, so
* the drain junctions see V_GS plus the swing and not vdd.
XMp       outp   outn   cs     cs     sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96   $ gm/ID 10 at 1.25 mA, gm 12.5 mS at slow, margin 3 on R_p 500 ohm
XMn       outn   outp   cs     cs     sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96   $ matches Mp

* p-well and deep n-well junctions, p-well 14 um x 10 um, deep n-well 20 um x 16 um
* The pw2dn model has a near-zero series resistance (9e-10 per unit area),
* which can stop a transient with timestep-too-small errors. Giving the deep
* n-well its own node behind the tap resistance makes that rare, and a deck
* can remove it with altermod rs = 0 on the diode model.
Xdpw     cs     dnw    sky130_fd_pr__model__parasitic__diode_pw2dn area=140 perim=48
Xddn     vss    dnw    sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72
Rdnw     dnw    vdd    200   $ deep n-well tap ring, estimated

* ============================================================================
* Tail mirror and enable
* ============================================================================
XMdiode   ib_vco ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ 10 uA/um at 100 uA, V_GS about 0.8 V
XMtail    cs     tg     vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=25   $ 25 x the diode for 2.5 mA, L 0.5 for output resistance
XMpass    ib_vco en     tg     vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes the mirror gate when en is high
XMoff     tg     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ grounds the tail gate when en is low
XMinvp    enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum inverter
XMinvn    enb    en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum inverter
Xctg     tg     vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.53 pF, filters tail-gate noise

* ============================================================================
* Fixed tank capacitance
* ============================================================================
Xcfix    outp   outn   sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7   $ 384 fF, sets band 8 at 4.0 GHz
Cw_outp  outp   vss    20f   $ tank wiring, estimated 100 um met5 pair
Cw_outn  outn   vss    20f

* ============================================================================
* Band bank
* ============================================================================
* An off switch has its drain and source held at vb_var through large
* resistors, so its junctions are reverse biased by a voltage that does not
* follow vdd. An on switch has both ends pulled to vss by the small devices.
* bit 0
Xcbp0    outp   bp0    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ 1 x 43 fF
Xcbn0    outn   bn0    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMsw0     bp0    band0  bn0    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ on resistance for bank Q about 30
XMpdp0    bp0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn0    bn0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp0    vb_var bp0    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn0    vb_var bn0    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5
* bit 1
Xcbp1    outp   bp1    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=2   $ 2 x 43 fF
Xcbn1    outn   bn1    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=2
XMsw1     bp1    band1  bn1    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=2   $ 2 x bit 0
XMpdp1    bp1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn1    bn1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp1    vb_var bp1    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn1    vb_var bn1    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5
* bit 2
Xcbp2    outp   bp2    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=4   $ 4 x 43 fF
Xcbn2    outn   bn2    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=4
XMsw2     bp2    band2  bn2    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=4   $ 4 x bit 0
XMpdp2    bp2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn2    bn2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp2    vb_var bp2    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn2    vb_var bn2    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5
* bit 3
Xcbp3    outp   bp3    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=8   $ 8 x 43 fF
Xcbn3    outn   bn3    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=8
XMsw3     bp3    band3  bn3    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=8   $ 8 x bit 0
XMpdp3    bp3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn3    bn3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp3    vb_var bp3    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn3    vb_var bn3    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5

* ============================================================================
* Varactor bias ladder
* ============================================================================
Xrl2     vb_var vt2    vss    sky130_fd_pr__res_high_po w=0.35 l=15.4   $ 16.2 kohm
Xrl3     vt2    vt3    vss    sky130_fd_pr__res_high_po w=0.35 l=15.4   $ 16.3 kohm
Xrl4     vt3    vss    vss     sky130_fd_pr__res_high_po w=0.35 l=117.1   $ 117.5 kohm, ladder 150 kohm in all
Xcdt2    vt2    vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ tap decoupling
Xcdt3    vt3    vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ tap decoupling

* ============================================================================
* Varactor pairs
* ============================================================================
* Wells, sources and drains are on vtune. The gates are coupled to the tank
* and biased from one ladder tap each, so the three C-V steps are staggered.
* The lower the tap, the smaller the share of the tank swing that reaches the
* gate, so that the gate-to-well voltage stays 0.2 V short of the pfet
* threshold at the top of the window at every corner (0.83 V at slow).
* pair 1, tap vb_var (1.20 V)
Xccp1    outp   gp1    sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0   $ 167 fF coupling
Cbpp1    gp1    vss    6.7f   $ bottom plate, about 4 % of the MIM
Xrgp1    vb_var gp1    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvp1     vtune  gp1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64   $ L 0.5 for C ratio 3.5, about 90 % of the swing at the gate
Xccn1    outn   gn1    sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0   $ 167 fF coupling
Cbpn1    gn1    vss    6.7f   $ bottom plate, about 4 % of the MIM
Xrgn1    vb_var gn1    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvn1     vtune  gn1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64   $ L 0.5 for C ratio 3.5, about 90 % of the swing at the gate
* pair 2, tap vt2 (1.07 V)
Xccp2    outp   gp2    sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0   $ 133 fF coupling
Cbpp2    gp2    vss    5.3f   $ bottom plate, about 4 % of the MIM
Xrgp2    vt2    gp2    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvp2     vtune  gp2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64   $ about 70 % of the swing at the gate
Xccn2    outn   gn2    sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0   $ 133 fF coupling
Cbpn2    gn2    vss    5.3f   $ bottom plate, about 4 % of the MIM
Xrgn2    vt2    gn2    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvn2     vtune  gn2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64   $ about 70 % of the swing at the gate
* pair 3, tap vt3 (0.94 V)
Xccp3    outp   gp3    sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF coupling
Cbpp3    gp3    vss    6.0f   $ bottom plate, about 4 % of the MIM
Xrgp3    vt3    gp3    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvp3     vtune  gp3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=176 l=0.5 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56   $ wide for its small coupling, about 45 % of the swing at the gate
Xccn3    outn   gn3    sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF coupling
Cbpn3    gn3    vss    6.0f   $ bottom plate, about 4 % of the MIM
Xrgn3    vt3    gn3    vss    sky130_fd_pr__res_high_po w=0.35 l=39.2   $ 40 kohm bias
XMvn3     vtune  gn3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=176 l=0.5 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56   $ wide for its small coupling, about 45 % of the swing at the gate
Cnw      vtune  vss    60f   $ varactor n-well to substrate, about 600 um^2, estimated
Cw_vtune vtune  vss    10f   $ control wiring, estimated 50 um met2

.ends vco

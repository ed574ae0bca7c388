* ----------------------------------------------------------------------------
* vco.spice  --  4 GHz LC oscillator core with band bank
* ----------------------------------------------------------------------------

.subckt vco vdd vss en ib_vco vtune vb_var band0 band1 band2 band3 outp outn

* ============================================================================
* Cross-coupled pair
* ============================================================================
* The pair sits in deep n-well with its p-well on the common source cs, so
* the drain junctions see V_GS plus the swing and not vdd.
XMp       outp   outn   cs     cs     sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12   $ gm/ID 10 at 1.25 mA, gm 12.5 mS at slow, margin 3 on R_p 500 ohm
XMn       outn   outp   cs     cs     sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12   $ matches Mp

* p-well and deep n-well junctions
* The pw2dn model has a near-zero series resistance (9e-10 per unit area),
* which can stop a transient with timestep-too-small errors. Giving the deep
* n-well its own node behind the tap resistance makes that rare, and a deck
* can remove it with altermod rs = 0 on the diode model.
Xdpw     cs     dnw    sky130_fd_pr__model__parasitic__diode_pw2dn area=140 perim=48   $ p-well 14 um x 10 um under the pair
Xddn     vss    dnw    sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72   $ deep n-well 20 um x 16 um
Rdnw     dnw    vdd    200   $ deep n-well tap ring, estimated

* ============================================================================
* Tail mirror and enable
* ============================================================================
XMdiode   ib_vco ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2   $ 10 uA/um at 100 uA, V_GS about 0.8 V
XMtail    cs     tg     vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=50   $ 25 x the diode for 2.5 mA, L 0.5 for output resistance
XMpass    ib_vco en     tg     vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes the mirror gate when en is high
XMoff     tg     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ grounds the tail gate when en is low
XMinvp    enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum inverter
XMinvn    enb    en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum inverter
Xctg     tg     vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.53 pF, filters tail-gate noise

* ============================================================================
* Fixed tank capacitance
* ============================================================================
Xcfix    outp   outn   sky130_fd_pr__cap_mim_m3_1 w=12.56 l=12.56   $ 323 fF, puts band 7 at 4.0 GHz at mid control at typical
Cw_outp  outp   vss    20f   $ tank wiring, estimated 100 um met5 pair
Cw_outn  outn   vss    20f   $ matches Cw_outp

* ============================================================================
* Band bank
* ============================================================================
* An off switch has its drain and source held at vb_var through large
* resistors, so its junctions are reverse biased by a voltage that does not
* follow vdd. An on switch has both ends pulled to vss by the small devices.
* bit 0
Xcbp0    outp   bp0    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ 1 x 43 fF
Xcbn0    outn   bn0    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ matches Xcbp0
XMsw0     bp0    band0  bn0    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2   $ on resistance for bank Q about 30
XMpdp0    bp0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn0    bn0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp0    vb_var bp0    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn0    vb_var bn0    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
* bit 1
Xcbp1    outp   bp1    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=2   $ 2 x 43 fF
Xcbn1    outn   bn1    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=2   $ matches Xcbp1
XMsw1     bp1    band1  bn1    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ 2 x bit 0
XMpdp1    bp1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn1    bn1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp1    vb_var bp1    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn1    vb_var bn1    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
* bit 2
Xcbp2    outp   bp2    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=4   $ 4 x 43 fF
Xcbn2    outn   bn2    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=4   $ matches Xcbp2
XMsw2     bp2    band2  bn2    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8   $ 4 x bit 0
XMpdp2    bp2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn2    bn2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp2    vb_var bp2    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn2    vb_var bn2    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
* bit 3
Xcbp3    outp   bp3    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=8   $ 8 x 43 fF
Xcbn3    outn   bn3    sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=8   $ matches Xcbp3
XMsw3     bp3    band3  bn3    vss    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16   $ 8 x bit 0
XMpdp3    bp3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn3    bn3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp3    vb_var bp3    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm
Xrbn3    vb_var bn3    vss    sky130_fd_pr__res_high_po w=0.35 l=99.5   $ 100 kohm

* ============================================================================
* Varactor bias ladder
* ============================================================================
* The C-V step of the pfet varactor moves with its threshold, about 0.15 V
* up at slow and 0.1 V down at fast, so no tap at or below vb_var reaches
* the top of the lock region at slow. The top tap vt1 is therefore divided
* between vdd and vb_var (1.59 V at 1.80 V). It follows vdd at 0.66 V/V,
* which pulls the frequency down as vdd rises and cancels part of the
* pushing of the junctions and the amplitude. Its 4 uA flows into vb_var
* and takes that much off what the bias buffer sources into the lower
* ladder, which left vb_var within 1 mV.
Xrt1     vdd    vt1    vss    sky130_fd_pr__res_high_po w=0.35 l=50.8    $ 51.4 kohm
Xrt2     vt1    vb_var vss    sky130_fd_pr__res_high_po w=0.35 l=98.1    $ 98.6 kohm, vt1 at 0.66 of the way from vb_var to vdd
Xrl3     vb_var vt3    vss    sky130_fd_pr__res_high_po w=0.35 l=47.8    $ 48.4 kohm
Xrl4     vt3    vss    vss    sky130_fd_pr__res_high_po w=0.35 l=101.1   $ 101.6 kohm, vt3 at 0.68 of vb_var (0.81 V)
Xcdt1    vt1    vss    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=5   $ 10 pF, 20 x pair 1's varactors, holds vt1 against vtune
Xcdt3    vt3    vss    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=20  $ 40 pF, 10 x pair 3's varactors, holds vt3 against vtune

* ============================================================================
* Varactor pairs
* ============================================================================
* Wells, sources and drains are on vtune. The gates are coupled to the tank
* and biased from their taps through 2 to 10 kohm, and the share of the swing at
* each gate is set by its coupling against its varactor. The swing widens
* each C-V step, and the three widened steps add to a flat K_VCO over mid
* control +-0.25 V. The low tap gets the smallest share, so its
* gate-to-well voltage stays 0.2 V short of the threshold at the top of the
* window at every corner.
* pair 1, tap vt1
Xccp1    outp   gp1    sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58   $ 189 fF coupling
Cbpp1    gp1    vss    7.6f   $ bottom plate, about 4 % of the MIM
Xrgp1    vt1    gp1    vss    sky130_fd_pr__res_high_po w=0.35 l=4.9   $ 5 kohm bias, gate settles in about 2 ns, loads the tank with about 30 kohm
XMvp1     vtune  gp1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16   $ 64 um, about 65 % of the swing at the gate, carries the top of the lock region
Xccn1    outn   gn1    sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58   $ 189 fF coupling
Cbpn1    gn1    vss    7.6f   $ bottom plate, about 4 % of the MIM
Xrgn1    vt1    gn1    vss    sky130_fd_pr__res_high_po w=0.35 l=4.9   $ 5 kohm bias, gate settles in about 2 ns, loads the tank with about 30 kohm
XMvn1     vtune  gn1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16   $ matches XMvp1
* pair 2, tap vb_var
Xccp2    outp   gp2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Cbpp2    gp2    vss    16f    $ bottom plate, about 4 % of the MIM
Xrgp2    vb_var gp2    vss    sky130_fd_pr__res_high_po w=0.35 l=9.8   $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
XMvp2     vtune  gp2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6   $ 24 um, nearly the whole swing at the gate for the widest step
Xccn2    outn   gn2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Cbpn2    gn2    vss    16f    $ bottom plate, about 4 % of the MIM
Xrgn2    vb_var gn2    vss    sky130_fd_pr__res_high_po w=0.35 l=9.8   $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
XMvn2     vtune  gn2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6   $ matches XMvp2
* pair 3, tap vt3
Xccp3    outp   gp3    sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24   $ 216 fF coupling
Cbpp3    gp3    vss    8.6f   $ bottom plate, about 4 % of the MIM
Xrgp3    vt3    gp3    vss    sky130_fd_pr__res_high_po w=0.35 l=1.96   $ 2 kohm bias, gate settles in about 4 ns against its 2 pF varactor, loads the tank with about 200 kohm
XMvp3     vtune  gp3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=115   $ 460 um, large against its coupling for about 30 % of the swing, keeps the low tap out of inversion
Xccn3    outn   gn3    sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24   $ 216 fF coupling
Cbpn3    gn3    vss    8.6f   $ bottom plate, about 4 % of the MIM
Xrgn3    vt3    gn3    vss    sky130_fd_pr__res_high_po w=0.35 l=1.96   $ 2 kohm bias, gate settles in about 4 ns against its 2 pF varactor, loads the tank with about 200 kohm
XMvn3     vtune  gn3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=115   $ matches XMvp3
Cnw      vtune  vss    200f   $ varactor n-well to substrate, about 2000 um^2, estimated
Cw_vtune vtune  vss    10f    $ control wiring, estimated 50 um met2

.ends vco

* ----------------------------------------------------------------------------
* vco.spice  --  4 GHz LC oscillator core with band bank
* ----------------------------------------------------------------------------

.subckt vco vdd vss en precharge ib_vco vtune vb_var band0 band1 band2 band3 outp outn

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
* Varactor taps
* ============================================================================
* The C-V step of the pfet varactor moves with the pfet threshold, mostly
* with temperature (about 0.25 V from -40 to 125 C), so vt2 and vt3 hang
* from a diode-connected varactor finger below vt1. vt1 itself is regulated
* at 4/3 of vb_var and follows neither vdd nor the threshold, because pair 1
* needs it high at 125 C and 1.71 V. No tap follows vdd, since a tap that
* does pushes the frequency wherever its pair carries the tuning. Every
* current is a copy of ib_vco, so the network draws nothing with en low.

* top tap regulator
XMrtail   rtail  ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 3.5 uA, 1/28 of the tail diode
XMria     ro     rref   rtail  vss    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long for offset
XMrib     rob    rfb    rtail  vss    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XMria
XMrla     ro     rob    vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ mirror load, wide for the 56 uA start-up tail
XMrlb     rob    rob    vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ matches XMrla
XMroff    ro     en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the pass off with en low
XMrpass   vt1    ro     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32   $ 21 uA, wide because ro cannot fall below about 0.45 V at ss and -40 C
Xcrc     ro     vt1    sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5   $ 3 pF Miller, splits the poles of ro and vt1
Xrf1     vt1    rfb    vss    sky130_fd_pr__res_high_po w=0.35 l=174.3   $ 175 kohm
Xrf2     rfb    vss    vss    sky130_fd_pr__res_high_po w=0.35 l=224.3   $ 225 kohm, vt1 at 4/3 of vb_var (1.60 V)
Xrr1     vb_var rref   vss    sky130_fd_pr__res_high_po w=0.35 l=74.3    $ 75 kohm
Xrr2     rref   vss    vss    sky130_fd_pr__res_high_po w=0.35 l=224.3   $ 225 kohm, compares at 0.9 V, since the loads need 1.2 V at ss and -40 C

* threshold replica
XMrep     rg     rg     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ varactor finger at 7 uA, rg 0.49 V at typical
XMrsink   rg     ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98   $ 14 uA for the replica and the tap string

* tap string
XMcn      cd     ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 2.9 uA, rises with temperature
XMcd      cd     cd     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for output resistance
XMcs      vt3s   cd     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lifts vt3 off the replica
Xrsa     vt1    vt2s   vss    sky130_fd_pr__res_high_po w=0.35 l=100.5   $ 101 kohm
Xrsb     vt2s   vt3s   vss    sky130_fd_pr__res_high_po w=0.35 l=98.5    $ 99 kohm, vt2 halfway from vt3 to vt1 takes half of its shift
Xrsc     vt3s   rg     vss    sky130_fd_pr__res_high_po w=0.35 l=44.4    $ 45 kohm, vt3 0.80 V at typical, 0.72 V at ss -40 C, 0.94 V at ff 125 C
Xcdt1    vt1    vss    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=5   $ 10 pF, 20 x pair 1's varactors, holds vt1 against vtune
Xcdt2    vt2    vss    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=5   $ 10 pF, holds vt2 against vtune
Xcdt3    vt3    vss    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=20  $ 40 pF, 10 x pair 3's varactors, holds vt3 against vtune

* string to taps
* The string's nodes vt2s and vt3s carry no capacitor, so they settle within
* nanoseconds of vt1. Outside the precharge they join the taps through these
* gates, which carry no DC current.
XMt2n     vt2s   pcb    vt2    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a few kohm beside the string's 50 kohm
XMt2p     vt2s   pc     vt2    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the gate at 1.1 to 1.5 V
XMt3n     vt3s   pcb    vt3    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the gate at 0.7 to 1.0 V
XMt3p     vt3s   pc     vt3    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XMt2p

* ============================================================================
* Tap precharge
* ============================================================================
* In PRESET and while the start-up timer runs (pc high), vt2 and vt3 are
* driven from copies of vt2s and vt3s and the regulator gets a start-up tail.
* Each follower's gate comes from a diode of its own kind at its own current
* density, sitting on the string node, so the two gate-source voltages
* cancel. The diode's current is taken back out of the string node (or put
* back in) by a matched copy. With pc low every part of this is off and
* draws nothing.
XMpinvp   pc     pcb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum inverter
XMpinvn   pc     pcb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum inverter

* start-up timer
* PRESET's 320 ns is too short for the taps at ss and -40 C, even with vb_var
* up at en_vco. The timer holds the precharge on from en for about 0.8 us at
* typical and longer at slow, so the taps are released inside the first
* count window from values a few millivolts off; without it that window read
* 36.5 MHz high there. precharge alone still runs it on a restart with en
* held high.
XMsu      sr     enb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feeds the timer with en high only
Xrst      sr     st     vss    sky130_fd_pr__res_high_po w=0.35 l=392    $ 400 kohm, with Xcst 1.2 us
Xcst      st     vss    sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5   $ 3 pF
XMsr      st     enb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ empties the timer with en low
XMslp     sl     st     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, little crowbar current on the slow input
XMsln     sl     st     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XMslp

* pcb = not (precharge or (en and sl))
XMap1     pa     precharge vdd  vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum gate
XMap2     pcb    en     pa     vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum gate
XMap3     pcb    sl     pa     vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum gate
XMan1     pcb    precharge vss  vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum gate
XMan2     pcb    en     an     vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum gate
XMan3     an     sl     vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum gate

* regulator start-up tail
* A second, wider input pair with its own tail joins the regulator in PRESET,
* because the pair of 2 um cannot carry more current at a 0.9 V input. Its
* sources are degenerated, so it adds slew current with less gain and the
* loop's crossover stays further below the pole at vt1.
XMra2     ro     rref   ra2s   vss    sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ lvt, so it conducts while vb_var is still rising
XMrb2     rob    rfb    rb2s   vss    sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ matches XMra2
Xrda     ra2s   rt2    vss    sky130_fd_pr__res_high_po w=0.35 l=1.96  $ 2 kohm, half of the pair's gm, 0.06 V at 28 uA
Xrdb     rb2s   rt2    vss    sky130_fd_pr__res_high_po w=0.35 l=1.96  $ matches Xrda
XMrbs     rt2    pc     rbt    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch
XMrbt     rbt    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16   $ 56 uA, 17 times the tail for a 19 V/us Miller slew of vt1

* pfet bias from vdd, 3.5 uA a unit
XMpbn     pbs    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 3.5 uA, as XMrtail
XMpbs     pp     pc     pbs    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMpbd     pp     pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ diode of the unit
XMpbu     pp     pc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks pp at vdd, all units off

* vt3, nfet follower from vdd
XMx3p     x3     pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit into the diode
XMd3      x3     x3     d3s    vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.75 uA/um like XMf3, lvt for gate headroom at ss -40 C and 1.71 V
XMd3s     d3s    pc     vt3s   vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parts the lvt diode from vt3s, whose leakage at Vgs 0 lifted the taps when off
XMc3n     c3s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ takes the diode's 3.5 uA back out of vt3s
XMc3s     vt3s   pc     c3s    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMf3      vdd    x3     vt3    vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=29   $ 100 uA, about 1.5 mS, 27 ns on vt3's 44 pF
XMb3n     b3s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2   $ 100 uA, the tail diode's copy
XMb3s     vt3    pc     b3s    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ switch
XMx3off   x3     pcb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the follower off

* vt2, pfet follower to vss
XMd2      g2     g2     d2s    d2s    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.75 uA/um like XMf2, lvt for sink headroom at ss -40 C, long against the drain voltage it does not share with XMf2
XMd2s     d2s    pcb    vt2s   vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parts the lvt diode from vt2s, as XMd3s
XMg2n     g2s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 3.5 uA through the diode
XMg2s     g2     pc     g2s    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMc2p     vt2s   pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ puts the diode's 3.5 uA back into vt2s
XMf2      vss    g2     vt2    vt2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14   $ 49 uA, about 0.8 mS, 15 ns on vt2's 12 pF
XMb2p     vt2    pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14   $ 49 uA pull-up, slews vt2 at 4 V/us
XMg2off   g2     pc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the follower off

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
* pair 2, tap vt2
Xccp2    outp   gp2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Cbpp2    gp2    vss    16f    $ bottom plate, about 4 % of the MIM
Xrgp2    vt2    gp2    vss    sky130_fd_pr__res_high_po w=0.35 l=9.8   $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
XMvp2     vtune  gp2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6   $ 24 um, nearly the whole swing at the gate for the widest step
Xccn2    outn   gn2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Cbpn2    gn2    vss    16f    $ bottom plate, about 4 % of the MIM
Xrgn2    vt2    gn2    vss    sky130_fd_pr__res_high_po w=0.35 l=9.8   $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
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

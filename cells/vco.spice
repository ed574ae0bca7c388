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

* Magic extracts no well diodes, and LVS refuses a device that the layout
* lacks, so the p-well and deep n-well junctions are not drawn as devices.
* The extraction carries the p-well junction as a fixed 0.12 fF/um^2 from cs
* to vdd (26 fF), against the kit diode's 0.39 fF/um^2 at zero bias.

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
* Two halves with opposite plates on each node, so the tank stays symmetric
Xcfixp   outp   outn   sky130_fd_pr__cap_mim_m3_1 w=7.86 l=7.86   $ 127 fF, with its mirror centres the drawn tank's range between the corners
Xcfixn   outn   outp   sky130_fd_pr__cap_mim_m3_1 w=7.86 l=7.86   $ matches Xcfixp

* ============================================================================
* Band bank
* ============================================================================
* An off switch has its drain and source held at vb_var through large
* resistors, so its junctions are reverse biased by a voltage that does not
* follow vdd. An on switch has both ends pulled to vss by the small devices.
* bit 0
Xcbp0    outp   bp0    sky130_fd_pr__cap_mim_m3_1 w=5.10 l=5.10   $ 1 x 55 fF, larger for the share its wiring takes when off
Xcbn0    outn   bn0    sky130_fd_pr__cap_mim_m3_1 w=5.10 l=5.10   $ matches Xcbp0
XMsw0     bp0    band0  bn0    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ on resistance for bank Q about 30
XMpdp0    bp0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn0    bn0    band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp0    vb_var bp0    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
Xrbn0    vb_var bn0    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
* bit 1
Xcbp1    outp   bp1    sky130_fd_pr__cap_mim_m3_1 w=4.865 l=4.865 m=2   $ 2 x 50 fF
Xcbn1    outn   bn1    sky130_fd_pr__cap_mim_m3_1 w=4.865 l=4.865 m=2   $ matches Xcbp1
XMsw1     bp1    band1  bn1    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2   $ 2 x bit 0
XMpdp1    bp1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn1    bn1    band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp1    vb_var bp1    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
Xrbn1    vb_var bn1    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
* bit 2
Xcbp2    outp   bp2    sky130_fd_pr__cap_mim_m3_1 w=4.725 l=4.725 m=4   $ 4 x 47 fF
Xcbn2    outn   bn2    sky130_fd_pr__cap_mim_m3_1 w=4.725 l=4.725 m=4   $ matches Xcbp2
XMsw2     bp2    band2  bn2    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4   $ 4 x bit 0
XMpdp2    bp2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn2    bn2    band2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp2    vb_var bp2    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
Xrbn2    vb_var bn2    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
* bit 3
Xcbp3    outp   bp3    sky130_fd_pr__cap_mim_m3_1 w=4.66 l=4.66 m=8   $ 8 x 46 fF
Xcbn3    outn   bn3    sky130_fd_pr__cap_mim_m3_1 w=4.66 l=4.66 m=8   $ matches Xcbp3
XMsw3     bp3    band3  bn3    vss    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8   $ 8 x bit 0
XMpdp3    bp3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
XMpdn3    bn3    band3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ DC pull-down only
Xrbp3    vb_var bp3    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm
Xrbn3    vb_var bn3    vss    sky130_fd_pr__res_high_po_0p35 l=86.3     $ 100 kohm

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
XMrpass   vt1    ro     vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8   $ 21 uA, wide because ro cannot fall below about 0.45 V at ss and -40 C
Xcrc     ro     vt1    sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5   $ 3 pF Miller, splits the poles of ro and vt1
Xrf1     vt1    rfb    vss    sky130_fd_pr__res_high_po_0p35 l=151.2     $ 175 kohm
Xrf2     rfb    vss    vss    sky130_fd_pr__res_high_po_0p35 l=194.4     $ 225 kohm, vt1 at 4/3 of vb_var (1.60 V)
Xrr1     vb_var rref   vss    sky130_fd_pr__res_high_po_0p35 l=64.79     $ 75 kohm
Xrr2     rref   vss    vss    sky130_fd_pr__res_high_po_0p35 l=194.4     $ 225 kohm, compares at 0.9 V, since the loads need 1.2 V at ss and -40 C

* threshold replica
XMrep     rg     rg     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ varactor finger at 7 uA, rg 0.49 V at typical
XMrsink   rg     ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98   $ 14 uA for the replica and the tap string

* tap string
XMcn      cd     ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 2.9 uA, rises with temperature
XMcd      cd     cd     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for output resistance
XMcs      vt3s   cd     vt1    vt1    sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lifts vt3 off the replica
Xrsa     vt1    vt2s   vss    sky130_fd_pr__res_high_po_0p35 l=87.18     $ 101 kohm
Xrsb     vt2s   vt3s   vss    sky130_fd_pr__res_high_po_0p35 l=85.43     $ 99 kohm, vt2 halfway from vt3 to vt1 takes half of its shift
Xrsc     vt3s   rg     vss    sky130_fd_pr__res_high_po_0p35 l=39.17     $ 45 kohm, vt3 0.80 V at typical, 0.72 V at ss -40 C, 0.94 V at ff 125 C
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
* density, with its source on the string node, so the two gate-source
* voltages cancel. The diode's switch sits on its drain side, where its drop
* does not enter the gate-source voltage. The diode's current is taken back
* out of the string node (or put back in) by a copy of the same nfet unit,
* and the follower's current is made of the same unit, so every ratio holds
* at every corner. Repeated devices here carry mult equal to m, so the kit
* draws their mismatch for the whole width. With pc low every part of this
* is off and draws nothing.
XMpinvp   pc     pcb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum inverter
XMpinvn   pc     pcb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum inverter

* start-up timer
* PRESET's 320 ns is too short for the taps at ss and -40 C, even with vb_var
* up at en_vco. The timer holds the precharge on from en until vt1 has
* stopped ringing on the start-up pair, 0.85 to 1.6 us over the corners at
* -40 and 125 C (taps deck of the start-up bench, schematic, 2026-12-24), so
* the taps are released inside the first count window from values a few
* millivolts off. precharge alone still runs it on a restart with en held
* high.
XMsu      sr     enb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feeds the timer with en high only
Xrst      sr     st     vss    sky130_fd_pr__res_high_po_0p35 l=677.59   $ 800 kohm, with Xcst 2.4 us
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
* loop's crossover stays further below the pole at vt1. With 2 kohm vt1 rang
* at about 5 MHz for most of the precharge (SWARQ design failures, section
* 1.119).
XMra2     ro     rref   ra2s   vss    sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ lvt, so it conducts while vb_var is still rising
XMrb2     rob    rfb    rb2s   vss    sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   $ matches XMra2
Xrda     ra2s   rt2    vss    sky130_fd_pr__res_high_po_0p35 l=3.76    $ 4 kohm, a third of the pair's gm, 0.11 V at 28 uA
Xrdb     rb2s   rt2    vss    sky130_fd_pr__res_high_po_0p35 l=3.76    $ matches Xrda
XMrbs     rt2    pc     rbt    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch
XMrbt     rbt    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16   $ 56 uA, 17 times the tail for a 19 V/us Miller slew of vt1

* pfet bias from vdd, 3.1 uA a unit
XMpbn     pbs    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ the unit, long so that units match within a few percent
XMpbs     pp     pc     pbs    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMpbd     pp     pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode of the unit, wide so its copies keep their current down to 0.2 V
XMpbu     pp     pc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks pp at vdd, all units off

* vt3, nfet follower from vdd
* x3 sits only about 0.2 V below vdd at ss and 125 C, so the diode's unit
* has a wide reference of its own. A w=1 unit there gave 40 % less than its
* copy took back, which pulled vt3s 60 mV low through the string (SWARQ
* design failures, section 1.117).
XMp3n     p3s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ a unit, as XMc3n
XMp3s     pp3    pc     p3s    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMp3d     pp3    pp3    vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ V_DSAT about 0.14 V at ss 125 C
XMp3u     pp3    pc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks pp3 at vdd
XMx3p     x3     pp3    vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMp3d, into the diode
XMd3s     d3d    pcb    x3     vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drain-side switch, parts the lvt diode from x3 when off
XMd3u     d3d    pc     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks d3d at vdd, so the off diode sits at V_GS -vt3s
XMd3      d3d    x3     vt3s   vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ 0.39 uA/um like XMf3, low density and lvt for the unit's headroom at ss 125 C
XMc3n     c3s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ takes the diode's unit back out of vt3s
XMc3s     vt3s   pc     c3s    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMf3      vdd    x3     vt3    vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64   $ 16 units on 16 times the diode's width, about 1.1 mS, 40 ns on vt3's 44 pF
XMb3n     b3s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16   $ 50 uA, 16 units, since a w=5 copy ran 11 to 17 times a unit over the corners
XMb3s     vt3    pc     b3s    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ switch
XMx3off   x3     pcb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the follower off

* vt2, pfet follower to vss
XMd2      d2d    g2     vt2s   vt2s   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.5 uA/um, lvt for sink headroom at ss -40 C, long against the drain voltage it does not share with XMf2
XMd2s     d2d    pc     g2     vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drain-side switch, as XMd3s
XMd2u     d2d    pcb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks d2d at vss, as XMd3u
XMg2n     g2s    ib_vco vss    vss    sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ a unit through the diode
XMg2s     g2     pc     g2s    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMc2p     vt2s   pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ puts the diode's unit back into vt2s
* The follower's source-drain voltage is twice the diode's, which lowers its
* V_SG by 3 to 13 mV, most when hot. It is one finger short of the pull-up's
* 14 units, so its 8 % higher density gives most of that back (SWARQ design
* failures, section 1.118).
XMf2      vss    g2     vt2    vt2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13   $ 43 uA, about 0.7 mS, 17 ns on vt2's 12 pF
XMb2p     vt2    pp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 mult=14   $ 43 uA pull-up, slews vt2 at 3.6 V/us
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
* window at every corner. The varactors, bank switches and the regulator's
* pass device use wide fingers, which keeps the extracted netlist small.
* pair 1, tap vt1
Xccp1    outp   gp1    sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58   $ 189 fF coupling
Xrgp1    vt1    gp1    vss    sky130_fd_pr__res_high_po_0p35 l=4.62    $ 5 kohm bias, gate settles in about 2 ns, loads the tank with about 30 kohm
XMvp1     vtune  gp1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4   $ 64 um, about 65 % of the swing at the gate, carries the top of the lock region
Xccn1    outn   gn1    sky130_fd_pr__cap_mim_m3_1 w=9.58 l=9.58   $ 189 fF coupling
Xrgn1    vt1    gn1    vss    sky130_fd_pr__res_high_po_0p35 l=4.62    $ 5 kohm bias, gate settles in about 2 ns, loads the tank with about 30 kohm
XMvn1     vtune  gn1    vtune  vtune  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4   $ matches XMvp1
* pair 2, tap vt2
Xccp2    outp   gp2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Xrgp2    vt2    gp2    vss    sky130_fd_pr__res_high_po_0p35 l=8.9     $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
XMvp2     vtune  gp2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2   $ 24 um, nearly the whole swing at the gate for the widest step
Xccn2    outn   gn2    sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93   $ 400 fF coupling, large against the varactor
Xrgn2    vt2    gn2    vss    sky130_fd_pr__res_high_po_0p35 l=8.9     $ 10 kohm bias, gate settles in about 5 ns, loads the tank with about 16 kohm
XMvn2     vtune  gn2    vtune  vtune  sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2   $ matches XMvp2
* pair 3, tap vt3
Xccp3    outp   gp3    sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24   $ 216 fF coupling
Xrgp3    vt3    gp3    vss    sky130_fd_pr__res_high_po_0p35 l=2.05     $ 2 kohm bias, gate settles in about 4 ns against its 2 pF varactor, loads the tank with about 200 kohm
XMvp3     vtune  gp3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=23   $ 460 um, large against its coupling for about 30 % of the swing, keeps the low tap out of inversion
Xccn3    outn   gn3    sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24   $ 216 fF coupling
Xrgn3    vt3    gn3    vss    sky130_fd_pr__res_high_po_0p35 l=2.05     $ 2 kohm bias, gate settles in about 4 ns against its 2 pF varactor, loads the tank with about 200 kohm
XMvn3     vtune  gn3    vtune  vtune  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=23   $ matches XMvp3

.ends vco

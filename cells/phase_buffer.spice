* ----------------------------------------------------------------------------
* phase_buffer.spice  --  CML to CMOS lane clock driver
* ----------------------------------------------------------------------------

.subckt phase_buffer vdd vss ib inp inn out

* ============================================================================
* Mismatch
* ============================================================================
* Every repeated device carries mult equal to its m. The kit draws a device's
* mismatch once per instance and divides it by sqrt(mult), so m alone would
* give all fingers one draw, as if the device were a single finger.

* ============================================================================
* Bias
* ============================================================================
XMB     ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     w=16    l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58                 $ 50 uA diode, 0.6 mV sigma at L = 2

* ============================================================================
* Input pair
* ============================================================================
* The loads are sized for swing, not gain. The tail runs 250 uA into loads of
* half the resistance, so the load RC is halved at the same swing and the
* coupled inverters see steeper edges (0.41 V peak to peak at ga).
XRC1    vdd    cm     vss    sky130_fd_pr__res_high_po   w=0.69 l=5.75                                                           $ 3.2 kohm, 0.53 V peak to peak at 2 GHz
XRC2    vdd    co     vss    sky130_fd_pr__res_high_po   w=0.69 l=5.75   $ matches XRC1
XMC1    cm     inp    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2   $ 4 um gate on the divider, 31 uA/um at balance
XMC2    co     inn    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2   $ matches XMC1
XMC5    ctail  ib     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 m=8 mult=8   $ 5x mirror, 250 uA, 0.3 mV sigma at L = 2

* ============================================================================
* Self-biased inverters, one on each side
* ============================================================================
* Each side is AC-coupled and held at its own trip point, so the duty cycle
* tracks vdd over corners. The nfet sets the falling edge of a1, which leads
* the lane's rising edge, and its threshold moves the delay most of all
* (0.10 ps per mV), so both devices are twice the area that speed needs.
* The feedback resistor is kept near 20 kohm so that ga is within 2 mV of
* its final level 4.5 ns after start. At 51 kohm with the 98 fF capacitor the
* inverters were still settling in the measured window, and phases 2 and 3
* came out 2.5 ps later than phases 0 and 1.
XCA     co     ga            sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                                              $ 98 fF, about twice the inverter gate with its Miller part
XCB     cm     gb            sky130_fd_pr__cap_mim_m3_1  w=7    l=7      $ matches XCA
XRA     a1     ga     vss    sky130_fd_pr__res_high_po   w=0.69 l=40                                                             $ 19 kohm, wide for 0.4 % sigma
XRB     b1     gb     vss    sky130_fd_pr__res_high_po   w=0.69 l=40     $ matches XRA
XMAP    a1     ga     vdd    vdd    sky130_fd_pr__pfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58 m=2 mult=2   $ 11 um, 4.6 mV sigma
XMAN    a1     ga     fa     vss    sky130_fd_pr__nfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58              $ half the pfet, trip near vdd/2, 5.7 mV sigma
XMBP    b1     gb     hb     vdd    sky130_fd_pr__pfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58 m=2 mult=2   $ matches XMAP
XMBN    b1     gb     vss    vss    sky130_fd_pr__nfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58              $ matches XMAN

* ============================================================================
* Second inverters with a cross-coupled pair
* ============================================================================
* The weak pair makes a2 and b2 cross together, so the output edge leans on
* both sides and each side's offset counts less than it would alone.
XM2P    a2     a1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 mult=2    $ 8 um, 5.4 mV sigma, sets the rising edge of a2
XM2N    a2     a1     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58                $ half the pfet
XMDP    b2     b1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 mult=2    $ matches XM2P
XMDN    b2     b1     vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58                $ matches XM2N
XMXAP   a2     b2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58                $ a quarter of XM2P, aligns without latching
XMXAN   a2     b2     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58                $ a quarter of XM2N
XMXBP   b2     a2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XMXAP
XMXBN   b2     a2     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches XMXAN

* ============================================================================
* Driver
* ============================================================================
XM3P    a3     a2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2.5   l=0.15 ad=0.72  as=0.72  pd=5.58  ps=5.58  m=6 mult=6   $ 15 um, fan-out 2 from XM2
XM3N    a3     a2     vss    vss    sky130_fd_pr__nfet_01v8     w=1.6   l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78  m=6 mult=6   $ above half the pfet, sets the lane duty cycle with XM4N, 5.5 mV sigma
XM4P    out    a3     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4 mult=4   $ 16 um, fan-out 5 into the 0.19 pF spine and lanes, 3.8 mV sigma
XM4N    out    a3     vss    vss    sky130_fd_pr__nfet_01v8     w=1.8   l=0.15 ad=0.52  as=0.52  pd=4.18  ps=4.18  m=4 mult=4   $ below half the pfet, sets the lane duty cycle with XM3N

* ============================================================================
* Park
* ============================================================================
* A self-biased inverter sits at its trip point and draws about 0.4 mA
* whatever the bias, so with ib off the buffer would keep about 0.8 mA.
* A copy of the bias diode senses ib. While it carries no current, a footer
* cuts XMAN, so a1 rises to vdd, and a header cuts XMBP, so b1 falls to
* vss. The sides then rest at opposite rails with no crowbar current, the
* cross-coupled pair agrees with them and out is low. The cuts are 4x the
* inverters' devices, and they moved the lane delay by about 2 ps and the
* duty cycle by -0.4 % at typical. A switch in series with the feedback
* resistor was tried and not kept: its resistance follows the swing on ga,
* which moved the duty cycle by up to 2.7 %, and its capacitance on ga
* added up to 20 ps.
XMFA    fa     on     vss    vss    sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12 mult=12   $ 48 um footer of XMAN, about 10 ohm
XMHB    hb     onb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12 mult=12   $ 48 um header of XMBP, about 40 ohm
XMSN    onb    ib     vss    vss    sky130_fd_pr__nfet_01v8     w=3.2   l=2    ad=0.93  as=0.93  pd=7.98  ps=7.98                 $ a fifth of XMB, 10 uA of pull against the load
XMSP    onb    vss    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42                 $ about 1 uA load, raises onb with ib off
XMIP    on     onb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26                 $ minimum inverter
XMIN    on     onb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42                 $ minimum inverter

* ============================================================================
* Wiring
* ============================================================================
Cw_co   co     vss    4f     $ estimated 5 um met1 and the MIM bottom plate
Cw_cm   cm     vss    4f     $ estimated 5 um met1 and the MIM bottom plate
Cw_a2   a2     vss    3f     $ estimated 15 um met1 to the driver and the pair
Cw_b2   b2     vss    3f     $ estimated 15 um met1 to the pair
Cw_a3   a3     vss    4f     $ estimated 20 um met1 across the output stage
Cw_out  out    vss    4f     $ estimated 20 um met2 to the spine

.ends phase_buffer

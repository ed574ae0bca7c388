* ----------------------------------------------------------------------------
* phase_buffer.spice  --  CML to CMOS lane clock driver
* ----------------------------------------------------------------------------

.subckt phase_buffer vdd vss ib inp inn out

* ============================================================================
* Bias
* ============================================================================
XMB     ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58       $ 50 uA diode, L = 1 for matching, V_GS 0.80 V

* ============================================================================
* Input pair
* ============================================================================
* The pair is fully switched by the divider's swing and its loads are sized
* for swing, not gain. At 2 GHz the load RC still cuts the swing to about
* 0.3 V, and the coupled inverters see about 0.26 V.
XRC1    vdd    cm     vss    sky130_fd_pr__res_high_po   w=0.69 l=11.5                                                 $ 3.8 kohm, 0.47 V static swing at 125 uA
XRC2    vdd    co     vss    sky130_fd_pr__res_high_po   w=0.69 l=11.5   $ matches XRC1
XMC1    cm     inp    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2   $ 16 uA/um at balance, gm/ID 14, fully switched by 0.2 V
XMC2    co     inn    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2   $ matches XMC1
XMC5    ctail  ib     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 m=2   $ 2.5x mirror, 125 uA, sets the swing with XRC1

* ============================================================================
* Self-biased inverters, one on each side
* ============================================================================
* Each side is AC-coupled and held at its own trip point, so the duty cycle
* tracks vdd over corners. A trip offset still moves that side's edges, so
* the two sides are built alike and their edges averaged further on.
XCA     co     ga            sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                                    $ 50 fF, about twice the inverter gate with its Miller part
XCB     cm     gb            sky130_fd_pr__cap_mim_m3_1  w=5    l=5      $ matches XCA
XRA     a1     ga     vss    sky130_fd_pr__res_high_po   w=0.35 l=50                                                   $ 51 kohm, high-pass near 10 MHz with the Miller gain
XRB     b1     gb     vss    sky130_fd_pr__res_high_po   w=0.35 l=50     $ matches XRA
XMAP    a1     ga     vdd    vdd    sky130_fd_pr__pfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58       $ wide at L 0.15, trip spread and delay both low
XMAN    a1     ga     vss    vss    sky130_fd_pr__nfet_01v8     w=2.75  l=0.15 ad=0.8   as=0.8   pd=6.08  ps=6.08        $ half the pfet, trip near vdd/2, 75 uA at the trip
XMBP    b1     gb     vdd    vdd    sky130_fd_pr__pfet_01v8     w=5.5   l=0.15 ad=1.59  as=1.59  pd=11.58 ps=11.58       $ matches XMAP
XMBN    b1     gb     vss    vss    sky130_fd_pr__nfet_01v8     w=2.75  l=0.15 ad=0.8   as=0.8   pd=6.08  ps=6.08        $ matches XMAN

* ============================================================================
* Second inverters with a cross-coupled pair
* ============================================================================
* The weak pair makes a2 and b2 cross together, so the output edge is the mean
* of the two sides and each side's trip offset counts about half.
XM2P    a2     a1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ full-swing a2 from a1, fan-out 2 into XM3
XM2N    a2     a1     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ half the pfet
XMDP    b2     b1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches XM2P
XMDN    b2     b1     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XM2N
XMXAP   a2     b2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ a quarter of XM2P, aligns without latching
XMXAN   a2     b2     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58        $ a quarter of XM2N
XMXBP   b2     a2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches XMXAP
XMXBN   b2     a2     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58   $ matches XMXAN

* ============================================================================
* Driver
* ============================================================================
XM3P    a3     a2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2.5   l=0.15 ad=0.72  as=0.72  pd=5.58  ps=5.58  m=3   $ 7.5 um, fan-out 2 from XM2
XM3N    a3     a2     vss    vss    sky130_fd_pr__nfet_01v8     w=1.6   l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78  m=3   $ above half the pfet, sets the lane duty cycle with XM4N
XM4P    out    a3     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4   $ 16 um, fan-out 5 into the 0.19 pF spine and lanes
XM4N    out    a3     vss    vss    sky130_fd_pr__nfet_01v8     w=1.8   l=0.15 ad=0.52  as=0.52  pd=4.18  ps=4.18  m=4   $ below half the pfet, sets the lane duty cycle with XM3N

* ============================================================================
* Wiring
* ============================================================================
Cw_co   co     vss    3f     $ estimated 5 um met1 and the MIM bottom plate
Cw_cm   cm     vss    3f     $ estimated 5 um met1 and the MIM bottom plate
Cw_a2   a2     vss    2f     $ estimated 10 um met1 to the driver and the pair
Cw_b2   b2     vss    2f     $ estimated 10 um met1 to the pair
Cw_a3   a3     vss    3f     $ estimated 15 um met1 across the output stage
Cw_out  out    vss    4f     $ estimated 20 um met2 to the spine

.ends phase_buffer

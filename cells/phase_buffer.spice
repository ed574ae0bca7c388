* ----------------------------------------------------------------------------
* phase_buffer.spice  --  CML to CMOS lane clock driver
* ----------------------------------------------------------------------------

.subckt phase_buffer vdd vss ib inp inn out

* ============================================================================
* Bias
* ============================================================================
XMB     ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58       $ 50 uA diode, L = 1 for matching, V_GS 0.80 V

* ============================================================================
* Converter
* ============================================================================
XRC1    vdd    cm     vss    sky130_fd_pr__res_high_po   w=0.35 l=3.55                                                 $ 4.5 kohm, 0.45 V at 100 uA
XRC2    vdd    co     vss    sky130_fd_pr__res_high_po   w=0.35 l=3.55   $ matches XRC1
XMC1    cm     inp    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58        $ 3 fF input, 2x min L for offset
XMC2    co     inn    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XMC1
XMC5    ctail  ib     vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=2   $ 2x mirror, 100 uA, sets the delay at 0.35 ps per %

* ============================================================================
* Self-biased first inverter
* ============================================================================
* co is AC-coupled and the first inverter is held at its own trip point, so
* the duty cycle depends on that trip as a fraction of vdd, which tracks
* over corners, and not on the CML level. The trip offset of this inverter is the main source of
* delay mismatch between instances.
XCC     co     g1            sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5                                                  $ 24 fF, 3x the gate of the first inverter
XRF     a1     g1     vss    sky130_fd_pr__res_high_po   w=0.35 l=50                                                   $ 51 kohm, high-pass near 10 MHz with the Miller gain
XMI1P   a1     g1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ 2x min area, its trip offset sets the duty cycle
XMI1N   a1     g1     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half the pfet, trip near vdd/2

* ============================================================================
* Driver chain, fan-out about 3
* ============================================================================
XMI2P   a2     a1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58       $ 2x the first inverter, ratio trims the duty cycle
XMI2N   a2     a1     vss    vss    sky130_fd_pr__nfet_01v8     w=3.4  l=0.15 ad=0.99  as=0.99  pd=7.38  ps=7.38   $ sized with XMI2P for a 50 % duty cycle
XMI3P   a3     a2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  m=4   $ 12 um, fan-out 3
XMI3N   a3     a2     vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  m=4   $ half the pfet, fan-out 3
XMI4P   out    a3     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=6   $ 24 um, 68 ps rise into 0.2 pF at tt
XMI4N   out    a3     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=6   $ half the pfet, fan-out 3

* ============================================================================
* Wiring
* ============================================================================
Cw_co   co     vss    3f     $ estimated 5 um met1 and the MIM bottom plate
Cw_a3   a3     vss    3f     $ estimated 15 um met1 across the output stage
Cw_out  out    vss    4f     $ estimated 20 um met2 to the spine

.ends phase_buffer

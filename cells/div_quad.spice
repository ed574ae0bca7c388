* ---------------------------------------------------------------------------
* div_quad.spice   CML quadrature divide-by-2
* ---------------------------------------------------------------------------

.subckt div_quad vdd vss ib_dq clkp clkn ip in qp qn

* Every MOSFET is a single finger repeated with m, because multi-finger
* nfet_01v8_lvt at l=0.15 falls into broken bins (no current, or a fatal
* Pclm check at ff) for some widths.

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* tail mirror
xmdiode   ib_dq  ib_dq  vss    vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 12.5 uA/um at 50 uA
xrtail    ib_dq  vtail  vss            sky130_fd_pr__res_high_po w=0.35 l=10                              $ about 10.9 kohm
xctail    vtail  vss                   sky130_fd_pr__cap_mim_m3_1 w=14 l=14                               $ 0.4 pF, keeps tail ripple off ib_dq

* The clock gates are biased one lvt V_GS (a replica at 25 uA) above 0.3 V
* across a resistor, so the tails keep about 0.3 V of drain headroom at
* every corner.
xmsink    vsink  ib_dq  vss    vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of xmdiode, 25 uA
xmpdiode  vsink  vsink  vdd    vdd     sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ low overdrive for headroom
xmpout    vclk   vsink  vdd    vdd     sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 1:1 with xmpdiode, 25 uA
xmreplica vclk   vclk   vrep   vss     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA/um, near the clock-device density
xrlift    vrep   vss    vss            sky130_fd_pr__res_high_po w=0.35 l=11.5                            $ about 12.4 kohm, 0.3 V at 25 uA
xcclk     vclk   vss                   sky130_fd_pr__cap_mim_m3_1 w=14 l=14                               $ 0.4 pF decoupling

* ---------------------------------------------------------------------------
* Clock coupling
* ---------------------------------------------------------------------------

* The bottom plate (c1, met3) faces the tank, the low-impedance side.
xccp      gclkp  clkp                  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                 $ 167 fF, 8x the clock gate load
xccn      gclkn  clkn                  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                 $ 167 fF, 8x the clock gate load
xrbp      vclk   gclkp  vss            sky130_fd_pr__res_high_po w=0.35 l=19                              $ about 20 kohm, high-pass below 50 MHz
xrbn      vclk   gclkn  vss            sky130_fd_pr__res_high_po w=0.35 l=19                              $ about 20 kohm, high-pass below 50 MHz

* ---------------------------------------------------------------------------
* Master latch (I), tracks while clkp is high
* ---------------------------------------------------------------------------

xrmp      vdd    ip     vss            sky130_fd_pr__res_high_po w=2.85 l=3.3                             $ about 520 ohm, 0.47 V at 0.90 mA
xrmn      vdd    in     vss            sky130_fd_pr__res_high_po w=2.85 l=3.3                             $ about 520 ohm, 0.47 V at 0.90 mA
xmmtp     in     qn     mtrack vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 8 um, gm/ID about 10 at balance
xmmtn     ip     qp     mtrack vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 8 um, gm/ID about 10 at balance
xmmlp     in     ip     mhold  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 12 um, loop gain above 1 at half current
xmmln     ip     in     mhold  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 12 um, loop gain above 1 at half current
xmmct     mtrack gclkp  mtail  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 12 um, 38 uA/um at balance
xmmch     mhold  gclkn  mtail  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 12 um, 38 uA/um at balance
xmmtail   mtail  vtail  vss    vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=36 $ 18x xmdiode, 0.90 mA

* ---------------------------------------------------------------------------
* Slave latch (Q), tracks while clkn is high
* ---------------------------------------------------------------------------

xrsp      vdd    qp     vss            sky130_fd_pr__res_high_po w=2.85 l=3.3                             $ same as master
xrsn      vdd    qn     vss            sky130_fd_pr__res_high_po w=2.85 l=3.3                             $ same as master
xmstp     qn     ip     strack vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ same as master, I and Q loaded alike
xmstn     qp     in     strack vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ same as master, I and Q loaded alike
xmslp     qn     qp     shold  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ same as master
xmsln     qp     qn     shold  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ same as master
xmsct     strack gclkn  stail  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ same as master
xmsch     shold  gclkp  stail  vss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ same as master
xmstail   stail  vtail  vss    vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=36 $ same as master

.ends div_quad

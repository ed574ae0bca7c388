* ----------------------------------------------------------------------------
* div_cml2.spice  --  CML divide-by-2 with CMOS output
* ----------------------------------------------------------------------------
* The clock and the slave latch's output are both AC-coupled and rebiased to
* vbck, one lvt V_GS above a 0.35 V lift. At their own common mode, one
* resistor drop below vdd, the tails lose their drain headroom at ss and
* -40 C, and the converter pair has none under its pfet mirror.

.subckt div_cml2 vdd vss ib_d2 clkp clkn out

* ============================================================================
* Bias
* ============================================================================
XMB     ib_d2  ib_d2  vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58        $ 50 uA diode, gm/ID 8.9, V_GS 0.83 V

* ============================================================================
* Rebias level vbck
* ============================================================================
XMRS    vsink  ib_d2  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58        $ 25 uA
XMPD    vsink  vsink  vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58        $ low overdrive, keeps vsink well above XMRS's V_DSsat
XMPO    vbck   vsink  vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1:1 with XMPD, 25 uA into the replica
XMR     vbck   vbck   vlift  vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ 25 uA/um, above the clock pairs' 17 uA/um, so the tails keep the lift
XRL     vlift  vss    vss    sky130_fd_pr__res_high_po   w=0.35 l=13                                                   $ 13.9 kohm, 0.35 V at 25 uA

* ============================================================================
* Clock coupling
* ============================================================================
XCP     clkp   ckp           sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5                                                  $ 60 fF, 3x the clock gate side
XCN     clkn   ckn           sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5   $ matches XCP
XRP     vbck   ckp    vss    sky130_fd_pr__res_high_po   w=0.35 l=40                                                   $ 41 kohm, corner near 60 MHz
XRN     vbck   ckn    vss    sky130_fd_pr__res_high_po   w=0.35 l=40   $ matches XRP

* ============================================================================
* Master latch, tracks while clkp is high
* ============================================================================
XRM1    vdd    mp     vss    sky130_fd_pr__res_high_po   w=0.35 l=1.3                                                  $ 2.25 kohm, 0.45 V at 200 uA
XRM2    vdd    mn     vss    sky130_fd_pr__res_high_po   w=0.35 l=1.3   $ matches XRM1
XMM1    mn     sn     mtrk   vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ gm/ID 7.7 at 100 uA a side
XMM2    mp     sp     mtrk   vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XMM1
XMM3    mn     mp     mhld   vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ gm R 2.1 at balance at ff and 125 C, 1.45 with 2 um
XMM4    mp     mn     mhld   vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches XMM3
XMM5    mtrk   ckp    mtail  vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58        $ gm/ID 13 at balance, steers with 0.2 V
XMM6    mhld   ckn    mtail  vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ matches XMM5
XMM7    mtail  ib_d2  vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4   $ 4x mirror, 200 uA

* ============================================================================
* Slave latch, tracks while clkn is high
* ============================================================================
XRS1    vdd    sp     vss    sky130_fd_pr__res_high_po   w=0.35 l=1.3   $ 2.25 kohm, as the master load
XRS2    vdd    sn     vss    sky130_fd_pr__res_high_po   w=0.35 l=1.3   $ matches XRS1
XMS1    sn     mp     strk   vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the master track pair
XMS2    sp     mn     strk   vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XMS1
XMS3    sn     sp     shld   vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as the master hold pair
XMS4    sp     sn     shld   vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches XMS3
XMS5    strk   ckn    stail  vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ as the master clock pair
XMS6    shld   ckp    stail  vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ matches XMS5
XMS7    stail  ib_d2  vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4   $ 4x mirror, 200 uA, as the master tail

* ============================================================================
* CML to CMOS
* ============================================================================
* The bottom plates face the latch, the low-impedance side. At DC the
* coupled converter is exactly balanced, and with a 1:1 mirror co rested at
* the first inverter's trip point and held div1g and div_tspc at mid-rail,
* where the operating point failed source stepping at ff and -40 C. The
* mirror gives co two thirds of the diode's current, so co and div1g rest low
* until the divider runs.
XCCP    gcp    sp            sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5                                                  $ 60 fF, 20x the converter gate
XCCN    gcn    sn            sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5   $ matches XCCP
XRCP    vbck   gcp    vss    sky130_fd_pr__res_high_po   w=0.35 l=80                                                   $ 81 kohm, 9 % droop over a 500 ps half period
XRCN    vbck   gcn    vss    sky130_fd_pr__res_high_po   w=0.35 l=80   $ matches XRCP
XMC1    cm     gcp    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ low V_GS, keeps ctail near the lift at 50 uA a side
XMC2    co     gcn    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches XMC1
XMC3    cm     cm     vdd    vdd    sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58        $ mirror diode, V_SG 1.07 V at 50 uA at ss and -40 C
XMC4    co     cm     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ 2/3 of XMC3, so balanced inputs pull co low
XMC5    ctail  ib_d2  vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2   $ 2x mirror, 100 uA

* output inverters
XMI1P   ob     co     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ trip point near the middle of co's swing
XMI1N   ob     co     vss    vss    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88   $ narrow, sets the trip with XMI1P for 48 to 52 % duty at div1g
XMI2P   out    ob     vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ 2x, drives about 10 fF
XMI2N   out    ob     vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half the pfet, balanced edges into 10 fF

* ============================================================================
* Wiring
* ============================================================================
Cw_ckp  ckp    vss    6f     $ estimated 15 um met1 to two clock pairs and the MIM bottom plate
Cw_ckn  ckn    vss    6f     $ estimated 15 um met1 to two clock pairs and the MIM bottom plate
Cw_mp   mp     vss    2f     $ estimated 10 um met1
Cw_mn   mn     vss    2f     $ estimated 10 um met1
Cw_sp   sp     vss    3f     $ estimated 15 um met1 with the converter tap
Cw_sn   sn     vss    3f     $ estimated 15 um met1 with the converter tap
Cw_gcp  gcp    vss    2f     $ estimated 10 um met1 to the converter gate
Cw_gcn  gcn    vss    2f     $ estimated 10 um met1 to the converter gate
Cw_out  out    vss    2f     $ estimated 10 um met1 to the pin

.ends div_cml2

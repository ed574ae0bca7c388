* ----------------------------------------------------------------------------
* clk_div2.spice  --  TSPC divide-by-2 for the logic clocks
* ----------------------------------------------------------------------------

.subckt clk_div2 vdd vss in out

* ============================================================================
* Divide-by-2
* ============================================================================
XMp1      x      qb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min, 125 MHz clock leaves a wide margin
XMp2      a      in     x      vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches Mp1 in the stack
XMn3      a      qb     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMp4      b      in     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x min precharge
XMn5      b      a      y      vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMn6      y      in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMp7      qb     b      vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ 3x min, drives the 5 um output inverter
XMn8      qb     in     z      vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ 3x min, two-high stack against the inverter gate
XMn9      z      b      vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ matches Mn8

* ============================================================================
* Output driver
* ============================================================================
* Wide devices are split with m= and not nf=2. With nf=2 the kit's ff
* pfet_01v8 gives about 40% of the current of the same width in one finger.
XMop      out    qb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=3   $ twice the nmos
XMon      out    qb     vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=3   $ delay table, wn 1 slews 119 ps into 19 fF at ss, so 2.52 for 17 fF and margin

* wiring estimates
Cw_out    out    vss    2f     $ 10 um met1 to the cell edge

.ends clk_div2

* clk_pre on the reference in every mode
* ----------------------------------------------------------------------------
* divider_ref.sp  --  clk_pre from the reference pin to clk
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit_cells.spice

* ============================================================================
* Operating point, set by divider.py
* ============================================================================
.param supply = 1.8
.param fref   = 125e6      $ reference of the first mode run
.param m250v  = 0

* ============================================================================
* Supplies and the mode line, a static output of pll_ctrl
* ============================================================================
Vvdd     vdd      0        {supply}
Vm250    m250_src 0        {m250v}
Xbuf_250 m250_src 0 0 vdd vdd m250 sky130_fd_sc_hd__buf_2

* ============================================================================
* Reference, a pin through 50 ohm with 100 ps edges
* ============================================================================
Vref     ref_src  0        pulse(0 {supply} 1n 100p 100p {0.5/fref-100p} {1/fref})
Rref     ref_src  ref      50
Cw_ref   ref      0        15f   $ 80 um met3 from the pin

* ============================================================================
* clk_pre and its loads as in pll
* ============================================================================
Xclk     vdd 0 ref clk m250 clk_pre
Cl_clk   clk      0        15f   $ pll_ctrl clock tree input and 30 um met1

* pfd's ref input, its two buffer inverters as in the cell
Xpfd_1   ref  refa vdd 0 pfd_inv wn=0.84 wp=1.68
Xpfd_2   refa refi vdd 0 pfd_inv wn=1.68 wp=3.36
Cpfd     refi 0        12f   $ a TSPC clock input, the first delay inverter and 3 fF of wire

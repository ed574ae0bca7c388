* ----------------------------------------------------------------------------
* pll.spice  --  SWARQ top level, 4 GHz loop and quadrature outputs
* ----------------------------------------------------------------------------
* The leaf cells come from the sign-off netlist. The static codes (band,
* trim, enables, preset) are pll_ctrl's outputs, which this level takes as
* ports. The lane spines and lane inputs are outside the IP.

.subckt pll vdd vss ref en_bias en_vco en_pfd en_cp preset precharge
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ ph0 ph1 ph2 ph3 fb fbc clk wide rail vctrl
+ en_div m100 m250

* ============================================================================
* Bias
* ============================================================================
* ib_d2 feeds the divider and its dummy, two equal diodes in parallel.
Xbias    vdd vss en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en_div bias

* ============================================================================
* Detector, pump and filter
* ============================================================================
Xpfd     vdd vss en_pfd ref fb up upb dn dnb wide pfd
Xpump    vdd vss en_cp preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail m100 m250 charge_pump
Xfilter  vctrl vtune vss loop_filter

* ============================================================================
* Oscillator and tank
* ============================================================================
Xvco     vdd vss en_vco precharge ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil

* ============================================================================
* Dividers
* ============================================================================
Xquad    vdd vss ib_dq outp outn ip in qp qn div_quad
Xcml2    vdd vss ib_d2 ip in div1g div_cml2
Xdummy   vdd vss ib_d2 qp qn dummy_out div_cml2
Xtspc    vdd vss div1g fb m100 m250 div_tspc
Xfbc     vdd vss fb fbc m250 clk_pre
Xclk     vdd vss ref clk m250 clk_pre

* ============================================================================
* Phase buffers (I, Q, Ibar, Qbar)
* ============================================================================
Xph0     vdd vss ib_pb0 ip in ph0 phase_buffer
Xph1     vdd vss ib_pb1 qp qn ph1 phase_buffer
Xph2     vdd vss ib_pb2 in ip ph2 phase_buffer
Xph3     vdd vss ib_pb3 qn qp ph3 phase_buffer

* ============================================================================
* Estimated wiring between blocks
* ============================================================================
Cw_tankp  outp   vss  15f   $ 60 um met5 from the tank to div_quad
Cw_tankn  outn   vss  15f
Cw_ip     ip     vss  20f   $ 100 um met3 to div_cml2 and two buffers
Cw_in     in     vss  20f
Cw_qp     qp     vss  20f
Cw_qn     qn     vss  20f
Cw_div1g  div1g  vss   6f   $ 30 um met2
Cw_fb     fb     vss  12f   $ 60 um met2 to pfd and clk_pre
Cw_ref    ref    vss  15f   $ 80 um met3 from the pin
Cw_up     up     vss   4f   $ 20 um met1 per pump line
Cw_upb    upb    vss   4f
Cw_dn     dn     vss   4f
Cw_dnb    dnb    vss   4f
Cw_vctrl  vctrl  vss  10f   $ 50 um met2 pump to filter
Cw_vbvar  vb_var vss  20f   $ 100 um met2 bias to oscillator
Cw_ibvco  ib_vco vss  20f   $ 100 um met2 bias lines
Cw_ibdq   ib_dq  vss  20f
Cw_ibd2   ib_d2  vss  20f
Cw_ibcp   ib_cp  vss  20f

.ends pll

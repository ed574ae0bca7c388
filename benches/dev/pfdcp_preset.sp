* pfdcp_preset.sp  preset of vctrl to vdd/2
* ----------------------------------------------------------------------------
* pfdcp_preset.sp  --  preset pull of vctrl through the filter
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../build/dev/stdcells.spice
.include ../../cells/pfd.spice
.include ../../cells/charge_pump.spice
.include ../../cells/loop_filter.spice
.options method=trap num_threads=1

* ============================================================================
* Supplies, bias and codes
* ============================================================================
* en stays low and the clocks are still, so the detector holds up and dn
* low and only preset acts on vctrl. Preset rises at 100 ns.
Vdd     vdd     0       {vdd}
Vtb     vdd_tb  0       {vdd}
Rib     vdd_tb  ib_cp   51k                 $ about 20 uA into the pump's diode
Ven     en_s    0       0
Vpr     pr_s    0       pwl(0 0 100n 0 100.1n {vdd})
Vt0     t0_s    0       {vdd}
Vt2     t2_s    0       {vdd}
Xben    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xbpr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
Xbt0    t0_s  0 0 vdd_tb vdd_tb trim0  sky130_fd_sc_hd__buf_2
Xbt1    0     0 0 vdd_tb vdd_tb trim1  sky130_fd_sc_hd__buf_2
Xbt2    t2_s  0 0 vdd_tb vdd_tb trim2  sky130_fd_sc_hd__buf_2
Xbt3    0     0 0 vdd_tb vdd_tb trim3  sky130_fd_sc_hd__buf_2
Rref    0       ref     50
Rfb     0       fb      50

* ============================================================================
* Cells, vctrl starting at the bottom of the window
* ============================================================================
Xpfd    vdd 0 en ref fb up upb dn dnb wide pfd
Xcp     vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail   rail    0       2f      $ synchroniser input in pll_ctrl with its wire
Xlf     vctrl   vtune   0 loop_filter
XC3     vtune   0       sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF, estimate of the oscillator's vtune input

.ic v(vctrl)=0.45 v(xlf.nz)=0.45 v(vtune)=0.45

.control
set num_threads=1
tran 1n 10u 0 5n uic
let half = v(vdd)[0]/2
let near = half - 0.01
set near = "$&near"
meas tran v_end find v(vctrl) at=10u
meas tran t_10mv when v(vctrl)=$near rise=1
let settle = t_10mv - 100n
echo "vdd/2, vctrl at 10 us, time from preset to within 10 mV of vdd/2"
print half v_end settle
meas tran v_before find v(vctrl) at=99n
.endc
.end

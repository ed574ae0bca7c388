* pfdcp.sp  pfd, charge_pump and loop_filter transient
* ----------------------------------------------------------------------------
* pfdcp.sp  --  detector, pump and filter against stepped phase
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../build/dev/stdcells.spice
.include ../../cells/pfd.spice
.include ../../cells/charge_pump.spice
.include ../../cells/loop_filter.spice
.options method=trap num_threads=1

* ============================================================================
* Supplies and bias
* ============================================================================
* The cells run from vdd alone, so i(Vdd) is their own current. The bench
* buffers and the bias resistor run from vdd_tb.
Vdd     vdd     0       {vdd}
Vtb     vdd_tb  0       {vdd}
Rib     vdd_tb  ib_cp   51k                 $ about 20 uA into the pump's diode

* ============================================================================
* Static codes, trim 5
* ============================================================================
Ven     en_s    0       pwl(0 0 96n 0 96.1n {vdd})
Vpr     pr_s    0       pwl(0 {vdd} 96n {vdd} 96.1n 0)
Vt0     t0_s    0       {vdd}
Vt1     t1_s    0       0
Vt2     t2_s    0       {vdd}
Vt3     t3_s    0       0
Xben    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xbpr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
Xbt0    t0_s  0 0 vdd_tb vdd_tb trim0  sky130_fd_sc_hd__buf_2
Xbt1    t1_s  0 0 vdd_tb vdd_tb trim1  sky130_fd_sc_hd__buf_2
Xbt2    t2_s  0 0 vdd_tb vdd_tb trim2  sky130_fd_sc_hd__buf_2
Xbt3    t3_s  0 0 vdd_tb vdd_tb trim3  sky130_fd_sc_hd__buf_2

* ============================================================================
* Clocks through 50 ohm, 100 ps edges
* ============================================================================
* Reference edges start at 2 ns + k * 8 ns. The feedback steps through
* these offsets (fb minus ref): cycles 0-11 +1 ns with en low and preset
* high, 12-17 -1 ns, 18-23 +1 ns, 24-31 -100 ps, 32-39 +100 ps, 40-45
* -2 ns, 46-55 zero.
Vref    ref_s   0       pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rref    ref_s   ref     50
Vfb     fb_s    0       pwl(0.000n 0 3.000n 0 3.100n 1.8 7.000n 1.8 7.100n 0 11.000n 0 11.100n 1.8 
+ 15.000n 1.8 15.100n 0 19.000n 0 19.100n 1.8 23.000n 1.8 23.100n 0 27.000n 0 27.100n 1.8 
+ 31.000n 1.8 31.100n 0 35.000n 0 35.100n 1.8 39.000n 1.8 39.100n 0 43.000n 0 43.100n 1.8 
+ 47.000n 1.8 47.100n 0 51.000n 0 51.100n 1.8 55.000n 1.8 55.100n 0 59.000n 0 59.100n 1.8 
+ 63.000n 1.8 63.100n 0 67.000n 0 67.100n 1.8 71.000n 1.8 71.100n 0 75.000n 0 75.100n 1.8 
+ 79.000n 1.8 79.100n 0 83.000n 0 83.100n 1.8 87.000n 1.8 87.100n 0 91.000n 0 91.100n 1.8 
+ 95.000n 1.8 95.100n 0 97.000n 0 97.100n 1.8 101.000n 1.8 101.100n 0 105.000n 0 105.100n 1.8 
+ 109.000n 1.8 109.100n 0 113.000n 0 113.100n 1.8 117.000n 1.8 117.100n 0 121.000n 0 121.100n 1.8 
+ 125.000n 1.8 125.100n 0 129.000n 0 129.100n 1.8 133.000n 1.8 133.100n 0 137.000n 0 137.100n 1.8 
+ 141.000n 1.8 141.100n 0 147.000n 0 147.100n 1.8 151.000n 1.8 151.100n 0 155.000n 0 155.100n 1.8 
+ 159.000n 1.8 159.100n 0 163.000n 0 163.100n 1.8 167.000n 1.8 167.100n 0 171.000n 0 171.100n 1.8 
+ 175.000n 1.8 175.100n 0 179.000n 0 179.100n 1.8 183.000n 1.8 183.100n 0 187.000n 0 187.100n 1.8 
+ 191.000n 1.8 191.100n 0 193.900n 0 194.000n 1.8 197.900n 1.8 198.000n 0 201.900n 0 202.000n 1.8 
+ 205.900n 1.8 206.000n 0 209.900n 0 210.000n 1.8 213.900n 1.8 214.000n 0 217.900n 0 218.000n 1.8 
+ 221.900n 1.8 222.000n 0 225.900n 0 226.000n 1.8 229.900n 1.8 230.000n 0 233.900n 0 234.000n 1.8 
+ 237.900n 1.8 238.000n 0 241.900n 0 242.000n 1.8 245.900n 1.8 246.000n 0 249.900n 0 250.000n 1.8 
+ 253.900n 1.8 254.000n 0 258.100n 0 258.200n 1.8 262.100n 1.8 262.200n 0 266.100n 0 266.200n 1.8 
+ 270.100n 1.8 270.200n 0 274.100n 0 274.200n 1.8 278.100n 1.8 278.200n 0 282.100n 0 282.200n 1.8 
+ 286.100n 1.8 286.200n 0 290.100n 0 290.200n 1.8 294.100n 1.8 294.200n 0 298.100n 0 298.200n 1.8 
+ 302.100n 1.8 302.200n 0 306.100n 0 306.200n 1.8 310.100n 1.8 310.200n 0 314.100n 0 314.200n 1.8 
+ 318.100n 1.8 318.200n 0 320.000n 0 320.100n 1.8 324.000n 1.8 324.100n 0 328.000n 0 328.100n 1.8 
+ 332.000n 1.8 332.100n 0 336.000n 0 336.100n 1.8 340.000n 1.8 340.100n 0 344.000n 0 344.100n 1.8 
+ 348.000n 1.8 348.100n 0 352.000n 0 352.100n 1.8 356.000n 1.8 356.100n 0 360.000n 0 360.100n 1.8 
+ 364.000n 1.8 364.100n 0 370.000n 0 370.100n 1.8 374.000n 1.8 374.100n 0 378.000n 0 378.100n 1.8 
+ 382.000n 1.8 382.100n 0 386.000n 0 386.100n 1.8 390.000n 1.8 390.100n 0 394.000n 0 394.100n 1.8 
+ 398.000n 1.8 398.100n 0 402.000n 0 402.100n 1.8 406.000n 1.8 406.100n 0 410.000n 0 410.100n 1.8 
+ 414.000n 1.8 414.100n 0 418.000n 0 418.100n 1.8 422.000n 1.8 422.100n 0 426.000n 0 426.100n 1.8 
+ 430.000n 1.8 430.100n 0 434.000n 0 434.100n 1.8 438.000n 1.8 438.100n 0 442.000n 0 442.100n 1.8 
+ 446.000n 1.8 446.100n 0)
Rfb     fb_s    fb      50

* ============================================================================
* Cells
* ============================================================================
Xpfd    vdd 0 en ref fb up upb dn dnb wide pfd
Xcp     vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vpump rail 0 0 charge_pump
Crail   rail    0       2f                  $ synchroniser input in pll_ctrl with its wire
Vmeas   vpump   vctrl   0                   $ ammeter for the pump charge
Xlf     vctrl   vtune   0 loop_filter
XC3     vtune   0       sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF, estimate of the oscillator's vtune input
Xwl     wide  0 0 vdd_tb vdd_tb wide_l sky130_fd_sc_hd__inv_1  $ stands for the logic's synchroniser input

.ic v(vctrl)=0.9 v(xlf.nz)=0.9 v(vtune)=0.9

.control
set num_threads=1
tran 5p 450n

* en low holds both outputs
meas tran up_enlow max v(up) from=1n to=95n
meas tran dn_enlow max v(dn) from=1n to=95n
meas tran vc_preset find v(vctrl) at=95n

* charge and current per segment
let qp = integ(i(vmeas))
meas tran q_a find qp at=103n
meas tran q_b find qp at=143n
meas tran q_c find qp at=151n
meas tran q_d find qp at=191n
meas tran q_e find qp at=199n
meas tran q_f find qp at=255n
meas tran q_g find qp at=263n
meas tran q_h find qp at=319n
meas tran q_i find qp at=327n
meas tran q_j find qp at=367n
meas tran q_k find qp at=375n
meas tran q_l find qp at=447n
let icp_lead1 = (q_b - q_a)/(5*1n)
let icp_lag1 = (q_d - q_c)/(5*1n)
let q_lead100 = (q_f - q_e)/7
let q_lag100 = (q_h - q_g)/7
let q_lead2 = (q_j - q_i)/5
let q_zero = (q_l - q_k)/9
let icp_lead2 = q_lead2/2n
echo "mean pump current over a 1 ns offset (A), fb leading then lagging"
print icp_lead1 icp_lag1
echo "net charge per cycle (C): fb -100 ps, +100 ps, -2 ns, 0"
print q_lead100 q_lag100 q_lead2 q_zero icp_lead2

* current in the middle of a 1 ns pulse
meas tran i_up_inst find i(vmeas) at=186.9n
meas tran i_dn_inst find i(vmeas) at=137.9n

* vctrl at the segment ends
meas tran vc_a find v(vctrl) at=96.5n
meas tran vc_b find v(vctrl) at=145.9n
meas tran vc_c find v(vctrl) at=193.9n
meas tran vc_d find v(vctrl) at=449n

* pulse widths, fb +1 ns, then aligned, then fb -100 ps and +100 ps
meas tran w_up_lag1 trig v(up) val=0.9 td=180n rise=1 targ v(up) val=0.9 td=180n fall=1
meas tran w_dn_lag1 trig v(dn) val=0.9 td=180n rise=1 targ v(dn) val=0.9 td=180n fall=1
meas tran w_up_zero trig v(up) val=0.9 td=400n rise=1 targ v(up) val=0.9 td=400n fall=1
meas tran w_dn_zero trig v(dn) val=0.9 td=400n rise=1 targ v(dn) val=0.9 td=400n fall=1
meas tran w_up_lead100 trig v(up) val=0.9 td=240n rise=1 targ v(up) val=0.9 td=240n fall=1
meas tran w_dn_lead100 trig v(dn) val=0.9 td=240n rise=1 targ v(dn) val=0.9 td=240n fall=1
meas tran w_up_lag100 trig v(up) val=0.9 td=300n rise=1 targ v(up) val=0.9 td=300n fall=1
meas tran w_dn_lag100 trig v(dn) val=0.9 td=300n rise=1 targ v(dn) val=0.9 td=300n fall=1
meas tran skew_upb trig v(up) val=0.9 td=400n rise=1 targ v(upb) val=0.9 td=400n fall=1
meas tran skew_dnb trig v(dn) val=0.9 td=400n rise=1 targ v(dnb) val=0.9 td=400n fall=1
meas tran skew_upb_f trig v(up) val=0.9 td=400n fall=1 targ v(upb) val=0.9 td=400n rise=1
meas tran skew_dnb_f trig v(dn) val=0.9 td=400n fall=1 targ v(dnb) val=0.9 td=400n rise=1
meas tran up_delay trig v(ref) val=0.9 td=400n rise=1 targ v(up) val=0.9 td=400n rise=1
meas tran flag_delay trig v(ref) val=0.9 td=400n rise=1 targ v(xpfd.refd) val=0.9 td=400n rise=1

* wide, sampled late in every segment
meas tran wide_lead1 find v(wide) at=143n
meas tran wide_lag1 find v(wide) at=191n
meas tran wide_lead100_max max v(wide) from=206n to=256n
meas tran wide_lag100_max max v(wide) from=270n to=320n
meas tran wide_lead2 find v(wide) at=367n
meas tran wide_zero_max max v(wide) from=385n to=450n

* supply current of pfd and pump, aligned inputs
meas tran idd_avg avg i(vdd) from=378n to=442n
let idd_ma = -1000*idd_avg
print idd_ma

wrdata pfdcp_typical.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) v(vctrl) v(wide) i(vmeas) v(xcp.dummy)
.endc
.end

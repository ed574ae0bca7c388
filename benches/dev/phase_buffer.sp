* phase_buffer development testbench
* ----------------------------------------------------------------------------
* phase_buffer.sp  --  one phase into the spine and four lanes
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../cells/phase_buffer.spice
.include ../../build/dev/stdcells.spice
.options method=trap num_threads=1

.param fin   = 2.0e9
.param tedge = 80p
.param tper  = {1/fin}
.param vhi   = {vdd}
.param vlo   = {vdd-0.45}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd    0      {vdd}
Vlane   vdd_lane 0    {vdd}
Vss     vss    0      0

* ============================================================================
* Bias, pfet_01v8 mirror
* ============================================================================
XPR     pref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPO     ib     pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rref    pref   vss    11.5k

* ============================================================================
* CML clock, 500 ohm per side
* ============================================================================
Vckp    srcp   0      pulse({vlo} {vhi} 0 {tedge} {tedge} {tper/2-tedge} {tper}) ac 1
Vckn    srcn   0      pulse({vhi} {vlo} 0 {tedge} {tedge} {tper/2-tedge} {tper}) ac 0
Rckp    srcp   inp    500
Rckn    srcn   inn    500

* ============================================================================
* Device under test
* ============================================================================
Vmeas   vdd    vdd_dut 0
XDUT    vdd_dut vss   ib     inp    inn    out    phase_buffer

* ============================================================================
* Spine, 600 um met4 in three pi sections, 90 fF and 30 ohm
* ============================================================================
Cs0     out    vss    15f
Rs1     out    s1     10
Cs1     s1     vss    30f
Rs2     s1     s2     10
Cs2     s2     vss    30f
Rs3     s2     lane   10
Cs3     lane   vss    15f

* four lane clock inputs
XL0     lane   vss    vss    vdd_lane vdd_lane y0 sky130_fd_sc_hd__clkinv_8
XL1     lane   vss    vss    vdd_lane vdd_lane y1 sky130_fd_sc_hd__clkinv_8
XL2     lane   vss    vss    vdd_lane vdd_lane y2 sky130_fd_sc_hd__clkinv_8
XL3     lane   vss    vss    vdd_lane vdd_lane y3 sky130_fd_sc_hd__clkinv_8

* ============================================================================
* Measurement
* ============================================================================
.control
set num_threads=1
tran 2p 20n 0 5p
let vdiff = v(inp)-v(inn)
meas tran vsup  avg v(vdd) from=12n to=20n
let vmid = vsup/2
let vlow = 0.2*vsup
let vhigh = 0.8*vsup
meas tran tr1   when v(lane)=$&vmid rise=1 td=12n
meas tran tr2   when v(lane)=$&vmid rise=11 td=12n
meas tran tf1   when v(lane)=$&vmid fall=1 td=$&tr1
* Latency is chained through the internal nodes, each stage being shorter
* than one period, so no edge of the wrong cycle is picked up.
meas tran tin   when vdiff=0 rise=1 td=12n
meas tran ta1r  when v(xdut.a1)=$&vmid fall=1 td=$&tin
meas tran ta2r  when v(xdut.a2)=$&vmid rise=1 td=$&ta1r
meas tran ta3r  when v(xdut.a3)=$&vmid fall=1 td=$&ta2r
meas tran tlr   when v(lane)=$&vmid rise=1 td=$&ta3r
meas tran tinf  when vdiff=0 fall=1 td=12n
meas tran ta1f  when v(xdut.a1)=$&vmid rise=1 td=$&tinf
meas tran ta2f  when v(xdut.a2)=$&vmid fall=1 td=$&ta1f
meas tran ta3f  when v(xdut.a3)=$&vmid rise=1 td=$&ta2f
meas tran tlf   when v(lane)=$&vmid fall=1 td=$&ta3f
meas tran t20r  when v(lane)=$&vlow rise=1 td=12n
meas tran t80r  when v(lane)=$&vhigh rise=1 td=$&t20r
meas tran t80f  when v(lane)=$&vhigh fall=1 td=12n
meas tran t20f  when v(lane)=$&vlow fall=1 td=$&t80f
let trise = t80r-t20r
let tfall = t20f-t80f
let period = (tr2-tr1)/10
let fout   = 1/period
let duty   = (tf1-tr1)/period
let delay_rise = tlr-tin
let delay_fall = tlf-tinf
let delay_conv = ta1r-tin
meas tran iavg  avg i(Vmeas) from=12n to=20n
meas tran ilane avg i(Vlane) from=12n to=20n
let power_mw = iavg*vsup*1000
meas tran lmax  max v(lane) from=12n to=20n
meas tran lmin  min v(lane) from=12n to=20n
meas tran comax max v(xdut.co) from=12n to=20n
meas tran comin min v(xdut.co) from=12n to=20n
meas tran vib   avg v(ib) from=12n to=20n
print fout duty delay_rise delay_fall delay_conv trise tfall iavg power_mw ilane lmax lmin comax comin vib
* input capacitance at 2 GHz in each static state of the clock
ac lin 1 2e9 2e9
let cin_p = imag(-i(Vckp)/v(inp))/(2*pi*2e9)
print cin_p
alter @Vckp[acmag]=0
alter @Vckn[acmag]=1
ac lin 1 2e9 2e9
let cin_n = imag(-i(Vckn)/v(inn))/(2*pi*2e9)
print cin_n
.endc
.end

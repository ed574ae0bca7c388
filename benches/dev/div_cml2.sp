* div_cml2 development testbench
* ----------------------------------------------------------------------------
* div_cml2.sp  --  divider at 2 GHz with its CMOS load
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../cells/div_cml2.spice
.include ../../cells/div_tspc.spice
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
Vss     vss    0      0

* ============================================================================
* Bias, pfet_01v8 mirror
* ============================================================================
XPR     pref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPO     ib_d2  pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rref    pref   vss    11.5k

* ============================================================================
* CML clock, 500 ohm per side
* ============================================================================
Vckp    srcp   0      pulse({vlo} {vhi} 0 {tedge} {tedge} {tper/2-tedge} {tper}) ac 1
Vckn    srcn   0      pulse({vhi} {vlo} 0 {tedge} {tedge} {tper/2-tedge} {tper}) ac 0
Rckp    srcp   clkp   500
Rckn    srcn   clkn   500

* ============================================================================
* Device under test and load
* ============================================================================
Vmeas   vdd    vdd_dut 0
XDUT    vdd_dut vss   ib_d2  clkp   clkn   out    div_cml2

XLOAD   vdd    vss    out    fb     vss    vss    div_tspc

* ============================================================================
* Measurement
* ============================================================================
.control
set num_threads=1
tran 2p 40n 0 5p
meas tran vsup  avg v(vdd) from=20n to=40n
let vmid  = vsup/2
let vlow  = 0.2*vsup
let vhigh = 0.8*vsup
meas tran tr1   when v(out)=$&vmid rise=1 td=20n
meas tran tr2   when v(out)=$&vmid rise=11 td=20n
meas tran tf1   when v(out)=$&vmid fall=1 td=$&tr1
meas tran t20r  when v(out)=$&vlow rise=1 td=20n
meas tran t80r  when v(out)=$&vhigh rise=1 td=$&t20r
meas tran t80f  when v(out)=$&vhigh fall=1 td=20n
meas tran t20f  when v(out)=$&vlow fall=1 td=$&t80f
meas tran tfb1  when v(fb)=$&vmid rise=1 td=20n
meas tran tfb2  when v(fb)=$&vmid rise=2 td=20n
let period = (tr2-tr1)/10
let fout   = 1/period
let duty   = (tf1-tr1)/period
let trise  = t80r-t20r
let tfall  = t20f-t80f
let ffb    = 1/(tfb2-tfb1)
meas tran iavg  avg i(Vmeas) from=20n to=40n
let power_mw = iavg*vsup*1000
meas tran omax  max v(out) from=20n to=40n
meas tran omin  min v(out) from=20n to=40n
meas tran spmax max v(xdut.sp) from=20n to=40n
meas tran spmin min v(xdut.sp) from=20n to=40n
meas tran vib   avg v(ib_d2) from=20n to=40n
print fout duty trise tfall ffb iavg power_mw omax omin spmax spmin vib

* input capacitance at 2 GHz in each static state of the clock
ac lin 1 2e9 2e9
let cin_p = imag(-i(Vckp)/v(clkp))/(2*pi*2e9)
print cin_p
alter @Vckp[acmag]=0
alter @Vckn[acmag]=1
ac lin 1 2e9 2e9
let cin_n = imag(-i(Vckn)/v(clkn))/(2*pi*2e9)
print cin_n
.endc
.end

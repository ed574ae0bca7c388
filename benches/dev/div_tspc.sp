* ----------------------------------------------------------------------------
* div_tspc.sp  --  div_tspc ratio, delay, edges and current
* ----------------------------------------------------------------------------
* Runs at the typical corner and divides by 8 as written. Replace the header
* include with header_slow.spice or header_fast.spice for the other corners.

.include ../../build/dev/header_typical.spice
.include ../../build/dev/stdcells.spice
.include ../../cells/div_tspc.spice
.include ../../cells/clk_pre.spice
.include ../../cells/pfd.spice
.options method=trap

.param fin   = 1.0e9
.param tedge = 100p

* ============================================================================
* Supplies
* ============================================================================
Vdut      vdd_dut  0  {vdd}
Vaux      vdd_aux  0  {vdd}
Vm100     m100     0  0
Vm250     m250     0  0

* ============================================================================
* Clock sources
* ============================================================================
* The kit inverter stands in for the CMOS output of div_cml2 and gives the
* input a loaded, realistic edge.
Vclk      src      0        pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rsrc      src      drv      50
Xdrv      drv      0  0  vdd_aux  vdd_aux  in_drv  sky130_fd_sc_hd__inv_4
Vsense    in_drv   in       0

Vref      ref_src  0        pulse(0 {vdd} 1n {tedge} {tedge} {4/fin-tedge} {8/fin})
Rref      ref_src  ref      50

* ============================================================================
* Device under test and loads
* ============================================================================
Xdut      vdd_dut  0  in  fb  m100  m250  div_tspc

Xpfd      vdd_aux  0  vdd_aux  ref  fb  up  upb  dn  dnb  wide  pfd
Xfbc      vdd_aux  0  fb  fbc  m250  clk_pre
Cw_fb     fb       0        12f     $ 60 um met2 to pfd and clk_pre, as at the top level
Cfbc      fbc      0        10f     $ logic input

.control
set num_threads=1
let vh  = 0.5*@Vdut[dc]
let vlo = 0.1*@Vdut[dc]
let vhi = 0.9*@Vdut[dc]

* operating range
foreach fghz 0.9 1.0 1.1 1.2
  alterparam fin = {$fghz*1e9}
  reset
  let period = 1e-9/$fghz
  let tstop  = 56*period
  tran 2p $&tstop
  meas tran t3   when v(fb)=$&vh rise=3
  meas tran t4   when v(fb)=$&vh rise=4
  meas tran t5   when v(fb)=$&vh rise=5
  let tpre = t4 - 2*period
  meas tran tf3  when v(fb)=$&vh  fall=1 from=$&t3
  meas tran tin  when v(in)=$&vh  rise=last to=$&t4
  meas tran tr10 when v(fb)=$&vlo rise=1 from=$&tpre
  meas tran tr90 when v(fb)=$&vhi rise=1 from=$&tpre
  meas tran tf90 when v(fb)=$&vhi fall=1 from=$&t4
  meas tran tf10 when v(fb)=$&vlo fall=1 from=$&t4
  meas tran tan  when v(xdut.an)=$&vh rise=2
  meas tran tinq when v(in)=$&vh  rise=last to=$&tan
  meas tran idut avg i(Vdut) from=$&t3 to=$&t5
  let ipos = i(Vsense)*(i(Vsense) gt 0)
  meas tran qin integ ipos from=$&t3 to=$&t5
  let ratio = (t5-t3)/(2*period)
  let duty  = (tf3-t3)/(t4-t3)
  let delay = t4-tin
  let ripple = tan-tinq
  let trise = tr90-tr10
  let tfall = tf10-tf90
  let cin   = qin/(16*@Vdut[dc])
  let iua   = -idut*1e6
  echo "fin_ghz $fghz"
  print ratio duty delay ripple trise tfall iua cin
end

* upper limit
foreach fghz 1.6 2.0 2.4 2.8
  alterparam fin = {$fghz*1e9}
  reset
  let period = 1e-9/$fghz
  let tstop  = 48*period
  tran 1p $&tstop
  meas tran t3  when v(fb)=$&vh rise=3
  meas tran t4  when v(fb)=$&vh rise=4
  meas tran t5  when v(fb)=$&vh rise=5
  meas tran tin when v(in)=$&vh rise=last to=$&t4
  meas tran vmin min v(fb) from=$&t3 to=$&t5
  meas tran vmax max v(fb) from=$&t3 to=$&t5
  let ratio = (t5-t3)/(2*period)
  let delay = t4-tin
  echo "fmax_ghz $fghz"
  print ratio delay vmin vmax
end
.endc
.end

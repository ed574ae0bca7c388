* ----------------------------------------------------------------------------
* clk_pre.sp  --  clk_pre ratio, delay, edges and current
* ----------------------------------------------------------------------------
* Runs at the typical corner and divides by 2 as written. Replace the header
* include with header_slow.spice or header_fast.spice for the other corners.

.include ../../build/dev/header_typical.spice
.include ../../cells/clk_pre.spice
.options method=trap

.param fin   = 125e6
.param tedge = 100p

* ============================================================================
* Supplies
* ============================================================================
Vdut      vdd_dut  0  {vdd}
Vm250     m250     0  0

* ============================================================================
* Clock source
* ============================================================================
* The reference pin drives clk_pre through 50 ohm, the worse of its two
* uses (fb edges are about 60 ps).
Vclk      src      0        pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rsrc      src      in_src   50
Vsense    in_src   in       0

* ============================================================================
* Device under test and load
* ============================================================================
* The logic input is not drawn yet, so an estimate stands in for it.
Xdut      vdd_dut  0  in  out  m250  clk_pre
Clogic    out      0        10f     $ logic clock input
Cw_out    out      0        5f      $ 30 um met1 to the logic

.control
set num_threads=1
let vh  = 0.5*@Vdut[dc]
let vlo = 0.1*@Vdut[dc]
let vhi = 0.9*@Vdut[dc]

* operating point
foreach fmhz 125
  alterparam fin = {$fmhz*1e6}
  reset
  let period = 1e-6/$fmhz
  let tstop  = 10*period
  tran 5p $&tstop
  meas tran t2   when v(out)=$&vh rise=2
  meas tran t3   when v(out)=$&vh rise=3
  meas tran t4   when v(out)=$&vh rise=4
  let tpre = t3 - period
  meas tran tf2  when v(out)=$&vh  fall=1 from=$&t2
  meas tran tin  when v(in)=$&vh   rise=last to=$&t3
  meas tran tr10 when v(out)=$&vlo rise=1 from=$&tpre
  meas tran tr90 when v(out)=$&vhi rise=1 from=$&tpre
  meas tran tf90 when v(out)=$&vhi fall=1 from=$&t3
  meas tran tf10 when v(out)=$&vlo fall=1 from=$&t3
  let thigh = tf2 + 0.1*period
  let tlow  = t3 - 0.1*period
  meas tran vlowmax max v(out) from=$&thigh to=$&tlow
  meas tran idut avg i(Vdut) from=$&t2 to=$&t4
  let ipos = i(Vsense)*(i(Vsense) gt 0)
  meas tran qin integ ipos from=$&t2 to=$&t4
  let ratio = (t4-t2)/(2*period)
  let duty  = (tf2-t2)/(t3-t2)
  let delay = t3-tin
  let trise = tr90-tr10
  let tfall = tf10-tf90
  let cin   = qin/(4*@Vdut[dc])
  let iua   = -idut*1e6
  echo "fin_mhz $fmhz"
  print ratio duty delay trise tfall vlowmax iua cin
end

* upper limit
foreach fghz 1.0 2.0 3.0
  alterparam fin = {$fghz*1e9}
  alterparam tedge = {0.2/($fghz*1e9)}
  reset
  let period = 1e-9/$fghz
  let tstop  = 12*period
  tran 1p $&tstop
  meas tran t2  when v(out)=$&vh rise=2
  meas tran t4  when v(out)=$&vh rise=4
  meas tran vmin min v(out) from=$&t2 to=$&t4
  meas tran vmax max v(out) from=$&t2 to=$&t4
  let ratio = (t4-t2)/(2*period)
  echo "fmax_ghz $fghz"
  print ratio vmin vmax
end
.endc
.end

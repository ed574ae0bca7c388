* pfdcp_dc.sp  charge pump currents against a held vctrl
* ----------------------------------------------------------------------------
* pfdcp_dc.sp  --  pump current, trim and compliance sweep
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../build/dev/stdcells.spice
.include ../../cells/charge_pump.spice
.options method=trap num_threads=1

* ============================================================================
* Supply, bias and codes
* ============================================================================
Vdd     vdd     0       {vdd}
Rib     vdd     ib_cp   51k                 $ about 20 uA into the diode

Ven     en_s    0       {vdd}
Vpr     pr_s    0       0
Vt0     t0_s    0       {vdd}
Vt1     t1_s    0       0
Vt2     t2_s    0       {vdd}
Vt3     t3_s    0       0
Vup     up_s    0       {vdd}
Vdn     dn_s    0       0
Xben    en_s  0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
Xbpr    pr_s  0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xbt0    t0_s  0 0 vdd vdd trim0  sky130_fd_sc_hd__buf_2
Xbt1    t1_s  0 0 vdd vdd trim1  sky130_fd_sc_hd__buf_2
Xbt2    t2_s  0 0 vdd vdd trim2  sky130_fd_sc_hd__buf_2
Xbt3    t3_s  0 0 vdd vdd trim3  sky130_fd_sc_hd__buf_2

* complements through an inverter pair of buffers keep the levels clean
Xbup    up_s  0 0 vdd vdd up     sky130_fd_sc_hd__buf_2
Xbdn    dn_s  0 0 vdd vdd dn     sky130_fd_sc_hd__buf_2
Xiup    up    0 0 vdd vdd upb    sky130_fd_sc_hd__inv_2
Xidn    dn    0 0 vdd vdd dnb    sky130_fd_sc_hd__inv_2

* ============================================================================
* Pump with vctrl held
* ============================================================================
Xcp     vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Crail   rail    0       2f      $ synchroniser input in pll_ctrl with its wire
Vhold   vctrl   0       0.9

.control
set num_threads=1
op
print v(ib_cp) v(xcp.vr) v(xcp.d1) v(xcp.d2) v(xcp.rg) v(xcp.pd) v(xcp.nd) v(xcp.xp) v(xcp.xn)
let vsup = v(vdd)
set high = "$&vsup"
let vmid = vsup/2
let vhi = vsup - 0.45
set mid = "$&vmid"
set top = "$&vhi"

* trim 0, 5 and 15, up alone then down alone
foreach code 0 5 15
  if $code = 0
    alter vt0 dc=0
    alter vt2 dc=0
  end
  if $code = 5
    alter vt0 dc=$high
    alter vt2 dc=$high
  end
  if $code = 15
    alter vt0 dc=$high
    alter vt1 dc=$high
    alter vt2 dc=$high
    alter vt3 dc=$high
  end
  alter vup dc=$high
  alter vdn dc=0
  dc vhold 0.3 1.5 0.025
  let cur_up = i(vhold)
  meas dc up_lo find cur_up at=0.45
  meas dc up_mid find cur_up at=$mid
  meas dc up_hi find cur_up at=$top
  set u1 = "$&up_lo"
  set u2 = "$&up_mid"
  set u3 = "$&up_hi"
  alter vup dc=0
  alter vdn dc=$high
  dc vhold 0.3 1.5 0.025
  let cur_dn = -i(vhold)
  meas dc dn_lo find cur_dn at=0.45
  meas dc dn_mid find cur_dn at=$mid
  meas dc dn_hi find cur_dn at=$top
  let up_lo = $u1
  let up_mid = $u2
  let up_hi = $u3
  let win_up_lo = 100*(up_lo - up_mid)/up_mid
  let win_up_hi = 100*(up_hi - up_mid)/up_mid
  let win_dn_lo = 100*(dn_lo - dn_mid)/dn_mid
  let win_dn_hi = 100*(dn_hi - dn_mid)/dn_mid
  let mm_lo = 100*(up_lo - dn_lo)/dn_mid
  let mm_mid = 100*(up_mid - dn_mid)/dn_mid
  let mm_hi = 100*(up_hi - dn_hi)/dn_mid
  echo "trim $code  up uA at 0.45 0.9 vdd-0.45"
  print 1e6*up_lo 1e6*up_mid 1e6*up_hi
  echo "trim $code  down uA"
  print 1e6*dn_lo 1e6*dn_mid 1e6*dn_hi
  echo "trim $code  window % against mid, up then down"
  print win_up_lo win_up_hi win_dn_lo win_dn_hi
  echo "trim $code  mismatch (up-dn)/I % at 0.45 0.9 vdd-0.45"
  print mm_lo mm_mid mm_hi
end

* preset high with up on, the pump must stay off and vctrl sees the tap
alter vpr dc=$high
alter vup dc=$high
alter vdn dc=0
dc vhold 0.3 1.5 0.025
let cur_pr = i(vhold)
meas dc pr_mid find cur_pr at=$mid
meas dc pr_lo find cur_pr at=0.45
meas dc v_zero when cur_pr=0
let r_preset = (0.45 - $mid)/(-pr_lo)
echo "preset high: current at mid (A), tap voltage (V), tap resistance (ohm)"
print pr_mid v_zero r_preset

* en low, the pump must carry no current
alter vpr dc=0
alter ven dc=0
dc vhold 0.3 1.5 0.025
let cur_off = abs(i(vhold))
meas dc off_max max cur_off
.endc
.end

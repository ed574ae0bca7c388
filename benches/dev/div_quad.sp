* div_quad development testbench
* ---------------------------------------------------------------------------
* div_quad.sp   div_quad driven from the tank, with its loads
* ---------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../cells/div_quad.spice
.options method=trap

.param fin=4.0g
.param amp=0.4
.param rtank=250

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

* vdq feeds div_quad alone, so idd leaves out the 50 uA taken on ib_dq
vdq      vdd_dq  0  {vdd}
vbench   vdd     0  {vdd}

* ib_dq from a pfet_01v8 mirror, as the bias cell delivers it
iref     pref    0       50u
xmpref   pref    pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpib    ib_dq   pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* ---------------------------------------------------------------------------
* Tank stand-in
* ---------------------------------------------------------------------------

* half the tank's 500 ohm differential R_p on each side

vtp      tankp   0  sin({vdd} {amp}  {fin} 0 0 0)
vtn      tankn   0  sin({vdd} {-amp} {fin} 0 0 0)
rtp      tankp   senp  {rtank}
rtn      tankn   senn  {rtank}
vsenp    senp    clkp  0
vsenn    senn    clkn  0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut     vdd_dq  0  ib_dq  clkp  clkn  ip  in  qp  qn  div_quad

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

.include ../../cells/div_cml2.spice

* ib_d2 for each div_cml2 from its own pfet_01v8 mirror leg
xmpd2i   ib_d2i  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpd2q   ib_d2q  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* real and dummy div_cml2, each out with a 10 fF div_tspc input estimate
xd2i     vdd  0  ib_d2i  ip  in  d2out_i  div_cml2
xd2q     vdd  0  ib_d2q  qp  qn  d2out_q  div_cml2
cd2i     d2out_i  0  10f
cd2q     d2out_q  0  10f

.include ../../cells/phase_buffer.spice
.include ../../build/dev/stdcells.spice

* one met4 spine, 90 fF and 30 ohm in three pi sections, to four lane inputs
.subckt lane_spine vss vdd_lane in
cs0      in    vss  15f
rs1      in    n1   10
cs1      n1    vss  30f
rs2      n1    n2   10
cs2      n2    vss  30f
rs3      n2    far  10
cs3      far   vss  15f
xlane0   far  vss  vss  vdd_lane  vdd_lane  y0  sky130_fd_sc_hd__clkinv_8
xlane1   far  vss  vss  vdd_lane  vdd_lane  y1  sky130_fd_sc_hd__clkinv_8
xlane2   far  vss  vss  vdd_lane  vdd_lane  y2  sky130_fd_sc_hd__clkinv_8
xlane3   far  vss  vss  vdd_lane  vdd_lane  y3  sky130_fd_sc_hd__clkinv_8
.ends lane_spine

vlane    vdd_lane  0  {vdd}

xmppb0   ib_pb0  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmppb1   ib_pb1  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmppb2   ib_pb2  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmppb3   ib_pb3  pref    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

xpb0     vdd  0  ib_pb0  ip  in  ph0  phase_buffer
xpb1     vdd  0  ib_pb1  qp  qn  ph1  phase_buffer
xpb2     vdd  0  ib_pb2  in  ip  ph2  phase_buffer
xpb3     vdd  0  ib_pb3  qn  qp  ph3  phase_buffer
xsp0     0  vdd_lane  ph0  lane_spine
xsp1     0  vdd_lane  ph1  lane_spine
xsp2     0  vdd_lane  ph2  lane_spine
xsp3     0  vdd_lane  ph3  lane_spine

* top-level routing from div_quad to its loads, as estimated in pll.spice
cwip     ip  0  20f
cwin     in  0  20f
cwqp     qp  0  20f
cwqn     qn  0  20f

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
option seed=1
foreach anow 0.4 0.25
foreach fnow 3.6e9 3.9e9 4.0e9 4.1e9 4.6e9
  alterparam fin=$fnow
  alterparam amp=$anow
  reset
  tran 1p 10n 0 5p

  * divide ratio and I-to-Q delay
  let idiff = v(ip) - v(in)
  let qdiff = v(qp) - v(qn)
  meas tran t_ia when idiff=0 rise=2 td=5n
  meas tran t_ib when idiff=0 rise=8 td=5n
  meas tran t_q  when qdiff=0 rise=1 td=$&t_ia
  let fout_ghz = 6e-9 / (t_ib - t_ia)
  let ratio    = 2 * fout_ghz / ($fnow * 1e-9)
  let iq_ps    = (t_q - t_ia) * 1e12
  let iq_deg   = iq_ps * 1e-12 * fout_ghz * 1e9 * 360

  * output levels
  meas tran ip_max max v(ip) from=5n to=10n
  meas tran ip_min min v(ip) from=5n to=10n
  meas tran in_min min v(in) from=5n to=10n
  meas tran qp_max max v(qp) from=5n to=10n
  meas tran qp_min min v(qp) from=5n to=10n
  meas tran ip_avg avg v(ip) from=5n to=10n
  meas tran qp_avg avg v(qp) from=5n to=10n
  let iswing = ip_max - ip_min
  let qswing = qp_max - qp_min

  * supply current and bias points
  meas tran idd   avg i(vdq)          from=5n to=10n
  meas tran vtail avg v(xdut.mtail)   from=5n to=10n
  meas tran vbias avg v(xdut.vclk)    from=5n to=10n
  meas tran vib   avg v(ib_dq)        from=5n to=10n
  let idd_ma = -1e3 * idd

  * The input capacitance is the clkp current projected on dv/dt over
  * whole cycles, so the in-phase (resistive) part drops out.
  let slope    = deriv(v(clkp))
  let power_in = i(vsenp) * slope
  let slope_sq = slope * slope
  meas tran work integ power_in from=5n to=10n
  meas tran norm integ slope_sq from=5n to=10n
  let cin_ff = 1e15 * work / norm

  set verdict = fail
  if abs(ratio - 1) < 1e-3
    if iswing > 0.35
      if qswing > 0.35
        set verdict = pass
      end
    end
  end
  echo RESULT $verdict fin=$fnow amp=$anow fout_ghz=$&fout_ghz ratio=$&ratio iq_ps=$&iq_ps iq_deg=$&iq_deg
  echo RESULT   iswing=$&iswing qswing=$&qswing ip_max=$&ip_max ip_min=$&ip_min in_min=$&in_min qp_min=$&qp_min ip_avg=$&ip_avg qp_avg=$&qp_avg
  echo RESULT   idd_ma=$&idd_ma cin_ff=$&cin_ff vtail=$&vtail vbias=$&vbias vib=$&vib
  destroy all
end
end
.endc

.end

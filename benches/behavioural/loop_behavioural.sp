* SWARQ behavioural loop (development deck, no transistors)

* ---------------------------------------------------------------------------
* loop_behavioural.sp   Behavioural loop for filter sizing
* ---------------------------------------------------------------------------

.param vdd      = 1.8
.param fref     = 125e6
.param ndiv     = 32
.param fnom     = {fref*ndiv}
.param kvco     = 140e6
.param foffset  = 0
.param icp      = 470e-6
.param c3       = 0.40p
.param tstart   = 5.3n
.param tstop    = 2u

* reference through 50 ohm, 100 ps edges
Vref refsrc 0 pulse(0 {vdd} {tstart} 100p 100p {0.5/fref-100p} {1/fref})
Rref refsrc ref 50
Cref ref 0 10f

* phase detector
* the detector is held in reset until just before the first reference edge
Ven   en 0 pwl(0 0 {tstart-2n} 0 {tstart-1.9n} {vdd})
aref  [ref fb en] [refd fbd end] adc
.model adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
aup   one refd zero reset up upb dff
adn   one fbd  zero reset dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
arst  [up dn] both and2
.model and2 d_and(rise_delay=200p fall_delay=10p)
aoff  end off inv
.model inv d_inverter(rise_delay=10p fall_delay=10p)
ares  [both off] reset or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
aone  one pullup
azero zero pulldown
.model pulldown d_pulldown
.model pullup d_pullup
aout  [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* charge pump
Gpump 0 vctrl value={icp*(v(upa)-v(dna))/vdd}

* loop filter, section 4 values
R1 vctrl n1 9.5k
C1 n1 0 24p
C2 vctrl 0 1.0p
R3 vctrl vtune 4k
C3 vtune 0 {c3}

* oscillator excess phase in VCO cycles
Gvco 0 excess value={1e-9*(foffset + kvco*(v(vtune)-0.9))}
Cvco excess 0 1n
Rvco excess 0 1e15

* divider by 32 on the total phase
Bfb fb 0 v={vdd/2*(1+tanh(30*sin(2*pi*(fnom/ndiv*time + v(excess)/ndiv))))}

.ic v(vctrl)=0.9 v(n1)=0.9 v(vtune)=0.9 v(excess)=8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 10p 1u 0 20p uic
wrdata loop_behavioural.dat v(ref) v(fb) v(vtune)
quit
.endc
.end

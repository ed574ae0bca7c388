* ----------------------------------------------------------------------------
* loop_filter.spice  --  third-order passive loop filter
* ----------------------------------------------------------------------------
* C3 is the oscillator's own vtune input and is not placed here. The MIM
* bottom plate (c1) goes on vss. The high-poly resistors use w = 1.41, the
* same width as the pump's reference resistor, so that I_CP * R1 tracks.

.subckt loop_filter vctrl vtune vss

* zero resistor and integrating capacitor
XR1     vctrl  nz     vss    sky130_fd_pr__res_high_po w=1.41 l=40.04      $ 9.50 kohm at tt, 230.3 ohm/um
XC1     nz     vss           sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=12 $ 12 x 2.00 pF = 24.0 pF

* ripple capacitor
XC2     vctrl  vss           sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21    $ 1.00 pF

* third pole resistor
XR3     vctrl  vtune  vss    sky130_fd_pr__res_high_po w=1.41 l=16.16      $ 4.00 kohm at tt

* wiring
Cw_nz   nz     vss    10f    $ estimated 60 um met3 across the C1 array
Cw_vt   vtune  vss    8f     $ estimated 50 um met2 to the oscillator

.ends loop_filter

* ----------------------------------------------------------------------------
* loop_filter.spice  --  third-order passive loop filter
* ----------------------------------------------------------------------------
* C3 is the oscillator's own vtune input and is not placed here. It is 2 to
* 4 pF, larger than any ripple capacitor the margin allows, so C2 is small and
* R3 only separates the two. The values were solved with loopsim on the
* measured tuning, vtune admittance and pump at the three corners. The MIM
* bottom plate (c1) goes on vss. R1 uses w = 1.41, the same width as the
* pump's reference resistor, so that I_CP * R1 tracks.

.subckt loop_filter vctrl vtune vss

* zero resistor and integrating capacitor
XR1     vctrl  nz     vss    sky130_fd_pr__res_high_po w=1.41 l=26.17      $ 6.30 kohm at tt, 230.3 ohm/um and 278 ohm of heads
XC1     nz     vss           sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=42 $ 42 x 2.00 pF = 84.0 pF, the phase margin at the window's low end

* ripple capacitor
XC2     vctrl  vss           sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7        $ 0.09 pF, the vtune load does the rest

* third pole resistor
XR3     vctrl  vtune  vss    sky130_fd_pr__res_high_po w=5.73 l=1.0        $ 128 ohm at tt, keeps the vtune load close to vctrl

* wiring
Cw_nz   nz     vss    12f    $ estimated 70 um met3 across the C1 array
Cw_vt   vtune  vss    8f     $ estimated 50 um met2 to the oscillator

.ends loop_filter

* pfdcp_filter.sp  loop filter element values
* ----------------------------------------------------------------------------
* pfdcp_filter.sp  --  loop filter resistor and capacitor check
* ----------------------------------------------------------------------------

.include ../../build/dev/header_typical.spice
.include ../../cells/loop_filter.spice
.options method=trap num_threads=1

* ============================================================================
* R3 through the cell, vctrl to vtune at DC
* ============================================================================
Vr3     a3      0       dc 1 ac 0
Xlf3    a3      b3      0 loop_filter
Vb3     b3      0       0

* ============================================================================
* R1 and the pump's Rref as drawn in the cells
* ============================================================================
Vr1     a1      0       1
XR1     a1      b1      0 sky130_fd_pr__res_high_po w=1.41 l=40.04
Vb1     b1      0       0
Vrr     ar      0       1
XRref   ar      br      0 sky130_fd_pr__res_high_po w=1.41 l=36.62
Vbr     br      0       0

* ============================================================================
* Capacitance at vctrl with vtune open
* ============================================================================
Vac     ac      0       dc 0 ac 1
Xlfc    ac      tn      0 loop_filter

.control
set num_threads=1
op
let r3 = 1/i(vb3)
let r1 = 1/i(vb1)
let rref = 1/i(vbr)
print r1 r3 rref
ac lin 2 1k 2k
let ctot = abs(imag(i(vac)))/(2*pi*frequency)
print ctot
.endc
.end

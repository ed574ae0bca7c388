* ----------------------------------------------------------------------------
* coil.spice  --  centre-tapped tank inductor, pi model
* ----------------------------------------------------------------------------
* The PDK has no inductor, so the coil is ideal L, R and C. The two 1.0 nH
* halves are uncoupled, giving 2.0 nH from p to n. The series resistance sets
* Q = 10 at 4.0 GHz: wL = 2*pi*4e9*2e-9 = 50.3 ohm differential, so 5.03 ohm
* in all and 2.51 ohm a half. This is R_p = Q^2 * R_s = 503 ohm across the
* tank near 4 GHz.

.subckt coil p n ct vss

* series branch
Lp      p    xp    1.0n
Rp      xp   ct    2.51
Ln      n    xn    1.0n
Rn      xn   ct    2.51

* coil to substrate, about 30 fF at each end and 10 fF at the tap
Cp      p    vss   30f
Cn      n    vss   30f
Cct     ct   vss   10f

.ends coil

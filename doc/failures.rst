=====================
SWARQ design failures
=====================

1 Failures met in design
========================

Each design failure met while the blocks were built is kept below with its
cause and its fix. The runs named are schematic (transistor) runs unless a
note says otherwise.

1.1 Quadrature divider did not start at slow with a small clock
---------------------------------------------------------------

With a 10 um clock pair, an 8 um latch pair and 150 fF coupling, div_quad
never divided at the slow corner with 0.25 V per side (0.03 V of swing). The
latch loop gain was below one at half current, so the balanced state was
stable. The latch pair was made 12 um against the 8 um track pair, so the
divider self-oscillates without a clock, and the clock pair and coupling were
resized to 12 um and 167 fF.

1.2 Multi-finger devices simulate wrongly
-----------------------------------------

nfet_01v8_lvt at l = 0.15 with nf = 2 or 4 gave a non-positive Pclm at the
fast corner, almost no current, or about half the current per um. pfet_01v8
with nf = 2 gave about 40 % of the current of the same width in single
fingers at the fast corner. The model bin appears to be chosen by total width
while the card is evaluated per finger. Wide devices are split into single
fingers repeated with m= on the kit device.

1.3 Kit parasitic diodes stall the transient
--------------------------------------------

The deep n-well junction diodes (pw2dn and ps2dn) carry a series resistance
of about 1e-9 ohm per unit area, which leaves the matrix near singular. With
them the oscillator took 16 Newton iterations a time step instead of 3, and
some transients stopped with timestep-too-small. The deep n-well now has its
own node behind an estimated 200 ohm tap resistance, and the vco and loop
benches set the two diode models' rs to zero with altermod, which removes the
internal node and nothing else.

1.4 Reset pulse too long in the detector
----------------------------------------

The reset pulse was 340 to 400 ps because the output buffers and two
L = 0.3 inverters sat inside the reset loop. The reset NOR now taps the flop
nodes through a single inverter, which gives 221 ps at typical.

1.5 Phase flag saw the dead-zone pulses
---------------------------------------

wide flagged offsets of 100 ps because its sampling chain counted from the
buffered input, 0.62 ns, while up rises 0.27 ns after the pin. Six L = 0.45
inverters set the sample at 0.81 ns.

1.6 Pump gave no current after enable
-------------------------------------

The pump gave no down current for about 60 ns after en rose, because its
reference was off while en was low and the 2.8 pF PMOS gate line settled
slowly. The reference and its divider now run whenever en or preset is high,
and the top level enables the pump ahead of the detector.

1.7 Preset settled too slowly
-----------------------------

Preset through the 40 kohm ladder tap took 5.6 us to settle. A 2 x 4 kohm
divider of its own, on only during preset, gives 0.85 us.

1.8 Bias buffer input pair in triode
------------------------------------

pfet_01v8 has a threshold of about 1.0 V, so an NMOS-input buffer with
pfet_01v8 loads had its input pair in triode and a 35 mV offset. The loads
and the pass device are pfet_01v8_lvt.

1.9 vb_var followed the supply
------------------------------

The output conductance of the reference device with vdd - 1.2 V across it
gave 0.0205 V/V at slow. The reference was moved to 1.0 V with a buffer gain
of 1.2, which gives 0.0144 V/V.

1.10 vb_var drifted with temperature
------------------------------------

A plain base-emitter voltage plus I R drifted -44 mV from -40 to 125 C,
because the core current rises less than proportionally with temperature.
The base-emitter voltage is scaled to 0.80 by a divider, which leaves a
3.6 mV span.

1.11 Bias mirror overshoot at start-up
--------------------------------------

L = 4 output units put about 20 pF on the mirror gate, and the kick device
overshot by up to four times with a 0.4 us tail. The units are W/L 8/2 and
the kick device W/L 0.42/1.

1.12 Glitch on fb from the retiming flop
----------------------------------------

The plain TSPC output stage of the retiming flop pulled its node low on every
clock edge while D was held, which put a 0.28 V bump on fb in each low half.
A third series NMOS gated by the delayed input removes it (below 1 mV).

1.13 Band map read before the varactor bias settled
---------------------------------------------------

A first loop bench stepped the band code and the control voltage inside one
transient. The varactor gates are biased through 40 kohm, about 16 ns with
their capacitance, and the off bank nodes through 100 kohm, so the map read
K_VCO as 48 MHz/V instead of about 190 MHz/V and the bands 20 MHz high. Each
map point now starts from its own operating point, in one ngspice process.

1.14 Behavioural detector started with DN set
---------------------------------------------

In the behavioural loop the detector flops started with DN high, and the
ideal pump drove vctrl to -2.5 V before the first reference edge, so the loop
slipped cycles. The detector is held in reset until just before the first
reference edge, as the transistor loop bench does with en_pfd.

1.15 Second divider did not toggle
----------------------------------

Source followers ahead of the clock pairs of div_cml2 cost a low-threshold
V_GS with body effect twice and left the tails at 0.23 to 0.29 V, so the latch
swing was 70 mV. The clock is AC-coupled through 60 fF MIM capacitors and
rebiased one low-threshold V_GS below vdd from a replica.

1.16 Phase buffer duty cycle drifted over corners
-------------------------------------------------

A mirror-load converter DC-coupled into an inverter set the duty cycle by the
inverter's trip point (47.3, 50.4 and 53.0 % at slow, typical and fast). A
resistor-loaded pair now drives the first inverter through a coupling
capacitor, and that inverter is biased at its own trip point.

1.17 Phase buffer output inverted
---------------------------------

The converter pair's gates were swapped, so the edge of the opposite half
cycle was measured and a 534 ps delay was misread. The gates were swapped
back, and the delay is now followed through the internal nodes.

1.18 Phase buffer delay spread under mismatch
---------------------------------------------

With the kit's mismatch on, the delay of one phase_buffer spreads by about
4.6 ps sigma (3.3 degrees at 2 GHz for one buffer, 4.7 degrees for a pair), set by the tail current
(0.35 ps per 1 % of ib) and the trip point of the first inverter (0.25 ps per
mV). Doubling the first inverter and lengthening the mirror gave 4.2 ps. This
is open and stands in signoff/pending with the quadrature row.

1.19 Tank kick by initial condition
-----------------------------------

An .ic of 100 mV across the tank forced about 40 mA through the coil in the
operating point, and some vco bench points stopped with timestep-too-small.
The vco bench starts the tank with a 0.2 pC current pulse instead. The loop
bench keeps a 50 mV .ic on each side, which ran cleanly in every loop run.

1.20 Varactor taps 0.25 V apart inverted the lowest pair
--------------------------------------------------------

With vb_var at 1.2 V and a tank swing of 0.5 V, taps at 1.20, 0.95 and 0.70 V
put the lowest pair into inversion at the top of the window (-1.2 V gate to
well at typical). The taps are at 1.20, 1.07 and 0.94 V, and the share of the
swing that reaches each gate is 90, 70 and 45 %. The cost is K_VCO flatness,
which is open (see signoff/pending).

1.21 Loop operating point failed at the fast corner
---------------------------------------------------

At ff, 1.89 V and -40 C the operating point of the whole loop deck failed
gmin and source stepping and fell back to a transient operating point, which
took minutes for some band codes and did not finish for one within 30 minutes.
The oscillator bench alone converged. A shunt of 1 Gohm on every node
(rshunt) lets the operating point converge in about 500 iterations. Its
leakage is below 2 nA, which moves the filter by about 20 uV over a run and a
dynamic node by a few mV over a reference cycle.

1.22 Loop bench close to its time limit at the fast corner
----------------------------------------------------------

With a 7 ps maximum step the loop bench took 42.5 of its 45 minutes at the
fast corner in CI, where the three corners run side by side. An 8 ps step in
the open and closed loop runs was tried and stopped at every corner with
timestep-too-small at about 67 ns (on the branch of a static code's source),
so the loop runs keep 7 ps. The loop bench now runs the two-run form of the
specification instead, with a settling run on a fitted oscillator and two
short transistor runs, about 16 minutes a corner on this machine.

1.23 Staggered taps at or below vb_var could not hold K_VCO flat
----------------------------------------------------------------

A C-V model of the pfet_01v8 varactor, built from single-pair runs at each
corner, placed three to six pairs on taps at or below vb_var. The best
worst-corner ratio of largest to least local K_VCO over mid control +- 0.25 V
was 1.54 to 1.59 against 1.22. The C-V step of the varactor moves with its
threshold (0.98 V typical, 0.83 V slow, 1.08 V fast), so at the slow corner
no pair supported the top of the lock region. The top tap is now divided
between vdd and vb_var (1.59 V at typical), and the bottom tap sits at 0.81 V
with 29 % of the swing at its gates, which keeps it 0.2 V out of inversion.

1.24 First three-tap stagger was too flat at the fast corner only
------------------------------------------------------------------

The first design with the vdd-referred top tap (pair 3 of 400 um with 188 fF
coupling) met every row, but the fast corner gave a ratio of 1.179 in bands 12
and 13 and a mean K_VCO of 118.9 MHz/V. More fingers on the same coupling
lowered the fast gain further (113.8 MHz/V), because the gate then took a
smaller share of the swing. Pair 3 is now 460 um with 216 fF, which gives 1.125
and 125.3 MHz/V at fast (vco bench).

1.25 Dummy buffer stopped following at the top of the window
-------------------------------------------------------------

The first dummy buffer had pfet_01v8 diode loads on its NMOS half, so its
input pair left saturation above about 1.0 V. At trim 8 the dummy node was
148 mV off and the net charge -18.2 fC a cycle at 1.35 V at typical, and
213 mV and -23 fC at 1.44 V at fast (pump_lib net_charge on the old cell).
Low-threshold loads and input pairs made both halves follow, but the error
still ran from +12 mV to -15 mV across the window, because the pump's output
conductance on the dummy node (about 24 uS) worked against 1 mS of buffer gm.
A second gain stage brings the static error below 1.3 mV.

1.26 Two-stage dummy buffer rang at the fast corner
---------------------------------------------------

With a 1 pF Miller capacitor the dummy node rang with a period of about 8 ns
at mid window at fast, where both input pairs conduct, and the error in a
locked cycle reached 33 mV. Cc is 2 pF in series with 1 kohm, which gives
9.8 mV. A 100 uA output stage or 160 uA first-stage tails brought the ringing
back.

1.27 Net pump charge set by the up switch
-----------------------------------------

With the dummy node exact, the 24 um up switch still left +9 fC a cycle at
mid control from its turn-off charge, and 12 um gave 6.4 fC at fast. The up
switches are 10 um (5.1 fC at fast). A half-size cancelling device made it
worse (7.6 fC). The cost is headroom: at trim 15 the up current is 8.8 %
below the down current at 1.35 V at typical and 9.7 % at 1.44 V at fast.

1.28 Pump bench lost its initial condition at the fast corner
-------------------------------------------------------------

Newton failed at the fast operating point, and ngspice's fallback dropped the
.ic, so vctrl started at 0.34 V instead of 0.45 V. vctrl is now set through
10 kohm from a source, and the bench fails if vctrl at the first edge is more
than 2 mV off its point.

1.29 Pump current sweep too slow under gmin stepping
----------------------------------------------------

The first pump bench was stopped at its 10-minute limit, because every .dc
point with the bias cell in the deck needed gmin stepping (about 45 s a
sweep). The currents are now read from slow transient ramps up and back,
averaged to cancel the capacitive current. A 1 us ramp read 1 % low at the top
of the window, and a 4 us ramp matches the .dc result.

1.30 Varactor gates lagged vtune at the loop's crossover
--------------------------------------------------------

Each varactor gate was biased from its tap through 40 kohm, and the two
ladder taps had 0.2 pF of decoupling. A 20 mV step of vtune (vco_lib
tuning_step) showed the frequency jumping to 0.44 to 0.68 of its final step
and settling with a time constant of 53 to 105 ns, because the gates and the
taps followed vtune through the varactors' own capacitance. The loop model
put the resulting lag at 2.3 to 3.6 MHz, and the least phase margin at typical
fell from 49.6 to 28.8 degrees. The gate resistors are now 5, 10 and 2 kohm
and the taps carry 10 and 40 pF, which brings the time constant to 3.5 to
3.9 ns at typical (band 7 at 0.65 and 0.90 V), so the lag at 3 MHz is below
3 degrees. The gate resistors load the tank with about 6 kohm a side in all,
against the tank's 250 ohm. The DC band map does not change.

1.31 Filter could not reach 50 degrees with the vtune load at 470 uA
--------------------------------------------------------------------

With the varactor gates held stiffly, the vtune load is 2 to 4 pF (model
bench, admittance fitted as 0.9 pF plus 2.1 kohm and 1.2 pF at mid control),
more than the 1 pF C2. loopsim's analysis at the three corners, over every
band and mid control +- 0.25 V, gave at best 49.6 degrees with bandwidths of
2.29 to 2.99 MHz at 470 uA, and that needed C1 of 80 to 120 pF. The crossover
sets R1, and the ratio of C1 to the load then limits the margin, so the pump
was raised by half to 450 to 930 uA (700 uA at mid-code), and R1 is 6.5 kohm,
C1 60 pF, C2 0.25 pF and R3 250 ohm. The same analysis gives 2.39 to 3.18 MHz
and at least 53.8 degrees.

1.32 Wider pump units broke the mirror ratio
--------------------------------------------

The first 1.5 times pump widened every output unit (pfet 16 to 24 um, nfet 5
to 7.5 um) at the diodes' current density. The nfet units then gave 1.59
times their diode's current instead of 1.5, because the two widths fall in
different bins of the kit's model, and the down current ran 7.9 % above the
up current at mid control (pump bench, typical). The output units keep the
diodes' widths, and Rref is 6.86 kohm so that a unit carries 32.1 uA, which
brings the difference to 1.3 %.

1.33 Pump bench's dummy error follows the new vctrl ripple
----------------------------------------------------------

With C2 at 0.25 pF and 700 uA legs, the largest |dummy - vctrl| in a locked
cycle rose from 13 mV to 37 mV at typical and 41 mV at fast, while the static
error stays below 1.1 mV over the window. A 4 pF dummy capacitor changed it by
2 mV only, so the excursion is the ripple of vctrl itself during the pump
pulse, which the dummy node does not share. The dummy_error row of the project
stands unmet in signoff/pending.

1.34 Tuning dynamics missing from the loop model
------------------------------------------------

Before loopsim took the tuning step response, the transistor loop corrected
about half as fast as the model in its first cycles (31 against 62 ps in the
first cycle and a peak of -216 against -158 ps at typical, 19.5 % apart). The
fitted oscillator of the settling run reproduced the transistor trace once
it was given the same step response. loopsim and the settling run now both
take the tuning_dynamics records that the model bench measures.

1.35 Oscillator drifts after start-up
-------------------------------------

At fixed vctrl the oscillator's frequency falls by about 2 MHz over the first
100 ns after start-up (240 ns open-loop run at typical, before the varactor
bias was changed). Its cause has not been traced. It is part of the
early-cycle difference between the model and the transistors, and it is not
fixed.

1.36 Loop bench lost the deep n-well diode prefix
-------------------------------------------------

When the deck code moved into loop_lib.py, the altermod lines lost their
xpll. prefix and ngspice reported "no such device or model name
xvco.xdpw:diodeint". The bench's log check stopped the run. The prefix is now
put on the whole deck.

1.37 APB writes lost just after reset
-------------------------------------

Writes in the first two clk cycles after rst_n rose were lost, because the
register block used the synchronised reset, and the manual-mode case of the
search testbench read band 8 instead of 12. The register block is released by
rst_n directly, which is safe because none of its flops changes without a
write.

1.38 Lock counted before the detector ran
-----------------------------------------

Read from the RTL: wide samples taken before the detector was enabled counted
as clean cycles toward lock. The clean count now starts three clk cycles
after the pump is enabled (one for the registered enables, two for the
synchroniser).

1.39 Model of the phase flag let a stopped pump lock
----------------------------------------------------

loopsim first kept wide as one flag that the latest sample set, so the second
sample of each cycle read clean, and a loop with the pump disabled reported
lock at 15.9 us (logic case). wide is now modelled as the pfd cell builds it,
a reference-side flop that samples up or dn and a feedback-side flop that
samples dn, each held for a period and ORed.

1.40 MIM capacitors too close to the bias routing
-------------------------------------------------

The first placement of div_quad's bias section ran the vsink, vss and vtail
met3 within 0.8 um of the MIM capacitors, against 1.34 um from capm to
unrelated met3 (capm.11) and 1.2 um for a bottom plate (capm.2b_a). The
capacitors now sit 5 um from the centre line, and the routing that crosses
them runs in met2 underneath.

1.41 Contact cuts off the 5 nm grid
-----------------------------------

Snapping each edge of a cut on its own made some mcons 0.175 um wide (ct.1_b)
and some rows 0.185 um apart (ct.2). The layout script now snaps cut centres
and array origins to the grid first.

1.42 pfet gate contact too close to p-diffusion
-----------------------------------------------

The gate bar's licon sat 0.2 um from the p-diffusion, against 0.235 um
(licon.9 with psdm.5a). The pfet rows place their gate bar 0.05 um further
out.

1.43 via2 enclosure and met3 notches on narrow wires
----------------------------------------------------

A via2 at the end of a 0.3 um met2 wire had 0.05 um of enclosure (via2.4a),
and 0.5 um pads on 0.4 um met3 stubs left 0.285 um notches (met3.2). Every
via2 from a track sits on a 0.4 um met2 pad, and the stubs are drawn as wide
as their pads.

1.44 Stale GDS after a layout fault run by hand
-----------------------------------------------

The layout fault was once built in the working tree, and LVS then failed on
the real design until the GDS was rebuilt. Faults are run only through
signoff, which applies them to a copy, and the fault's build remakes the GDS
with make -B.

1.45 Cross-coupled pair on the first inverters latched
------------------------------------------------------

In the first offset-cancelling phase_buffer, weak cross-coupled inverters on
the outputs of the two self-biased inverters held their state for up to 2 ns,
and the lane clock toggled once in several periods. Each self-biased inverter
sees only about 0.3 V around its trip point and could not overturn even a
quarter-strength pair. The pair was moved to the second inverters, whose
inputs swing from rail to rail.

1.46 Long-channel first inverters made the spread worse
-------------------------------------------------------

Self-biased inverters at L = 0.3 with four times the area cut the trip
spread, but their slower edges lengthened the buffer delay from about 270 to
380 ps, and the delay spread stayed near 3 ps. Wide inverters of the same
area at L = 0.15 gave about 1.8 ps, since the spread of a stage scales with
its delay.

1.47 Phase buffer over its power budget
---------------------------------------

The first redesign drew 10.1 mW for the four buffers at typical against the
9.0 mW budget, because each side's self-biased inverter draws about 80 uA at
its trip point. The output stage was cut from 24 to 16 um and the input
pair's tail from 150 to 125 uA. That gave 8.91 mW and raised the delay spread
within a sample from about 1.7 to 2.0 ps.

1.48 Input pair swing below its estimate
----------------------------------------

The phase_buffer input pair's loads were first taken as 3.2 kohm for
res_high_po w = 0.69, l = 5.5, but they measured about 1.9 kohm and the swing
was 0.29 V, not 0.47 V. They were resized from the measured drop (l = 11.5,
3.8 kohm at 125 uA).

1.49 Quadrature row missed, first attempt (2026-12-22)
------------------------------------------------------

The quadrature bench (20 mismatch samples a corner, all blocks from their
schematics, div_quad with its estimated wire loads) gave a worst pair of 4.90
degrees at typical, 6.27 at slow and 4.07 at fast against 3 degrees with the
redesigned phase_buffer, against 8.77 degrees at typical with the old one. The
change was an AC-coupled differential stage into self-biased inverters on both
sides, averaged by a cross-coupled pair on the second inverters. One buffer's
delay now spreads 2.0 ps sigma within a sample at typical (2.9 ps before),
against about 1.1 ps needed. The bench also prints the spacing at div_quad's
own outputs, whose worst pair reaches 2.26 degrees at typical, 2.60 at slow
and 2.24 at fast, so the divider alone takes most of the 3 degrees. The next
attempt must reduce the mismatch of div_quad's latch and clock pairs as well as
the buffer's, within the tank's load and the power budget.

The clean-clone CI run of the drawn divider (2026-12-22, extracted div_quad,
the other blocks from their schematics) gave 6.16 degrees at typical, 6.66 at
slow and 4.36 at fast (least sample 0.56, 1.01 and 0.62 degrees). That run
is this first attempt's figure in signoff/pending.

1.50 Net pump charge read low with gear at 10 ps
------------------------------------------------

The net charge a reference cycle is the small difference of two pulses of
about 0.15 pC. One copy of the detector and pump at mid control and typical
read 5.3 fC with gear under a 10 ps step limit, and 5.9 to 6.0 fC with gear
at 5 ps, trap at 5 ps and trap at 20 ps under reltol 1e-4. The pfdcp bench
runs trap at 20 ps under reltol 1e-4. The pump bench still runs gear at
10 ps, so its net_charge figures may read low (signoff/pending).

1.51 A shared enable moved the pump's net charge
------------------------------------------------

The first pfdcp bench drove the enable, preset and trim bits of its three
copies from one kit buffer each, and each copy's detector and pump shared one
enable. At 0.45 V and the fast corner, with feedback 60 ps early, one copy
read -42 fC a cycle on the shared enable and -10 fC with its own buffer on
every code net, while the three copies together read about 0 fC. Kickback on
the enable is the likely path, which was not traced. Each copy now has its
own buffers, as pll has its own enable for each block.

1.52 Net charge at the bottom of the window depends on reltol at fast
---------------------------------------------------------------------

At 0.45 V and the fast corner, one copy with feedback 60 ps early read -9.9,
-7.4, -1.1 and +7.6 fC a cycle at reltol 1e-4, 1e-5, 1e-6 and 1e-7, and a
5 ps step limit did not change it. At mid control and typical, 1e-4 and 1e-6
agree within 0.3 fC. This is not resolved. The bench keeps 1e-4, and the fast
static offset is quoted with the range it moves over. These runs started
from the wrong control voltage (section 1.55).

1.53 The planted pump fault moved vctrl inside a search run
-----------------------------------------------------------

With the pump buffer fault, about 600 fC a cycle leaves the filter, vctrl
moves by tenths of a volt inside the search run, and the fitted charge slope
read anywhere from -0.4 to 9 mA. The bench now replaces a slope outside 300 uA
to 1.5 mA with 700 uA, accepts 1 % of the aligned-edge charge as its
tolerance when that exceeds 0.5 fC, and stops with an error when vtune runs
to a rail.

1.54 Static phase error above 30 ps at the bottom of the window at fast
-----------------------------------------------------------------------

At 0.45 V and the fast corner the zero-charge offset is -59.6 ps (pfdcp
bench, schematic), against 6 to 11 ps at every other point and corner. The
net charge with aligned edges is +23 fC there, against +4 to +6 fC
elsewhere. The cause is not isolated yet. The static_phase_error row is a
stretch row and stands in signoff/pending with this figure. The cause was
the start of section 1.55: with the detector's operating point fixed, the
fast static offset is 9.70 ps.

1.55 The pfdcp bench's operating point dropped its initial conditions at fast
------------------------------------------------------------------------------

At the fast corner the operating point of the pfdcp deck did not converge
(dynamic and true gmin stepping and source stepping all failed), and
ngspice's transient fallback found one that ignores every .ic line: vtune
started near 0.16, 0.33 and 0.50 V in the three copies instead of 0.45,
0.945 and 1.44 V, and each copy drifted through its run. The clean-clone CI
figures of that revision at fast (static offset 40.84 ps, sideband -86.74
dBc) and the figures of sections 1.52 and 1.54 came from such runs. The
cause is the detector: while ref and fb are low, the TSPC flops' output
nodes bu and bd have no DC path, and with the detector replaced by sources
the operating point converged. The deck now sets bu and bd to vdd (the reset
state) in its .ic lines, so the operating point converges by gmin stepping
and holds vtune, and the bench fails unless every copy's vtune starts within
1 mV of its set voltage. The fast run then gave a static offset of 9.70 ps
and a sideband of -83.21 dBc (pfdcp bench, signoff sim at fast, schematic
blocks and extracted div_quad), so the static_phase_error row is met there;
the same bench gave 9.88 ps and -91.39 dBc at typical and 13.45 ps and
-81.88 dBc at slow.
The loop bench's settling, open-loop and locked decks were checked the same
way at fast and hold their .ic lines.

1.56 The first planted pump fault was not caught at fast
--------------------------------------------------------

The fault that swapped the drain and gate nets of the dummy buffer's NMOS
input device gave a sideband of -23.9 dBc at typical and -22.5 dBc at slow,
but at fast the bench stopped with vtune run to a rail, which signoff counts
as an error and not as a catch. Part of that was the start of section 1.55,
which put all three copies at the rail before the search. A fault that sinks
or sources a share of a tail whose split depends on the dummy node is not a
bounded leak either: a milder variant, XMc2's drain on its own gate, sank
about 45 uA at typical and slow but almost nothing at fast. The planted fault
is now trim bit 0's up source wired straight to vctrl, a one-unit (32 uA)
leak whenever that bit is set, as in the reset table's trim 9 for the band
that runs at 4.0 GHz. It gave -31.3 dBc at typical, -32.3 at slow (before
the fix of section 1.55, whose operating point converged there) and -30.7 at
fast (after it), against the row's -42 dBc.

1.57 CI over its time budget after the divider was drawn
--------------------------------------------------------

With the extracted div_quad in every bench, the model bench took 19.5
minutes at typical (signoff sim on this 8-core machine with up to seven other
runs), against 11.4 to 12.4 minutes before: its tuning map of 208 points
took 653 s. CI ran 83 minutes on a clean clone here and 67 minutes on the
CI machine, and its bench runs added up to well over 200 core-minutes, since
the filter fault runs the model bench three more times. The model bench now
maps every band at the window ends, mid control and mid control +- 25 mV
(the 50 mV secant that loopsim reads at mid control), and only the bands
that reach 4.0 GHz and one band either side at 50 mV steps, in two runs
(130 points in 449 s at typical), and the tuning step runs 50 ns before
and 60 ns after its step instead of 80 and 100 ns, which moved a and tau by
under 2 % at 0.65 and 0.9 V. The model bench then took 905 s at typical
(signoff sim, alone on the machine) and gave the same figures within
0.1 % (bw_max 3.205 against 3.207 MHz, phase margin 54.42 against 54.41
degrees, bw_min, lock time and map settling unchanged). A first version
with mid control +- 50 mV in place of 25 mV moved bw_max to 3.251 MHz,
because the interpolant's slope at mid control then leaned on the window
ends.

The clean-clone CI run of that revision took 3,960 s (66 minutes) on this
8-core machine: 1,965 s for the benches and 1,860 s for the faults, and
all three faults were caught. Its bench runs added up to about 238 core-minutes
(run folders' times, eight runs at once): the loop bench 56, the model bench
48 and 46 more under the filter fault, the quadrature bench 36 (60 runs of
about 0.6 minutes, against 0.3 minutes alone), the vco bench 20, the pfdcp
bench 10 and 14 more under the pump fault, the pump bench 5 and the pfdwide
bench 3. The model bench now maps at 50 mV steps only the bands that reach
4.0 GHz, which are the only ones that loopsim judges away from mid control,
and every map point's count window ends at 4.5 ns instead of 6 ns, which
read within 0.6 MHz of the longer window in bands 0, 7 and 15 at typical
and takes a quarter less time. At typical the model bench then took 744 s
(bw_max 3.221 MHz, phase margin 54.41 degrees, lock time 17.02 us, map
against the 200 ns run -0.53 MHz) and the vco bench 297 s (K_VCO ratio
1.053, pushing 3.13 MHz/V, least overlap 57.25 %, lowest frequency 3.622
GHz), each run alone beside two others with signoff sim. The clean-clone
CI run of that revision took 3,221 s (1,695 s of benches and 1,398 s of
faults, all three caught), and its bench runs added up to about 197
core-minutes: the loop bench 51, the model bench 39 and 35 more under the
filter fault, the quadrature bench 27, the vco bench 16, the pfdcp bench 9
and 13 more under the pump fault, the pump bench 5 and the pfdwide bench 3.

1.58 Steering nodes moved at each switch crossover
--------------------------------------------------

The locked-cycle dummy error of section 1.33 was traced on 2026-12-22 at
0.9 V at typical (pump bench locked-cycle deck, schematic). The detector's
complementary outputs cross near mid-supply, where both switches of each
pair are nearly off, so the common nodes move at every crossover: xn fell
from 0.70 to 0.42 V and xp rose by 0.1 V. They refilled from vctrl or from
the dummy node within about 100 ps, which put current lobes of 200 to
360 uA into vctrl during the 210 ps pulse and a dip of 11 mV on the dummy
node after it. In the second attempt on the dummy_error row, every switch
gate was given its own inverter in the pump (NMOS 4 um, PMOS 8 um), with
the switches unchanged. On the locked-cycle decks the error became 19.8,
9.4 and 24.9 mV at 0.45, 0.9 and 1.35 V at typical (26.9, 32.5 and 37.3 mV
before), with a net charge of 5.13, 1.35 and -5.25 fC. At fast it was 21.1,
15.4 and 31.4 mV with 4.18, -0.69 and -6.12 fC at 0.45, 0.945 and 1.44 V.
The error left is at the ends of the window.

1.59 Skewed switch drivers and a wider up switch
------------------------------------------------

This is the third attempt on dummy_error (2026-12-22) and the first on
net_charge since the pump moved to 700 uA. The inverters that drive the
PMOS switches are NMOS 6 um and PMOS 8 um, and those that drive the NMOS
switches are NMOS 1.5 um and PMOS 8 um, so each pair turns its new side on
before its old side off. The up switches are 20 um instead of 15 um. That
raises the up current at trim 8 and 1.35 V from 655.7 to 672.7 uA at
typical, 3.8 % below the down current instead of 6.2 %. The pump bench
(signoff sim, schematic) gave the following figures, with the earlier ones
in parentheses.

=========  ====================  ==================
Corner     dummy_error (mV)      net_charge (fC)
=========  ====================  ==================
typical    24.23 (37.26)         4.44 (5.88)
slow       23.26 (36.3)          5.50 (5.29)
fast       27.14 (41.45)         1.77 (8.51)
=========  ====================  ==================

net_charge is met at every corner. The dummy error is at most 18.2 mV from
0.6 to 1.2 V at typical and exceeds 20 mV only at the two ends of the
window. The four inverters raise the mean supply current of a locked copy
by about 29 uA at typical, and the idle current is unchanged. With this
pump the pfdcp bench at typical gave a sideband of -77.35 dBc and a static
offset of 6.38 ps, and with the planted trim-unit fault -31.27 dBc.

1.60 Dummy error at the ends of the window is out of reach in the pump
----------------------------------------------------------------------

The dummy_error row has three recorded attempts (sections 1.33, 1.58 and
1.59) and is still missed. Its best figures are 24.2 mV at typical, 23.3 mV
at slow and 27.1 mV at fast. In 23 sizings of the switch drivers and
switches on the locked-cycle decks at typical, the errors at 0.45 V and at
1.35 V moved in opposite directions, and their sum never fell below 41 mV.
Timing inside the pump therefore only shares the error between the two
ends. What is left is charge moved into vctrl during the 210 ps in which UP
and DN are both high. At 1.35 V the down current exceeds the up current by
26 uA at typical, and at 0.45 V the up current exceeds the down current by
14 uA. At both ends xp or xn also settles to a new level during the pulse.
On C2 (0.25 pF) with the vtune load behind R3, a few femtocoulombs inside
the pulse move vctrl by 10 to 20 mV. The dummy node, held by 2 pF and a
buffer that recovers with a time constant of about 0.5 ns, cannot follow
that. Meeting 20 mV at the ends needs the up and down currents matched to
about 2 % there. That needs a pump output with more headroom (cascoded or
regulated sources), a shorter reset pulse in the detector, or a larger C2,
which the loop's phase margin does not allow.

1.61 pll_ctrl APB port budgets too wide for the read path
---------------------------------------------------------

The first run of the flow script (2026-12-22) gave the APB inputs and prdata
6.0 ns each. prdata is decoded from paddr in the same clk cycle, so the read
mux had 3.8 ns at the slow corner and the routed design missed setup by
0.25 ns at prdata. The budgets were set to 4.0 ns on each side, which leaves
half of the 16 ns period for the mux. The routed setup slack is now
+0.598 ns (flow bench, signoff sim), set by an internal path.

1.62 pll_ctrl power over its budget
-----------------------------------

The routed pll_ctrl draws 2.51 mW at tt_025C_1v80 (flow bench power report,
2026-12-22) against the plan's 0.5 mW. The split is registers 1.06 mW, clock
tree 0.87 mW and logic 0.59 mW, with clk and fbc running all the time and
data inputs at activity 0.1. About 370 registers, among them the trim and
typical-count tables that change only on APB writes, are clocked every
cycle at 62.5 MHz. A clock tree of clkbuf_4 and clkbuf_8 instead of
clkbuf_16 saved about 0.1 mW. The fix is clock gating of the register banks
in the RTL, which is not built. The total stays within the specification's
36 mW.

1.63 Repeated kit devices shared one mismatch draw
--------------------------------------------------

The kit draws a device's threshold mismatch once per instance and divides it
by sqrt(mult), not by m. A kit device repeated with m alone therefore had one
draw for all its fingers, as if it were a single finger. An operating-point
run of 60 instances of nfet_01v8 (w = 2, l = 0.15, near threshold) on
2026-12-22 gave a current spread of 18.6 % with m = 2, 16.4 % for one finger
and 13.1 % with m = 2 and mult = 2. Every repeated device in phase_buffer
now carries mult equal to its m. The other cells (bias, charge_pump, vco,
clk_div2, div_cml2, div_tspc, loop_filter and the schematic of div_quad)
still use m alone, which overstates their mismatch. The extracted div_quad is
not affected.

1.64 Quadrature row missed, second attempt
------------------------------------------

The phase_buffer devices that set its delay spread were given more area
(2026-12-22). The self-biased inverters went to 11 um of pfet and 5.5 um of
nfet (from 5.5 and 2.75 um), and the second inverters and their
cross-coupled pair to twice their width. The driver's first stage went from
7.5 to 15 um of pfet, the bias diode and tail mirror to L = 2, and the
coupling capacitors to 98 fF. The quadrature bench at typical (signoff sim,
20 samples, div_quad extracted, the other blocks from their schematics) gave
a worst pair of 4.09 degrees against 6.16 before (section 1.49), with 8
samples above 3 degrees, and the four buffers drew 11.5 mW. The random delay
spread of one buffer fell from 1.80 to 1.18 ps, but phases 2 and 3 came out
about 2.4 ps later than phases 0 and 1 in every sample. With the larger
capacitor, the 51 kohm feedback resistors left the inverters' bias still
settling in the measured window. The step in the pair's mean output at
start, opposite in sign for opposite phases, therefore reached the spacing.
Slow and fast were not run.

1.65 Quadrature row met, third attempt
--------------------------------------

Each buffer's delay was stepped by 10 mV on every gate and by 1 % on every
resistor in the quadrature bench at typical with mismatch off (2026-12-22).
Each step was weighed by the kit's mismatch for that device. The devices on
the path of the lane's rising edge set the spread: the first nfet of the a
side (0.10 to 0.13 ps per mV), the second pfet, the driver and the first pfet
of the b side. Two changes were made on top of the second attempt. The
feedback resistors went to 19 kohm (w = 0.69, l = 40), so the coupling node
is within 2 mV of its final level 4.5 ns after start. The input pair's tail
went to 250 uA with loads of half the resistance, which keeps the swing,
halves the load RC and steepens the inverters' input edges. The quadrature
bench (signoff sim) gave a worst pair of 2.48 degrees at typical, 2.62 at
slow and 1.64 at fast, every sample within 3 degrees. The random delay spread
of one buffer is 0.91 ps at typical and 1.12 ps at slow. Taken alone,
div_quad's outputs reach 1.54, 1.70 and 1.37 degrees and the buffers 2.64,
3.17 and 1.72 degrees. The four buffers draw 12.2 mW at typical (11.0 slow,
14.6 fast) against the 9.0 mW budget, and the lane duty cycle is 48.4 to
49.4 % at typical, 49.5 to 51.1 % at slow and 48.2 to 49.1 % at fast. Each
ib_pb input of the buffers now carries about 1.6 pF of gate (0.23 pF before).

1.66 The jitter rows had no figure
----------------------------------

Until 2026-12-22 the model bench printed no jitter, so the jitter and
jitter_stretch rows could not be judged. The bench now measures, at the band
and control voltage the model locks at, the oscillator's impulse sensitivity
function from 20 kicks of 2 fC in one transient against an unkicked run
(trap, 200 steps a cycle), the noise current into the held tank at 12 points
of the cycle, and the pump's output noise with both sources on, scaled by
the reset overlap over the 8 ns period. loopsim shapes these, the filter
resistors and a crystal of -130 dBc/Hz at 10 kHz with a -150 dBc/Hz floor
through the linearised loop, and integrates 10 kHz to 62.5 MHz. The estimate
is 0.517 ps typical, 0.597 ps slow and 0.455 ps fast (model bench, signoff
sim), of which the pump gives 0.48 to 0.57 ps, mostly the flicker noise of
its NMOS reference diode carried by the mirrors. The noise runs add about
1.5 minutes a corner.

1.67 The held tank reads the coil's noise below 1 MHz
-----------------------------------------------------

With both tank nodes held for .noise, the coil's 5 ohm series resistance
shorted the tank at low frequency, so the current into the holding sources
from 1 kHz to 100 kHz held a flat 4kT/R term that never reaches the tank of
the running oscillator (seen on 2026-12-22). The white density is therefore
read at the carrier, where the coil appears as its parallel loss (about
2e-22 A^2/Hz in all at typical), and the flicker coefficient is taken from
the difference between 1 kHz and 100 kHz, which removes the flat term.

1.68 Divider stopped in one mismatch sample at slow and cold
------------------------------------------------------------

In the crossing run at ss, 1.71 V and -40 C (make crossings, quadrature
bench, 2026-12-22, div_quad extracted), sample 13 of 20 gave no phase edges
in two runs. Its operating point had vb_var near 0 V and ib_dq at 0.62 to
0.70 V against 0.87 V in the other samples, so div_quad's tail was off and
its outputs sat at vdd. The bias cell appears to rest in its low-current
state there. A bias start-up check at slow and cold under mismatch is
needed before a fix, and none is built yet.

1.69 Quadrature missed at slow and cold
---------------------------------------

At ss, 1.71 V and -40 C the worst pair over 19 samples was 9.19 deg against
3 deg (make crossings, quadrature bench, 2026-12-22, the phase_buffer of
section 1.65), while div_quad's own spacing error stayed within 1.69 deg.
The other three crossings gave 1.70, 2.31 and 1.97 deg. The lane buffers add
the error at cold, and whether they are unsettled or spread by mismatch is
not yet known.

1.70 K_VCO flatness and inversion margin at the temperature crossings
---------------------------------------------------------------------

The vco bench gave kvco_ratio 2.045 at ss, 1.71 V and -40 C against 1.22,
with K_VCO falling to 75 MHz/V at 0.605 V in bands 6 and 7, and an inversion
margin of 0.187 V at ff, 1.71 V and 125 C against 0.2 V (XMvn2, band 0,
threshold 0.799 V) (make crossings, 2026-12-22, schematic with extracted
div_quad). Both rows are met at the locked corners. The varactor taps need
moving so that the lock region stays on the steep part of the curve when
cold, with 0.2 V kept to inversion when hot.

1.71 Bias start-up sensed a node that floats when the core is off
------------------------------------------------------------------

The start-up sense device was gated by ng, which floats to about 0.66 V
when the core is off, because Mn1 is diode-connected only through a cascode
whose gate mirrors the core current. Its weak pull-up was weakest at ss and
cold, and in the design review's decks 3 of 40 mismatch samples at ss,
1.71 V and -40 C rested in the zero-current state. The start-up now copies
the mirror current into a 150 kohm high-poly resistor (node ok), and while
ok is low a NOR with the inverted enable drives two nfet followers that lift
ng and nc, so the kick stops on the core branch's own current. Note that the
bias bench, run on the old cell at slow with 40 samples (signoff sim run of
bias, 2026-12-23), started every sample, so bias_start alone does not show
the old fault; the planted fault that removes the kick is caught at every
corner.

1.72 Weak pull-down outside its model bin
-----------------------------------------

The first version of the new start-up pulled ok down through three
nfet_01v8 of w=0.42 l=20 in series. That size lies in a model bin (L 8 to
20 um, W 0.42 to 0.55 um) in which a mismatch draw at ss gave a negative
Pclm, and ngspice stopped on its parameter check and then with 'Timestep
too small' (signoff sim run of bias at slow, 2 samples, 2026-12-23). The
pull-down is now the 150 kohm resistor of section 1.71, and the sense
device a full mirror unit.

1.73 An operating point from scratch hung the bias bench
---------------------------------------------------------

The bench read the supply sensitivity of vb_var from three op analyses after
its transients. At fast, sample 8, -40 C, the first op ran past signoff's
5-minute limit (signoff sim run of bias at fast, 40 samples, 2026-12-23),
and a hand rerun converged only on ngspice's transient fallback. The supply
points now come from one transient with 50 mV supply steps, which gives the
same 0.0122 V/V as the op at typical, sample 1.

1.74 Slow start-up kick
-----------------------

With a follower of w=0.42 l=1 the core currents appeared only 430 ns after
en at ss and -40 C (signoff sim run of bias at slow, 2 samples,
2026-12-23). The rest of the delay is the Mn2 branch pulling down the mirror
gate line of every output, with R1 limiting its current. The ng follower is
now w=2 l=0.15 and the nc follower w=1 l=0.5, which brings every current to
90 % within 0.58 us with an overshoot of at most 1.17 (signoff sim runs of
bias at every corner, 40 samples, 2026-12-23).

1.75 vb_var supply sensitivity above 0.02 V/V
---------------------------------------------

3 of 40 samples reached 0.0200 to 0.0206 V/V at slow (signoff sim run of
bias at slow, 40 samples, 2026-12-23), and the cell before the start-up
work gave 0.0204 V/V there too. The drain of Mp3 follows vdd while that of
the diode Mp4 does not, so the core current rose with vdd and vref carried
most of the slope. Mp3 is now w=17.5 l=4, carrying the diode's current at
tt, and Ra and R2 were trimmed again for 1.20 V and a flat vb_var over
temperature. The slow maximum is now 0.0187 V/V.

1.76 vb_var settles in over 1 us at slow and cold
-------------------------------------------------

The plan gives bias start-up 0.5 us of the cold-start budget. After an en
step vb_var reaches 90 % in 1.00 to 1.19 us at ss, 1.71 V and -40 C, and
0.72 to 0.84 us at typical cold, while the currents are there within 0.58
us (signoff sim runs of bias, 40 samples, 2026-12-23). The vb_var buffer
slews at about 2.4 V/us on its 7 uA tail after some 0.3 us in which the core
pulls down the loaded mirror gate line. A wider ng follower (w=5) gained
only 0.1 us and raised the overshoot at fast to 1.28. A faster buffer needs
its phase margin checked again, so the figure stands under bias_temperature
in signoff/pending.

1.77 Pushing read where the top tap cancelled it
------------------------------------------------

The top tap vt1 was divided between vdd and vb_var and followed vdd at
0.66 V/V, and pair 1 carries the top of the window, so the frequency fell
with vdd there while the junctions pushed it up at mid control. The vco
bench read pushing at mid control only and gave 3.1 to 18.0 MHz/V. With the
bench reading vdd +- 50 mV at both window ends, mid control +- 0.25 V and mid
control in bands 0, 8, 15 and the cold-start band, the same cell gave
-81.5 MHz/V at typical, -73.6 at slow and -77.1 at fast, all in band 0 at
vdd - 0.45 V (signoff sim runs of vco, schematic, 2026-12-23), against
60 MHz/V. With the threshold-replica taps of section 1.78, no tap follows
vdd and the same reading gives 11.0, 13.3 and 4.6 MHz/V (signoff sim runs of
vco, schematic, 2026-12-23).

1.78 Varactor taps from a threshold replica
-------------------------------------------

The fixed-fraction taps of section 1.70 were replaced by taps derived in the
vco cell. vt1 is regulated at 4/3 of vb_var (1.60 V) by an nfet pair with a
mirror load and a pfet pass device, a diode-connected varactor finger hangs
below vt1 as the threshold replica, and vt3 (0.80 V at typical) and vt2
(halfway between vt3 and vt1) are set from it, so the lower steps move with
|Vtp|. Every current is a copy of ib_vco. On the same bench as section 1.77,
the old taps gave kvco_ratio 1.690, 1.857 and 1.635 at -40 C and 1.71 V
(typical, slow and fast), and the new ones give 1.139, 1.097 and 1.216,
against 1.22 (signoff sim runs of vco, schematic, 2026-12-23).

1.79 Tap regulator with diode loads
-----------------------------------

The first vt1 regulator had diode loads on its input pair, so its accuracy
rested on the pass device's demand and vt1 was up to 70 mV off. At ss,
125 C and 1.66 V the pass left saturation and vt1 moved 0.24 V/V, and the
crossing at ff, 1.71 V and 125 C showed -61.8 MHz/V of pushing (crossing
run of vco, 2026-12-23, schematic). A mirror load with a 3 pF Miller
capacitor holds vt1 within 1 mV from 1.66 to 1.76 V.

1.80 Regulator inputs at vb_var
-------------------------------

With its inputs at vb_var (1.2 V) the regulator's pfet loads needed about
1.2 V at ss and -40 C, which left the feedback device no drain-source
voltage at 1.66 V, and vt1 rose 20 mV at the low supply. The pair now
compares at 0.9 V through two dividers, with a wider pass device, and vt1
is 1.611, 1.613 and 1.613 V at 1.66, 1.71 and 1.76 V (hand DC deck,
2026-12-23).

1.81 Taps that tracked too much
-------------------------------

With a 195 kohm string and a lift current from vdd, vt2 moved by -0.21 and
+0.16 V between -40 and 125 C, because the replica and the PTAT lift
current through the string both added to the shift. Scratch decks with
ideal taps gave kvco_ratio 1.27 at ff, 125 C and 1.71 V with vt2 at 1.33 V,
against 1.14 with vt2 at 1.25 V. vt2 now sits halfway between vt3 and vt1,
and the lift current enters at vt3.

1.82 Inversion margin at 125 C and the corner's supply
------------------------------------------------------

The window's top follows vdd while the taps no longer do, and pair 2 sees
nearly the whole swing, so its gate-to-well margin shrinks as vdd rises.
At 125 C with the corner's supply the least margin is 0.161 V at typical and
0.0075 V at fast, in band 0 (signoff sim runs of vco, schematic,
2026-12-23), against 0.2 V; at 1.71 V it is 0.244 and 0.169 V. Raising vt2
by 0.12 V gave 0.131 V at typical and 125 C but spoiled the gain flatness at
1.71 V. A smaller share of the swing at pair 2's gate is the next attempt.
The row stands in signoff/pending.

1.83 Pushing in band 0 at ss and -40 C
--------------------------------------

With the replica taps, band 0 pushes -83.4 MHz/V at ss, 1.71 V and -40 C,
while bands 8 and 15 give +11.5 and +5 (signoff sim run of vco at slow with
its temperature set to -40 C, schematic, 2026-12-23). The taps hold within
0.02 V/V there, so the amplitude following vdd through the varactors is the
likely cause; the old vt1 cancelled that term. With typical resistors and
capacitors at the same process, supply and temperature (the crossing
slow_cold) the pushing row reads 18.1 MHz/V (make crossings, schematic with
extracted div_quad, 2026-12-23), and band 0 is not where the loop locks at
slow (band 3).

1.84 The temperature sweep doubled the vco bench
------------------------------------------------

The first temperature sweep of the vco bench ran every band at the top of
each supply's window and swept every band that reaches 4.0 GHz over the
window, and the bench took 14 minutes at typical and 13.4 at fast against
4.7 to 5.7 before (signoff sim runs of vco, 2026-12-23). Points at -40 C
take 4.4 to 5.6 s against about 3 s at 27 C. The sweep now runs the ends of
the lock region from the bands that reach 4.0 GHz there at the corner's own
point and widens a code at a time, sweeps only the bands that reach inside
the lock region, and reads inversion in band 0, whose tank swing is the
largest, and the bands it runs. The corner's own map also sweeps the
reaching bands over the lock region only.

1.85 The measured pump charge overshoots the fitted bandwidth
-------------------------------------------------------------

Fitted to the transistor phase step, the closed-loop bandwidth was 7.6, 4.9
and 12.9 % below loopsim's at typical, slow and fast. The taps' slow network
alone brought that to -4.25, -2.18 and -9.57 %, and the pump's charge against
phase offset alone to +10.0, +10.0 and +5.3 %; with both, as built, the
bench reads +15.5, +13.5 and +11.5 % (refits of the loop bench's steps,
signoff sim runs of 2026-12-23) and +19.7 % at typical from the settled
start. The per-cycle charge worked out from the transistor step's vctrl,
filter zero node and vtune is 0.83 to 0.93 of the table current times the
lead, which agrees with the offset deck, and the oscillator's gain (141
against 140 to 143 MHz/V) and the vtune load (2.08 against 2.11 pF) agree
with the map. The transistor loop turns a given charge into phase 10 to 15 %
faster than loopsim does, and the cause was not found then; section 1.101
gives it.

1.86 The offset-charge deck follows its vtune capacitor
-------------------------------------------------------

The charge the detector and pump deliver against phase offset depends on the
capacitance at vtune, because the pulse's charge on the small filter
capacitor moves vctrl during the pulse. C3 of 0.92 pF gave 0.85 of the table
current at 500 ps and 2.1 pF gave 0.92 (offset deck at typical, 2026-12-23).
The deck now sizes a MIM to the locking band's vtune capacitance at 1 MHz
from the admittance run.

1.87 The taps take back about 2 % of K_VCO
------------------------------------------

From 100 kHz to 10 MHz the three taps follow vtune and take about 2 % of
the map's slope back (tap network run, band 7 at 0.912 V, typical,
2026-12-23); the 25 ns tuning step reads 139.7 against the map's 143.4
MHz/V. loopsim now holds each tap's share and time constant, which explains
about 3.4 points of the earlier -7.65 % at typical.

1.88 Count window of the oscillator points
------------------------------------------

The oscillator points started from a 0.2 pC kick and counted from 1.5 to
4.5 ns while the swing still grew, which read local K_VCO high in the top of
the lock region: at typical, -40 C and 1.71 V band 7 gave a gain ratio of
1.139 against 1.107 from an 8 ns run counted from 6 to 8 ns. A 0.9 pC kick
starts the tank within a few percent of its swing, and a count from 1.0 to
2.5 ns reads 1.108 in 0.64 of the time (vco runs at typical and slow and
hand decks, 2026-12-23). Every bench that maps the oscillator takes these
points.

1.89 Lane cells in the quadrature bench
---------------------------------------

The 16 clkinv_8 lane cells doubled each mismatch sample of the quadrature
bench. Their 20.2 fF pin capacitance moves the spacings by at most 0.003
deg without mismatch, and single samples by up to 0.17 deg with it, because
the lane cells' own mismatch leaves the figure; the worst of 20 moved by at
most 0.03 deg at each corner (quadrature runs, 2026-12-23). The lanes are
receivers outside the IP, so the bench now loads the spines with their pin
capacitance, and the loop bench's locked run keeps the real lane cells.

1.90 A deck header that included itself
---------------------------------------

Writing a plain deck into signoff's run folder replaced signoff's
header.spice with a line that included itself, and ngspice stopped with
signal 11 (quadrature run at typical, 2026-12-23). spice.write_deck now
refuses a folder that already holds the header or netlist it is given, and
the quadrature deck runs in its own subfolder.

1.91 The pump fault on the short bench
--------------------------------------

At trim 8 the fault's unit is off, so the pump bench's net charge moved by
0.2 fC at most. At trim 9 the bench's locked copy holds vctrl through 10
kohm, the unit's 32 uA moved vctrl to 1.215 V against 0.900 V set, and the
bench stopped on its hold check, which is not a failed row. A cycle at the
logic's trim with vctrl held by its initial condition alone reads 196 to 311
fC with the fault and 1.5 to 5.9 fC without (pump bench, every corner,
2026-12-23), so the fault now aims at net_charge.

1.92 Router iterations of the one-thread flow
---------------------------------------------

On one thread the detailed router held 2 violations from its 5th to its
30th iteration, about 6 minutes, and the antenna pass's second routing
cleared them. A cap of 10 iterations left 4 violations and took no less
time, so the cap was dropped (flow runs, 2026-12-23).

1.93 Maximum step of the transistor loop
----------------------------------------

Trapezoidal integration slows the LC tank by about (omega h)^2 / 12. At a
10 ps step the open-loop run ran 11.1 MHz (0.28 %) below its 7 ps frequency
(3.98593 against 3.99705 GHz, typical, band 7), the locked run sat 78 mV
higher on the tuning curve, and its offsets moved by 1.8 to 2.4 ps. At 8 ps
the locked and step decks stopped with timestep too small in the phase
buffers, and reltol 2e-3 saved 2 % of the iterations, because the maximum
step sets the points. The 7 ps step is kept (hand runs of the loop decks at
typical, 2026-12-23).

1.94 Correction read over the whole step
----------------------------------------

After a 0.7 ns phase step vctrl peaks about 270 mV above its start at cycle
4 and ends 5.8 mV below it at cycle 28, so a correction check over the whole
step run gave the wrong sign. It is now read over the first 5 cycles: 699 to
383 ps with vctrl up 259 mV at typical (loop bench, 2026-12-23).

1.95 Fitted and transistor loops settle at different offsets
------------------------------------------------------------

Started from the fitted run's settled state, the transistor loop moves
toward its own static offset, about 6 ps further positive at typical, 7 ps
at fast and 3.7 ps at slow, and most of drift_ps is that move (loop bench,
2026-12-23). The fitted run now starts aligned and runs 0.6 us in place of
1.2 us from a 0.7 ns step, and its own drift over the last 20 cycles is 0.13
ps at typical against 2.21 ps before (loop bench at typical, 2026-12-23).

1.96 Pump noise tones that interacted
-------------------------------------

The first tone run put 1, 2, 3 and 4 MHz tones in one deck with 1 uA on the
up line. The up and down legs cancel the first-order response of the up
line, so its second-order products dominated and moved the down line's
transfer by 6 % and the up outputs' by 30 % (tone runs at typical,
2026-12-23). The tones are now odd multiples of 1 MHz with a smaller up-line
tone, and each tone alone agrees with the combined run within 0.7 %.

1.97 Start-up tail in the 1 MHz bin
-----------------------------------

The locked pump deck settles with a time constant of about 20 cycles and is
still 3 nA off at cycle 40, which leaked 0.6 nA into the 1 MHz bin, a 15 %
error on a 100 nA tone (tone runs at typical, 2026-12-23). The tone fit now
takes a second-order drift term, and the up-line tone is 300 nA.

1.98 The lead of zero net charge from the charge table
------------------------------------------------------

The lead taken from the parameter file's net-charge table (trim 8, vctrl
through 10 kohm) was about 1.4 ps off at the lock point with vctrl held, and
the up line's transfer moves about 10 % over 2 ps. Net charge against lead
steepens sixfold within 0.3 ps of zero, so a plain secant overshot (tone runs
at typical and slow, 2026-12-23). Five 4-cycle runs with a bracketing secant
now find it to about 0.5 ps.

1.99 Noise left out of the device vectors
-----------------------------------------

ngspice leaves up to 6 % of the .noise total out of the device vectors near
10 MHz at slow, which failed a 5 % check of the device sum (model bench at
slow, 2026-12-23). The unassigned part now goes to the rest of the pump,
which is scaled by the on-time and so bounds it from above, and the check
allows 15 %.

1.100 A 100 ps step in the tone run
-----------------------------------

With a 100 ps maximum step the down line's and outputs' transfers at fast
read 6 to 10 % under a 10 ps run. A 50 ps step reads within 4 % of 10 ps in
the same run time, and at typical 50 and 100 ps agree (tone runs,
2026-12-23).

1.101 loopsim's pulse ran vctrl past the pump's table
-----------------------------------------------------

The bandwidth fit's +15 to +20 % of section 1.85 lay in loopsim's large step,
not in its small-signal loop. The settling deck (fitted oscillator and
divider, transistor detector, pump, filter and bias), started 0.7 ns off,
tracked the transistor step within 10 ps over 28 cycles at typical, while
loopsim lagged both by up to 31 ps, so the gap lay in the detector, pump and
filter (scratch runs of the settling deck and of loopsim with its filter
nodes printed, 2026-12-23). Two things in loopsim made it:

- Its filter had nothing on vctrl besides C2 (0.257 pF). The pump's output
  between pulses (switch drains, the dummy buffer's input pair, the preset
  switches) and the wire to the filter add 0.133 pF at 1 GHz, so a 0.7 ns
  pulse took loopsim's vctrl to 1.38 to 1.45 V, against 1.28 to 1.40 V in
  the settling deck.
- Above the pump table's top at 1.35 V it faded the source linearly to zero
  at vdd: 546 uA at 1.45 V where the pump gives 657 uA (held-vctrl sweep at
  trim 9, typical). Each pulse after the first therefore delivered 0.56 to
  0.58 pC for each ns of lead, against 0.62 to 0.63 in the settling deck.

The model bench now reads the pump's output at vctrl with its switches open
(model_vctrl.sp, the vctrl_load record) and takes the pump currents 0.15 and
0.30 V past each window end. loopsim puts the load beside C2. Without the
taps on either side, loopsim then tracks the settling deck within 0.4 %
rms of the step (scratch refit, typical). The loop bench reads the fit at
+4.29, +3.71 and +2.28 % at typical, slow and fast (signoff sim runs of
loop, 2026-12-23, schematic); the rest is the
taps' network, which slows loopsim by about 2.5 % while the transistor step
shows none of it.

1.102 Gmin stepping that failed at every point at fast
------------------------------------------------------

At ff and -40 C both of ngspice's gmin stepping methods failed at every
operating point of the oscillator's decks, and source stepping then found
it. About 450 points a CI run lost 1.4 s each, most of the fast corner's
extra time in the vco, model and loop benches: the model bench's 30-point
admittance deck took 61.8 s against 20.7 s with gmin stepping skipped, with
the same figures (admittance deck of the clean-clone CI run of commit
dcabce1, run again, 2026-12-23). The oscillator's decks and the taps deck now
skip gmin stepping (gminsteps=0). At typical and slow, where dynamic gmin
stepping found every point, source stepping takes about 10 % longer and the
admittances move by 2e-4 at most.

1.103 A step run longer than its fit needs
------------------------------------------

With the vctrl load and the pump's currents past the window in loopsim, CI's
bench runs added up to about 161.5 core-minutes against 160. The step run
took 28 reference cycles, while refits of the same transistor steps on their
first 20, 24 and 28 cycles gave bandwidth_fit within 0.2 % of each other
(4.15, 4.13 and 4.25 % typical; 3.77, 3.77 and 3.73 % slow; 2.22, 2.06 and
2.24 % fast) and the same model_error_pct (loop bench traces of the
clean-clone CI run of commit c9d3a7b, 2026-12-23). The step run now lasts 20
cycles, through the zero crossing and most of the undershoot.

1.104 Phase buffer delay spread at ss and -40 C
-----------------------------------------------

At ss, 1.71 V and -40 C the quadrature bench gave a worst pair of 5.79 deg
over 20 samples, 17 of them above 3 deg, while div_quad's own spacing stayed
within 1.95 deg (signoff sim of the crossings' quadrature bench at
slow_cold, div_quad extracted, 2026-12-23). The buffers are settled: sample
2 gave 5.94 deg with 15 ns of settling in place of 5 ns. The bias cell's
output mirrors are not the cause either: with mult on them, samples 2 and 9
gave 5.89 and 5.03 deg against 5.79 and 5.74.

The cause is the standard devices of the self-biased inverters. At ss and
-40 C the pfet's threshold is about 0.92 V and the nfet's 0.78 V, whose sum
is the supply, so each first inverter sits nearly off at its trip point. a1
swings only from 0.11 to 1.41 V at 8.7 V/ns (0.05 to 1.75 V at 17.6 V/ns at
typical), and the second inverter takes 111 ps against 65 ps, its delay
following a1's slope. Every current and threshold ahead of it then moves
the lane edge. Gate steps of 10 mV on one buffer without mismatch gave
1.53 ps/mV on the tail mirror (0.24 at typical), 1.27 on the bias diode
(0.22), 0.37 on the first nfet (0.11), 0.21 on the first pfet (0.02) and
0.14 on the second pfet (0.06). A tail current 8 % lower delayed a2 by 10
to 13 ps while a1 moved by 2 to 3 ps (hand runs of the quadrature deck at
ss, 1.71 V, -40 C, 2026-12-23).

Two repairs were tried and not kept. Low-threshold inverters in both stages
(pfet_01v8_lvt 8 um at L = 0.35, nfet_01v8_lvt 4 um) cut the tail mirror's
term to 0.50 ps/mV and gave a worst pair of 4.31 deg, 9 samples above 3
deg, with the buffers at 14.0 mW and a lane duty cycle of 48.5 % at typical
without mismatch, because the kit's threshold mismatch of the lvt devices is
1.6 to 1.9 times the standard ones' for the same area. Standard nfets with
the lvt pfets and a 24 um output pfet reached 6.33 deg within 16 samples at
14.05 mW. The remaining spread is shared among the first nfet, the output
pfet and both pfets of the B side, about 1.4 ps a buffer against the 0.85 ps
that the 3 deg row needs, so a repair needs about twice the area of every
device on the edge's path. The cell is unchanged, and the row stands open.

1.105 Operating point of the quadrature deck
--------------------------------------------

The quadrature deck's operating point needed about 180 Newton iterations at
ss and -40 C with typical R and C, so at ngspice's limit of 100 it fell to
gmin and source stepping, about 6 s of a 20 s sample. With a limit of 300
the iteration converges at once and gives the same figures (5.7943 and
1.2860 deg for sample 2, hand runs, 2026-12-23). The limit does not help
everywhere: at the slow corner every sample still took dynamic gmin
stepping, and at -40 C with its high R and C 18 of 20 samples took source
stepping (signoff sim of the quadrature bench at slow, 2026-12-23). At ff,
1.89 V and -40 C with high R and C, plain iteration failed even at 2,000
iterations, and in hand runs sample 11 failed source stepping within 30 s.
The same deck with and without the blocks after the bias cell failed alike,
and starting levels for every latch or for the bias cell's nodes did not
help, so that crossing stays open. Hand runs must read signoff's
.spiceinit (ngbehavior hsa): without it ngspice draws other mismatch values
from the same seed, which may be why that deck once converged by hand.

1.106 A cold start on taps still settling
-----------------------------------------

With the model bench's start-up record in loopsim, the cell without the
taps' precharge made the cold start raise fail with code 1 at band 8 at
typical: the record put the oscillator 3.6 % high at en_vco and still above
a half-count through the first windows, so the search judged every band on a
map the chip did not have yet (model bench, typical, signoff sim run of
2026-12-23, model). The fix is the precharge of section 1.107 and the
longer BIAS state of section 1.111.

1.107 Taps that started from 0 V at en_vco
------------------------------------------

The regulator's pass gate was parked at vdd and slewed on its 3 pF Miller
capacitor from a 3.5 uA tail, and vt3 charged its 40 pF through the string,
so the first count window read +92.8, +64.9 and +35.4 MHz at -40, 27 and
125 C at typical (start-up bench, schematic, 2026-12-23). In PRESET, vt2 and
vt3 are now driven from followers whose gates come from diodes of their own
kind at their own current density on the string nodes, the string's nodes
are parted from the taps by transmission gates and carry no capacitor, and a
second input pair with a 56 uA tail joins the regulator. A first attempt
with the regulator's own 2 um pair could not carry the tail at a 0.9 V
input, so ro slewed at about 3 V/us and vt1 was still 795 mV short at the
first window. The wider start-up pair then rang, vt1 overshooting to 1.8 V
at typical and 125 C, until its mirror loads were widened to 16 um and its
sources degenerated by 2 kohm (5 kohm removed the ringing but slowed the
cold case to 7.2 MHz).

1.108 Off follower diodes that lifted the taps
----------------------------------------------

The followers' lvt level-shift diodes, parked at a rail while precharge is
low, leaked at zero gate voltage: vt2 rose 26 mV at typical and 125 C, and
at 27 C the taps sat at 0.8 to 1.0 V before en_vco. A series switch now
parts each diode from its string node.

1.109 A taps' run that would not finish
---------------------------------------

With the dividers on a tank at rest, div_quad ran as its own ring and the
tank grew from solver noise, so 14.9 us of the taps' run did not finish in
10 minutes. The taps' run replaces the dividers with diode loads and their
input capacitance, and a 50 ohm differential load holds the tank at rest; it
takes about 4 s at typical.

1.110 The vt2 follower's lag
----------------------------

With L = 0.5 um the vt2 follower's pfet pair sat about 60 mV below its
string node at typical and 125 C, because the diode and the follower run at
different drain voltages; L = 2 um starved the gate headroom at -40 C (4.2
MHz in the first window), so L = 1 um is used. vt2 still ends PRESET 59 mV
short at slow and 125 C, which leaves 4.2 MHz in the first window (start-up
bench, slow, signoff sim run of 2026-12-24), over the 3 MHz of
startup_window_error.

1.111 PRESET that ended before vb_var was up
--------------------------------------------

vb_var reaches 90 % 1.0 to 1.2 us after en at ss and -40 C, after the first
count window opened with BIAS at 32 clk cycles, so vt1, regulated at 4/3 of
vb_var, was 1.57 V short and the first window read +57.9 MHz (start-up
bench, slow, 2026-12-23). An RC timer in the vco that stretches the
precharge to about 0.7 us after en did not reach it. BIAS now lasts 96 clk
cycles (1.54 us), and the same window reads +1.6 MHz (start-up bench, slow,
signoff sim run of 2026-12-24). The cold start is 1.02 us longer.

1.112 Tap spread under mismatch
-------------------------------

In 20 mismatch samples of bias and vco at the operating point the taps move
together by up to 88 to 95 mV (sigma 31 mV on vt1, 35 mV on vt2 and 39 mV on
vt3 at every corner and at -40 and 125 C; vco bench, schematic, signoff sim
runs of 2026-12-23). vb_var spreads with a sigma of about 20.5 mV and vt1
takes 4/3 of it; the regulator adds about 11 mV and the string about 14 mV
on vt3, near the 11 mV of a hand estimate for the 0.42 um sinks. With every
varactor gate moved to the worst sample, the least inversion margin falls by
0.043 to 0.045 V. Part of the spread is the kit drawing one mismatch for a
device repeated with m= in the bias cell (section 1.63). This is open under
inversion_margin in signoff/pending.

1.113 Rail comparators without headroom
---------------------------------------

With regular-threshold PMOS loads (diode V_SG about 1.1 V at 0.5 uA) the top
comparator's NMOS pair ran in triode, with 1 mV of hysteresis and a slow
flip, and a regular PMOS pair at 0.45 V squeezed the bottom comparator's
tail. With the output stage at twice the diode, the output crossed the
inverter's threshold near the pair's balance point before the cross-coupled
loads flipped, so the release had no hysteresis and the output sat at 0.3 to
0.8 V (4 times the diode fixed it). At ff and 125 C the lvt PMOS pair's
drains sat 50 mV below its source and the bottom hysteresis was 4.3 mV
(pump bench, fast, signoff sim, 2026-12-23); lvt NMOS loads gave 13 mV
(hand decks, typical, unless named).

1.114 Rail thresholds under mismatch
------------------------------------

With 1 x 0.5 um pairs and 2 x 2 um loads the bottom switching point spread
with a sigma of 25 to 28 mV and one of 10 samples switched at 0.382 V (hand
deck, typical, 27 C). 1 x 1 um pairs, 4 x 4 um loads and a regular PMOS pair
in its own well took the sigma to 17 mV, set by the Vbe reference; this
stands as rail_mismatch in signoff/pending. Narrow PMOS copies of the pump's
bias (0.8 to 1.6 um at L 1 um) gave 1.5 to 1.75 times their width ratio and
drifted about 10 % over temperature, while 4 um at L 4 um hold their ratio
within about 3 % from -40 to 125 C.

1.115 Railed loops that were never declared locked
--------------------------------------------------

The logic cases of vctrl railed 2 and 4.7 MHz short of the target passed
with the rail flag disabled in loopsim as well, because loopsim's wide flag
is clear only within about +-(wide sample - detector delay - reset), 10 ps on
the synthetic corner and 0.11 ns at typical, against the 0.6 ns of the
review's case, so the longest clean run was 2 to 5 reference cycles. The
cases stay, and four more use bands that reach 4.0 GHz just past the window,
with the pump's table held flat there, which lock outside the window
without the flag (logic bench, model, 2026-12-23). A first version of those
never locked at all, because the pump's compliance past the window left a
static offset wider than the flag's window, and a short lock's attempt
lasted 2,049 cycles until the ACQUIRE to LOCKED cycle counted the timer down
as well.

1.116 A precharge that ends with PRESET
---------------------------------------

With BIAS at 96 clk cycles, so that vb_var is up at en_vco, the vco's
start-up timer was taken out to see whether PRESET's 320 ns of precharge
alone would serve. The first count window then read 36.5 MHz high at ss, 1.71
V and -40 C (vt2 and vt3 still 493 and 420 mV short at its opening), 5.3 MHz
at slow and 125 C and 4.8 MHz at fast and 125 C, against 1.6, 4.2 and 2.7
MHz with the timer (start-up bench, schematic, signoff sim run of
2026-12-24, cell with the timer's input tied off). The timer stays, so the
followers let go about 0.8 us after en, inside the first count window, and
not at the end of PRESET as the plan has it.

1.117 Follower offsets that held vt2 and vt3 low at 125 C
---------------------------------------------------------

The taps did not lag at 125 C. The followers held them off their settled
values for the whole precharge and let them go from there, so the string
brought them back with time constants of 1.5 to 3.5 us through the first two
windows. At slow and 125 C, 0.8 us after en_vco, vt2 sat 72 mV and vt3
39 mV low. The vt3 diode's pfet unit had 0.15 V across it, against a
V_DSAT of 0.35 V, and gave 2.04 uA while its copy took 3.38 uA out of vt3s,
so vt3s sat 64 mV low and vt2s, halfway up the string, 34 mV low (3.57
against 4.68 uA at typical). The diodes' source switches dropped 56 mV (vt3,
an nfet of 1 um with its source at 0.84 V) and 26 mV (vt2) inside the level
shift, and the vt2 follower's larger source-drain voltage took 10 mV more.
Widening both switches and every pfet unit to 4 um left vt2 25 mV and vt3
23 mV low at the release, because the unit still ran in triode. A wide pfet
reference of its own for the vt3 diode, with the diode at a quarter of the
density, then left vt3 18 mV high, since a 4 um nfet switch still dropped 31
mV at that source voltage. The switches now sit on the diodes' drain side,
where their drop does not enter the gate-source voltage, and each diode's
drain is parked when off so that it is cut off. Figures are from hand runs
of the start-up bench's taps deck (schematic, 2026-12-24).

1.118 Follower currents from a copy of another size
---------------------------------------------------

With the precharge held on past 2 us, the taps sat steadily up to 11 mV
(vt2) and 21 mV (vt3) off at the corners. The vt3 follower's sink, a copy of
w = 5 um from the tail diode, ran 11.3 times the diode's 0.42 um unit at
fast and 125 C and 16.9 times at slow and 125 C, so vt3 sat 21 mV high at
fast. The sink is now 16 of the same units. Giving the vt2 follower 11
fingers against its pull-up's 14, to take back the 3 to 13 mV of its larger
source-drain voltage, put vt2 24 to 42 mV high, because both pfets run in
strong inversion (V_DSAT about 0.3 V). 13 fingers are used. The 0.42 um
units themselves differed by up to 21 % in mismatch samples, so every unit
of the precharge is now 0.9 by 2 um, about 3.1 uA, and the repeated devices
carry mult. Figures are from hand runs of the start-up bench's taps deck
(schematic, 2026-12-24).

1.119 Taps released while vt1 rang
----------------------------------

With the followers mended, the first window at typical and 27 C still
read about 1.8 MHz low from the taps' mean (an estimate from pulls of about
66 MHz/V on vt2 and 50 MHz/V on vt3, fitted to the first two windows of the
slow corner at 125 C). The start-up pair with 2 kohm of degeneration made
vt1 ring by 70 to 110 mV at about 5 MHz, and the timer let the taps go at
0.59 us at typical (0.43 us at fast and -40 C), in the middle of the ringing,
with vt2 24 mV and vt3 37 mV high. Degeneration of 4 kohm damps the ringing
within about 0.8 us, and the timer's resistor is now 800 kohm, which
releases the taps 0.85 to 1.6 us after en over the corners at -40 and
125 C. At the release every tap is within 7 mV of its settled value (hand
runs of the start-up bench's taps deck, schematic, 2026-12-24).

Sections 1.117 to 1.119 are the third recorded attempt at
startup_window_error. The largest window error is now 0.118 MHz at slow
(second window, 125 C), 0.447 MHz at typical and 0.556 MHz at fast (first
window, -40 C), against 4.184, 3.311 and 2.682 MHz before (start-up bench,
schematic, signoff sim runs of 2026-12-24, and the clean-clone CI run of
commit d7c7ad3 before). The settled taps moved by at most 0.5 mV, vt2 at
fast and 125 C, where 8.6 nA no longer leaks into vt2s through the parked
diode and its off switch. The settled supply current of bias, oscillator and
coil rose by at most 0.31 uA (0.6 uW at fast and 125 C), which leaks from
the parked vt3 diode's drain through its off switch. On a relock with en
held high, where the precharge lasts PRESET's 320 ns alone, the taps dip by
up to 167 mV in the first 100 ns, while the sinks act before the followers'
gates are up, and are let go within 16 mV, against up to 77 mV for the cell
before (hand runs of the taps deck with the precharge pulsed 8 us after
en_vco, schematic, 2026-12-24, at typical and 27 C, slow and 125 C, fast and
-40 C).

1.120 Tap precharge under mismatch
----------------------------------

In 8 mismatch samples at typical and 27 C the taps are released up to 55 mV
(vt2) and 26 mV (vt3) off their own settled values, and the first window's
error is estimated at 0.3 to 3.2 MHz, against 0.8 to 5.2 MHz for the cell
before section 1.117 (same seeds, estimated from the pulls of section 1.119,
hand runs of the start-up bench's taps deck, schematic, 2026-12-24). The
largest sample's vt2 rose from the pull-up unit against the diode's sink unit
(0.34 uA into vt2s) and the follower's own density error. The start-up bench
runs without mismatch, so startup_window_error does not see it.

1.121 Oscillator operating points at -40 C
------------------------------------------

Source stepping from the junction start took 500 to 1,200 iterations for
each operating point of the oscillator's decks, about a quarter of each
point's time. Those decks now start from nodesets taken from one point of
the same folder, header and supply, solved the usual way in a process of its
own, and Newton then converges in about 10 iterations (vco bench at
typical, 935 s before and 590 s after, one run at a time, signoff sim,
schematic, 2026-12-24). The seed was first used at 27 and 125 C only, where
every vco figure came out the same. At -40 C source stepping alone stops
short of the solution: vt3 and the varactor gates behind it sat 11 mV low,
with 0.8 mV across gate resistors that carry no current. From the seed the
solution is found and holds at a relative tolerance of 1e-6; every cold
frequency moves by about -1 MHz (band 0 at 1.26 and 1.71 V, typical), so
the cold figures are now taken from the seeded start as well. At slow every
vco row came out as before (signoff sim of the vco bench at slow, schematic,
2026-12-24). At fast, Newton from the seed fails at every cold point and
source stepping takes over as before.

1.122 Mismatch samples drawn again by merged fingers
----------------------------------------------------

The kit's standard cells list each finger of a wide device as a transistor
of its own. The benches' kit-cell reader now merges fingers on the same nets
and sizes into one instance with mult and m, which cut the loop bench's
locked deck over its first 50 ns from 125.7 to 87.1 s with the same supply
current (hand run, schematic, 2026-12-24). The kit draws one mismatch for
each instance and divides it by the square root of mult, so the merged cell
has the spread of its fingers, but each sample now draws other values, and
every draw after the first merged cell moves. With the new draws the
quadrature bench's worst pair is 2.595 deg typical, 3.573 deg slow (sample 8)
and 1.679 deg fast, against 2.066, 2.725 and 1.836 deg before, and
div_quad's own spacing 1.60, 2.22 and 1.44 deg (signoff sim runs of the
quadrature bench, schematic with div_quad extracted, 2026-12-24, and the
clean-clone CI run of commit d7c7ad3 before). The row quadrature of 3 deg
is not met at slow. The cells are the same and the spread is the same, so
the row's margin was thinner than 20 samples had shown: 0.28 deg at slow
before, and no sample set shows the tail. The row stands in signoff/pending
with its figure; a repair of the phase buffers' spread is not built yet.

1.123 CI time, fourth round
---------------------------

The start-up bench, the pfdloop bench's held bands and the cold quadrature
samples took CI past its budget again. This round cut the decks without
shortening any reading. A standard cell's fingers are merged into one
instance (section 1.122). The oscillator decks start every operating point
from a point solved at 27 C (section 1.121). The pfdcp bench's loop and held
band runs moved to the pfdloop bench and the pump bench's locked cycles to
the pumpcharge bench, so that their halves run side by side, with the
detector's runs batched over temperature. The slow corner's cold quadrature
run shares each sample's ngspice process and uses KLU, and the model bench's
tap and net-charge runs stop where their last reading ends. The loop bench's
run lengths were judged from full runs' traces cut short and kept, and the
flow's density and utilisation settings gave no gain and were left as they
were.

The clean-clone CI run of commit 82faccc passed with SIGNOFF OPEN (38 of 42
rows, the four open ones in signoff/pending) in 2,661 s with a processor
time of 193 minutes, against 3,000 s and 243 minutes for commit d7c7ad3. Two
other runs used up to four of the eight cores beside it, so its wall time is
not an idle machine's. The processor time is still over the 160 core-minutes
of the bench runs, and the loop and model benches, which hold every block,
take about half of the run folders' time. The overrun stands in
signoff/pending as ci_time.

1.124 Drawn tank below its range
--------------------------------

With the schematic's sizes, the extracted oscillator ran 4 to 6 % lower than
its schematic. On the core bench the highest frequency at slow was 3.983 GHz
(range margin -2.84 %) and the lowest at fast 3.693 GHz (5.31 %), with 4.165
and 3.491 GHz at typical (signoff sim runs of the core bench, extraction,
2026-12-24). Each tank node carries about 140 fF of wiring. About 80 fF of it
couples into the bottom plates of the bank and coupling capacitors at the
capacitor edges, where Magic extracts a fringe beside the kit model's own
perimeter term, so part of it is likely counted twice. Lanes at twice the
pitch left that coupling unchanged (outp to bp3 20.1 fF at either pitch).
The fixed capacitor was split into two mirrored halves and made smaller, and
the bank units larger. Halves of 7.70 um with 4.66 um units gave 3.37 % at
slow and 2.39 % at fast. After the wide fingers and narrower bank arrays
(sections 1.127 and 1.125) it stood at 3.63 and 2.24 %, and halves of 7.86 um
gave 2.76 and 2.77 % (7.12 % typical). With the re-weighted bank of section 1.125
the core bench gives 2.67 % at slow, 3.32 % at fast and 7.01 % typical
(signoff sim runs of the core bench, extraction, 2026-12-24). The vco bench,
which adds the divider's own loads, gives 4.192 GHz at slow (2.24 % above
4.10 GHz) and 3.756 GHz at fast (3.69 % below 3.90 GHz), with 3.550 to 4.367
GHz at typical (signoff sim runs of the vco bench, extraction, 2026-12-24).

1.125 Band overlap lost at the binary steps
-------------------------------------------

With equal bank units the band overlap at slow fell to 24.28 % at the step
from band 7 to band 8 (75.7 MHz, against 31 to 47 MHz for the steps of bit
0), and 35.2 % from band 3 to band 4 (vco bench at slow, extraction,
2026-12-24). The bits' weights in tank capacitance were 1 : 2.4 : 5.0 : 9.9.
A bit that is off leaves its capacitor in series with about 15 fF of its
own wiring and switch, which does not scale with the bit and takes a larger
share of a small one. The units are now 5.10, 4.865, 4.725 and 4.66 um from
bit 0 to bit 3, and the least overlap is 46.04 % at slow, 49.90 % typical
and 53.29 % fast (signoff sim runs of the vco bench, extraction, 2026-12-24).

1.126 High-poly resistors extracted with another model
------------------------------------------------------

Magic names a drawn 0.35 um high-poly resistor sky130_fd_pr__res_high_po_0p35,
whose model gives 14 % more than the generic res_high_po of the same length
that the schematic used (111.2 against 97.6 kohm at l = 99.5 um, ngspice
operating point at 27 C, 2026-12-24). With the schematic's lengths vt3 sat
at 0.8047 V at 27 C (start-up bench at typical, extraction, 2026-12-24). The
schematic now names the same device as the layout, with lengths that give
the resistances of before, and vt3 is 0.7905 V in the same bench.

1.127 Extracted oscillator slows every deck that holds it
---------------------------------------------------------

The first drawing gave 757 devices, one for every finger, and one transient
of the bias bench's deck took 10.9 s against 1.07 s with the schematic (hand
runs of a bias bench deck at typical, -40 C, 6.1 us, 2026-12-24); the vco
bench's coarse map took 712 s. The varactors, bank switches and the
regulator's pass device now use wide fingers (495 devices), which brought
the same deck to 3.7 s and the coarse map to 197 s. The extracted deck is
still about three times slower, so the time-outs of the benches that hold
the whole oscillator were raised (vco from 30 to 45 minutes, model from 30
to 45, loop from 45 to 70) to keep a slow run from failing as a time-out in
CI; no figure or row depends on them.

1.128 Tap operating point stalled under mismatch
------------------------------------------------

In the vco bench at typical, source stepping failed in the taps deck of
sample 20 on the extracted oscillator, and the transient operating point
that ngspice then ran had not finished when the bench stopped at 30 minutes
(signoff sim, 2026-12-24). The same deck run alone converged in 4 s six
times. The taps' decks now start from the nominal operating point.

1.129 Deep n-well junctions
---------------------------

Magic extracts no well diodes, and LVS refuses the schematic's pw2dn and
ps2dn junction devices, which the layout cannot carry. They left the
schematic, with the altermod lines of the decks that set their series
resistance to zero. The extraction holds the p-well junction as a fixed
capacitance from cs to vdd (26 fF at 0.12 fF/um^2), against about 0.39
fF/um^2 at zero bias in the kit's diode.

1.130 Drawing rule failures
---------------------------

The shared finger row draws its local interconnect shorter than its contact
column when a finger is 4 um wide, which broke ct.4 on 680 contacts; the vco
script draws the whole column in local interconnect. Fingers of 16 and 20 um
left p-diffusion more than 15 um from the n-tap under them (LU.3), so
fingers over 12 um get a second tap above the gate bar. Risers beside a
capacitor's bottom plate broke capm.11 and capm.2b until the spine moved 2
um away from the rows.

1.131 Mismatch drawn for every extracted finger
-----------------------------------------------

The schematic repeats a kit device with m, which draws one mismatch for all
its copies, while the extraction lists every finger as a device with a draw
of its own, so the samples of the vco bench's taps are drawn again and the
figures that rest on them move. With the extraction the largest tap shift
over 20 samples is 66 to 69 mV (vt3, sigma 31 to 32 mV), and the least
inversion margin falls from its nominal value by 0.039 to 0.049 V: 0.2262 to
0.1869 V at typical and 0.0779 to 0.0387 V at fast, both at 125 C with the
corner's own supply, and 0.3337 to 0.2878 V at slow (signoff sim runs of the
vco bench, extraction, 2026-12-24). On the schematic the row read 0.1148 V
at typical and -0.0363 V at fast, from nominal margins of 0.1577 and 0.0063 V
(vco bench, schematic, clean-clone CI run of commit d7c7ad3). The fall under
mismatch is about what it was, and the rise comes with the nominal margins,
which the drawn cell's wider varactor fingers and resistor model moved;
which part each takes is not measured.

1.132 First rule check of the drawn charge pump
-----------------------------------------------

The first GDS of the charge pump failed 16 rule groups in Magic and KLayout.
The landing pads of the MIM top plates sat 0.6 um above the bottom plates,
inside the 1.2 and 1.34 um that capm.2b and capm.11 ask. The met3 pads where
the tracks meet their columns were 0.3 um squares, under the minimum area and
the via enclosures. On devices wider than 4 um the contact column's mcon
array ran past its li, and the p-diffusion of the 16 and 20 um fingers lay
more than 15 um from the n-tap above the row (LU.3). The pads were moved
1.8 um above the plates and made 0.7 by 0.4 um, the mcon array is now held
inside the li, and every row has a second tap strip under its straps.

1.133 Switch gate lines of the first pump layout
------------------------------------------------

In the first pump layout each driver's PMOS and NMOS sat in different rows,
and the steering switches in a third, so each switch gate ran through a met4
column and two channels. The gate lines came out at 26 to 31 fF against the
4 fF the schematic had estimated, and the locked cycles at typical gave a
net charge of 15.12 fC (against 7) and a dummy error of 49.1 mV (pumpcharge
bench, schematic with the pump extracted, signoff sim run of 2026-12-24).
Hand runs of that bench's locked deck at 0.45 V, with the parasitic
capacitors of chosen nets taken out of the extracted pump, pointed at the
gate lines: without them the cycle gave -3.10 fC and 29.6 mV, without those
of xp and xn -4.20 fC and 61.4 mV, and without those of the buffer's inner
nodes no change (extracted, 2026-12-24). Each steering pair is now drawn
between its two drivers, with the drivers' other halves in the same row, so
every switch gate is one short track of 12 to 15 fF. The same bench then gave
4.05 fC and 26.75 mV at typical (extracted, signoff sim run of 2026-12-24).

1.134 Rail supply read by device names
--------------------------------------

The pump bench read the rail comparators' supply as the drain currents of
named devices (xmlr1, xmh3 and so on). The extracted pump renames every
device, so the first pump bench on the extraction stopped with 'no such
vector'. The bench now finds those PMOS by their nets, from vdd into ve,
vlow, ls, below_b, ha, hb and above, in whichever netlist it is given.

1.135 Up current at the top of the window
-----------------------------------------

The pump's own row asks that the up and down currents differ by at most
28 uA at the trim the logic applies, anywhere in the control window. With
the 20 um up switches it read 29.11 uA typical, 22.1 uA slow and 42.2 uA
fast, each at the top of the window (match bench, extracted, signoff sim runs
of 2026-12-24; 29.17 uA typical on the schematic). At 1.35 V the up switch
dropped 176 mV at 701 uA and left the up sources 0.25 V, at the edge of
saturation (hand run of the match deck, schematic, 2026-12-24). The switch
pair was widened, each width drawn as two fingers because one finger over
15 um wide lies too far from its taps (LU.3):

* 30 um: 19.33, 14.53 and 30.56 uA, but the locked cycle at slow reached
  7.00 fC against the net_charge limit of 7 fC (pumpcharge bench).
* 40 um: 17.62, 15.51 and 27.11 uA, but 7.92 fC at typical and a dummy
  error of 37.5 mV.
* 25 um, kept: 22.34, 16.77 and 33.95 uA, with 2.81 fC typical, 4.30 fC
  slow and 5.77 fC fast.

The rest at fast is the output conductance of the sources and sinks: over
the window the down current rises from 893 to 923 uA while the up current
falls (match bench, fast, extracted). Meeting 28 uA there needs cascoded or
longer units, which are not built. The row stands as pending with its
figure.

1.136 Pump noise grouped by device names
----------------------------------------

The model bench groups the pump's noise by the node it enters, and named the
devices of each group (xmpd, xmub and so on). On the extracted pump the first
model bench at typical stopped after 677 s with 'no noise from xcp.xmd0 ...'
(signoff sim run of 2026-12-24). The groups are now named by the nets that
their devices' channels touch, and a resistor drawn in segments joins its
group through the nodes between its segments. On the schematic the groups
hold exactly the devices they named before. The second run stopped on the
extracted resistors, whose kit model of fixed width wraps the generic one,
so their noise is named one level below the instance. That reading also
showed that a resistor's body and head vectors both named one device, and
the later one replaced the earlier, so every resistor's body noise had been
left out of its group and of the device sum. Vectors of one device now add
up, and a device's noise counts for the instance that holds it.

1.137 A layout fault that no longer applied
-------------------------------------------

The pump's layout fault was written as a patch before the script's comments
on the unit keys were added, so its hunk no longer matched, and the first
clean-clone CI run with the drawn pump stopped its fault with 'patch exited
with 1' (SIGNOFF FAIL for charge_pump). The patch was made again against the
script as it stands, and signoff caught it by LVS (signoff run of the pump's
configuration, faults alone, 2026-12-24). Every fault patch was checked
with git apply --check before the next CI run.

1.138 CI time-outs after the oscillator and pump were extracted
----------------------------------------------------------------

The first clean-clone CI run with every bench on the extracted oscillator
and pump (commit 566a0f0, 2026-12-24) ended in SIGNOFF FAIL for swarq. Its
processor time was 447 minutes against 193 for the run of commit 82faccc,
and its run folders show the model bench at 38 to 41 core-minutes a corner
and the loop bench at 40 to 45. The model bench at fast passed its 45-minute
time-out and the pfdcp bench at fast its 10 minutes, so the rows they feed
gave no value there. The time-outs are now 90 minutes for the model and
loop benches and 20 minutes for the pfdcp bench, and the overrun stands in
signoff/pending as ci_time. No clean-clone run has tried them yet.

The same run printed two other misses. The fitted bandwidth of the loop
bench's step run came out 5.23 % above loopsim's at fast, against 5 %, and
no run has yet split that between the extracted loop and the fit. The pump
fault, a patch to the pump's schematic, no longer reaches any deck, because
every bench simulates the pump's extraction; in the fault copy the
extraction named the pump's internal nets by position, and the pumpcharge
bench stopped on its probe of the dummy node. Both stand in signoff/pending
until a run repairs them, and the pump fault must move to the layout script.

1.139 Phase margin at slow on the extracted loop
------------------------------------------------

The project's CI of commit 30e5f8f (2026-12-24) failed phase_margin with
49.27 degrees at slow against 50, a row met before the extraction (52.05
degrees in the clean-clone CI run of commit 82faccc). The least point is
band 3 at the bottom of the lock region (0.605 V), where the varactors put
about 3.7 pF of vtune load on the filter against 2.2 pF at mid control, and
the pole that R1 makes with C2 and that load falls to about 6 MHz against a
3.3 MHz crossover. The clean-clone CI run of commit 566a0f0 had shown the
same 49.27 degrees, but its model bench at fast timed out, so the row gave
an error there and not a miss.

loopsim analyse and coldstart on that run's three parameter files, with the
filter line scaled, gave the figures below (model). Raising that pole needs
a smaller R1 or less load on vctrl. A larger R3 cost margin
(R3 x 4: 47.36 degrees at slow), because it isolates the load without
removing it. C1 x 1.4 alone gave 50.23 degrees at slow, and C2 x 0.35 with
R3 x 0.5 added 1.3 degrees (51.55 predicted). The model bench at slow on
that filter (C1 84 pF, C2 0.09 pF, R3 128 ohm, R1 still 6.5 kohm; signoff
sim run, extracted oscillator and pump, 2026-12-24) gave 50.87 degrees and
2.662 to 3.660 MHz, because each pulse's charge now also reaches the vtune
load, vctrl moves less during the pulse, and the small-signal charge against
phase offset rose by about 3 % (1.228e-14 against 1.188e-14 C at 20 ps).
That gain was taken back in R1. With R1 x 0.97, loopsim on the slow run's
parameter file and on the other two corners' files with the new filter and
the new offset charge (measured at fast by the loop bench, scaled by 1.03 at
typical) gave 56.34, 51.90 and 61.15 degrees (typical, slow, fast) and 2.421
to 3.582 MHz (model). The filter is now R1 6.3 kohm, C1 84 pF (42 units), C2
0.09 pF and R3 128 ohm.

The same change repaired bandwidth_fit at fast (section 1.138). The loop
bench at fast on C1 84 pF, C2 0.09 pF, R3 128 ohm and R1 6.5 kohm fitted a
loop gain of 1.023 of loopsim's, a closed-loop bandwidth 2.58 % above the
model's against 5.23 % before, and a model_error_pct of 3.01 (signoff sim
run of the loop bench, oscillator, pump and div_quad extracted,
2026-12-24). The likely cause is the pulse's charge on the small node at
vctrl, which the smaller R3 now shares with the vtune load within the
pulse; no run has split the gap further.

The clean-clone CI run of commit 9466b91 (2026-12-24), with R1 at 6.3 kohm,
gave phase_margin 56.46, 51.90 and 61.15 degrees and 2.422 to 3.582 MHz
(typical, slow, fast; model) as predicted, and bandwidth_fit -2.01, -4.76
and +2.60 %, so the fit now has its least room at slow (0.24 %).

1.140 Pump fault drawn in the layout script
-------------------------------------------

The pump's circuit fault (a trim unit's drain on vctrl) now patches the
pump's layout script, and the fault's run builds the layout before its
extraction. Its extraction has no LVS to carry the schematic's net names, so
the layout script puts a text label, with no pin shape, on each internal net
that a bench probes (dummy, xp, xn, pd, nd, vr and rg); Magic then names
these nets in the extraction and the LEF keeps its 15 pins. On a patched
copy the pumpcharge bench read 240.52 fC of net charge at trim 9 and
typical against 7 fC (signoff sim run, extraction of the patched layout,
2026-12-24).

1.141 The 100 MHz mode's cold start with the 125 MHz mode's cycle counts
--------------------------------------------------------------------------

clk and fbc are prescaled alike in every mode, so the count windows, TARGET
and TYPICAL_COUNT hold as they are, but clk runs at 50 MHz in the 100 MHz
mode. With every state timed in the cycles of the 125 MHz mode, the cold
start over 8 divider phases locked 21.22 to 22.32 us after reset at the
typical, slow and fast band maps against 20 us (logic cases with the mode
held to the 125 MHz timing on a scratch copy of pll_ctrl, model,
2026-12-24). The five count windows alone took 16 us. The 100 MHz mode now
counts over 4/5 of SEARCH_WINDOW (2.56 us at the reset value) and scales
the count by 5/4, and OFF, BIAS, PRESET and SETTLE take 26, 77, 16 and 7
cycles, the same times as in the 125 MHz mode. The same cases then locked
17.80 to 19.06 us after reset (signoff sim run of the logic bench,
2026-12-24). A half-count stands for 15.6 MHz in that mode against
12.5 MHz, which the band-edge cases of the 125 MHz mode do not cover.

1.142 A 250 MHz reference clocks pll_ctrl at 125 MHz until the mode is written
-------------------------------------------------------------------------------

MODE resets to the 125 MHz mode, so m250 is low and the prescaler of clk
divides by 2. With a 250 MHz reference, clk then runs at 125 MHz from
reset until software writes the 250 MHz mode and BIAS raises m250, and
again from a reference switch to the write when software switches the
reference first. The flow times clk at 16 ns only. pll_ctrl applies a mode
written in BIAS at once and times BIAS again from the write, so the bias
still gets its 1.54 us, and the README asks software to write the mode
before it switches the reference. Nothing yet bounds the APB write itself
at 125 MHz; a reset value of the mode taken from a pin, or a prescaler that
divides by 4 until the first write, would.

1.143 Relock after standby above the 5 us aim
---------------------------------------------

A wake keeps band and trim and counts the kept band once, and then runs
PRESET (0.32 us), SETTLE (0.13 us), a count window of 2.56 us, the
handshake and LOCK_WINDOW (1.02 us) before the loop's own settling. It
relocked 5.25 to 5.26 us after the write that cleared standby on the
typical band map in the three modes, and 5.62 us when it woke on the 125 C
tuning after a search on the -40 C tuning (logic cases, model, signoff sim
run of the logic bench, 2026-12-24), against the aim of 5 us. A half-length
window on the wake would save 1.28 us but would judge the kept band to
25 MHz, where the verdict's margin is 50 MHz, so it was not built.

1.144 Setup slack lost to the mode's timer loads
-------------------------------------------------

With the modes and standby first built, the routed pll_ctrl missed setup by
0.974 ns at the slow corner (flow bench, signoff sim run of 2026-12-24),
from TARGET through the search's verdict to the sequencer's timer. The
per-mode cycle counts were written as a mode-selected value minus one, so
the synthesis shared one subtractor among the timer's loads and put it
after the verdict. The loads are now constants chosen by the mode, and the
search and the wake share one verdict distance. The flow bench then gave a
setup slack of 0.684 ns, a hold slack of 0.133 ns, no router violation and
2.41 mW (signoff sim run of 2026-12-24, commit 05945b3), against 0.575 ns,
0.109 ns and 2.38 mW before the modes (clean-clone CI runs of commits
9466b91 and 82faccc).

1.145 The behavioural model stuck at unknown values under a reset held from time zero
---------------------------------------------------------------------------------------

The first build of the behavioural model reset its prescalers and dividers
with rst_n, and a testbench that held rst_n low from time zero gave the
asynchronous resets of pll_ctrl and of the model no falling edge. clk never
left its unknown value, so the register block's reset values never loaded,
SEARCH_WINDOW read unknown and the sequencer hung in COUNT (Icarus run of
the model's test on the synthetic parameter file, 2026-12-24). The
prescalers and the TSPC divider now have no reset, as on silicon, and start
from zero, so clk runs through reset, and the model's reset starts high and
follows rst_n from 1 fs on, so a reset held from time zero has its edge.
The model's test holds rst_n low from time zero before its first case.

1.146 Divider bench over its time on the whole detector
-------------------------------------------------------

The first divider bench loaded fb with the whole pfd, ran the reference's
clk_pre in the same transient and limited the step to 10 ps. At typical it
simulated about 3.4 ns of circuit time a second, and signoff stopped it after
10 minutes with only the three -40 C runs written (signoff sim run,
2026-12-24). fb sees only the gate of pfd's first buffer inverter, so the
bench now loads fb with pfd's two buffer inverters and a capacitance for what
follows them, and runs the reference's clk_pre in a deck of its own. In a
60 ns run at typical the cut detector took 10.3 s of transient time against
17.7 s, and a 40 ps step limit, without the reference's clk_pre, took 3.5 s.
The 40 ps limit moved the fb edge by 8 ps against 10 ps (178.0 against
170.6 ps after div1g).

1.147 div_cml2 stayed balanced without mismatch
-----------------------------------------------

In the second divider bench at typical, div_cml2 divided at -40 C but at
125 C its output stayed low for the whole 528 ns run, and the count stopped
on 9 input edges in the window (signoff sim run, 2026-12-24). Both latches
sat at their balanced point, which a symmetric circuit with a symmetric clock
never leaves in a simulation. The .ic that was meant to unbalance the master
latch was dropped, because ngspice discards .ic when the operating point
falls back from gmin and source stepping to its transient method. The chain
now runs with the kit's mismatch and a fixed seed, which unbalances the
latches as noise and mismatch do on silicon.

1.148 Quadrature at typical moved with the new divider's draws
--------------------------------------------------------------

With the programmable div_tspc the quadrature bench at typical gave a worst
pair of 3.098 degrees in sample 9 against 3, where the same sample had given
2.380 degrees with the divider by 8 (signoff sim run, schematic with div_quad
extracted, and a hand run of that sample's deck, 2026-12-24). The kit draws
mismatch in the order of the devices, and div_tspc comes ahead of the phase
buffers, so its new devices moved every later draw. With div_tspc moved to
the end of the deck, sample 9 gave 1.516 degrees with either divider, so the
new divider's load on div_cml2 did not move the spacing. The row stays
pending with its new figure.

1.149 div_cml2 followed a sine clock at 125 C
---------------------------------------------

The divider bench first drove div_cml2 with a 2 GHz sine of 0.47 V a side
behind div_quad's 520 ohm loads. With the latches unbalanced by mismatch,
div_cml2 at typical and 125 C toggled on every clock edge, its output ran at
2 GHz, and div_tspc counted 37 missing and 10 extra edges in the mode by 8
(signoff sim run, 2026-12-24). div_quad's outputs in the quadrature bench at
typical swing 0.51 V a side with 65 ps edges (20 to 80 %), and a trapezoid of
that swing and those edges behind the same loads made div_cml2 divide at
typical and 125 C (hand run of the bench's deck). The bench now uses that
trapezoid. The sine's failure shows that div_cml2 has little margin on its
clock at 125 C, and no run of the whole chain from the tank at 125 C is
recorded.

1.150 Relock after standby with the loop closed during the count
-----------------------------------------------------------------

The wake of section 1.143 held vctrl at vdd/2 through its count and began
the lock window only after the verdict, so the wake took 5.25 to 5.26 us
against 5 us. The wake now closes the loop from SETTLE on: the detector and
pump run and preset is released while the kept band is counted once, so
the lock window runs during the count. LOCKED is still entered only through
ACQUIRE after the verdict in DECIDE, and the count keeps its full window and
its margin of 4 half-counts. The wake then relocked 3.15 to 3.20 us after
the write that clears standby in the three modes, and 3.15 us on another
temperature's tuning (signoff sim run of the logic bench, model,
2026-12-25).

The closed loop pulls the frequency during the window. When the band is
right the pull is toward 4.0 GHz, so the count lands nearer TARGET than it
would at vdd/2. When the band cannot reach 4.0 GHz at any vctrl the loop
rails and the count misses as before. The hazard is a band that reaches
4.0 GHz only past the window's edge, because the loop follows it out of the
window and pulls the count onto TARGET. The count alone then keeps the band,
the rail flag keeps lock off and the relock waits out the acquisition
time-out. With the kept band reaching 4.0 GHz 2 MHz past either edge of the
window, and the verdict on the count alone, the wake relocked on a
neighbour 52.26 to 52.40 us after the wake (logic cases on a scratch copy
with that verdict, model, 2026-12-25). The wake's verdict therefore also
needs the rail flag low at the window's last clk cycle. The same cases then
searched at once and relocked 19.49 to 19.63 us after the wake (same run as
above), and the fault logic_wake_rail_ignored plants the verdict on the
count alone.

A band whose vctrl settles inside the window but shows a single rail sample
on that cycle is searched again, which costs a search. A count outside its
margin, or a rail at the window's end, now starts the search through PRESET
instead of SETTLE, because the loop may have left vctrl at a rail. A kept
band more than 4 half-counts from TARGET at vdd/2 that still reaches
4.0 GHz inside the window can now be kept, because the count sees the
loop's frequency rather than the frequency at vdd/2. The COUNT register
after a wake reads that closed-loop count.

With this wake the flow bench gave a setup slack of 0.894 ns, a hold slack
of 0.128 ns, no router violation and 2.44 mW (signoff sim run of
2026-12-25, commit f3556e7).

1.151 div_cml2 stops at fast and 125 C in the divider bench
-----------------------------------------------------------

At fast (ff, 1.89 V) and 125 C the divider bench's div_cml2 divided for about
4 ns after the operating point and then stopped with its output low in every
mode, so div_tspc saw no input edge and the bench gave no value of
divider_edges or prescaler_edges at fast (signoff sim run, 2026-12-24). The
same corner at -40 C counted no missing or extra edge in any mode, and so did
typical and slow at every temperature. div_tspc itself divides at ss, 1.71 V
and 125 C and at ff, 1.89 V and -40 C. The cause inside div_cml2 is not
found yet. A hand run at that point spent more than 10 minutes in its
transient operating point and was stopped. Both rows stand in pending.

1.152 Drain switches of the bias outputs starved at ss and -40 C
----------------------------------------------------------------

The mode units of ib_cp were first cut at the drain by single nfets, gated
by m250, m100 or an always-on copy. At ss, 1.71 V and -40 C the pump's bias
diode sits near 0.85 V, which leaves such a switch too little V_GS with its
body effect, so it starved both units of the 125 MHz current: ib_cp read
0.608 of that current with m250 against 0.5, and 1.143 with m100 against
1.25 (bias bench, schematic, hand run on the kit's ff, tt and ss headers
without mismatch, 2026-12-24). Every switch at a bias output is now a
transmission gate, whose pfet carries the current where the nfet runs out
of V_GS. At that point the gate still drops about 0.3 V, so the mirror's
V_DS shrinks and the cut outputs read up to 0.5 % less than before at slow
and -40 C (ib_d2 74.27 against 74.64 uA), and at most 0.2 % less at each
corner's own temperature.

1.153 Trapezoid ringing in the bias bench after the output switches
-------------------------------------------------------------------

With the transmission gates between the mirrors and the consumers' diodes,
the trapezoid rule rang from one 50 ns step to the next after every sharp
edge: ib_pb0 swung by +-300 uA after the en step, and the settled values of
the cut outputs came out up to 75 % off. xmu = 0.49 damped it too slowly.
The bias bench now integrates with gear. On the old cell the change moved
the start times by at most 0.04 us and the settled currents by at most
0.8 % (ib_vco at fast and -40 C, where the trapezoid record of the old cell
rang as well; hand runs of the old cell with both methods, typical, slow
and fast, 2026-12-24). The modes run reads each mode as a mean over 0.5 us.

1.154 Phase buffers drew 0.84 mA each with their bias off
---------------------------------------------------------

The macro drew 3.41 mA with en_bias low and 4.11 mA with only the bias on
(standby bench's operating points, typical, schematic, hand run of
2026-12-24). Each phase_buffer's self-biased inverters hold their inputs at
their own trip point through the feedback resistor, with or without a
bias current, and drew 0.84 mA a buffer. A fifth-size copy of the bias
diode now senses ib. While ib carries no current, a footer cuts the a
side's nfet and a header the b side's pfet, so the sides rest at opposite
rails with no crowbar current, the cross-coupled pair agrees with both, and
out is low. The standby bench then read 0.25 uA a buffer in standby at
typical. A transmission gate in series with each feedback resistor, which
parks the inputs instead, was tried first and not kept: at typical it
moved the duty cycle by +0.6 % (1 um devices at ga) to -2.7 % (at a1, or
between two halves of the resistor) and the lane delay by +8 to +20 ps,
against +2 ps and -0.4 % for the footer and header of 48 um (quadrature
bench, 2 mismatch samples each, typical, signoff sim runs of 2026-12-24;
the new devices change the mismatch draws, so error_deg was not compared).

1.155 The pump's current does not follow ib_cp
-----------------------------------------------

The modes scale ib_cp by 1.25 (m100) and 0.5 (m250) so that K_VCO*I_CP/N
would hold, and the bias does so within 1.6 % at every corner. The pump's
own current does not follow: I_CP is a fraction of vdd across Rref, and
ib_cp only biases the pump's reference amplifier, dummy buffer and rail
comparators. The pump's mean current at trim 9 and mid control was 1.0004
of the 125 MHz mode's with m100 and 0.9984 with m250 (measure_mode_ratio of
the model bench, schematic pump, hand run at typical, 2026-12-24). Halving
ib_cp also halves the pump's internal bias and the copy of it that sets the
rail flag's 0.45 V threshold, which no run has checked yet. Not repaired:
the pump itself must switch its current, for example by its reference
resistor or its mirror ratio, and its ports do not carry the mode.

1.156 Standby operating points without convergence at ff and -40 C
------------------------------------------------------------------

At the fast corner, gmin and source stepping found no operating point of
the whole macro with every block on or in standby, and ngspice's pseudo
transient fallback gave block currents of either sign near 100 uA (the
phase buffers at +80 uA in one run and -80 uA in the next, 2026-12-24), or
ran for over 10 minutes. The held dynamic nodes of div_tspc and the held
latches have no DC path of their own. A 1 Gohm shunt on every node
(option rshunt) lets source stepping converge, and the bench rejects a
block that returns current to vdd.

1.157 The pump switches its own current with the mode
-----------------------------------------------------

ib_cp did not set I_CP (section 1.155), so the bias no longer switches it:
ib_cp keeps its 125 MHz value in every mode, and the bias bench no longer
judges an ib_cp ratio. The pump takes m100 and m250 instead. With m100 a
branch of four Rref segments in series, grounded by an 8 um nfet, is placed
in parallel with Rref, so the reference current rises by 1.25. With m250
two more diode units, each behind a copy of the leg switch, share the
reference current with the diode's own two, so every leg carries half.
Both are off in the 125 MHz mode, whose devices are as before. The extracted
pump's pump_match reads 22.32, 16.74 and 33.92 uA (typical, slow, fast)
against 22.34, 16.77 and 33.95 uA before, and the rail flag switches at
0.4769 V and vdd - 0.4684 V at worst at typical against 0.4767 and 0.4682 V
in the clean-clone CI run of commit 9466b91 (signoff run of the pump's own
configuration and signoff sim run of the pump bench, extraction,
2026-12-25). The pump bench measures the ratio in the row cp_ratio_error,
and the model bench's pump_mode_ratio now reads the pump's own switch.

1.158 The pump's reference runs out of headroom with m100 and at -40 C
----------------------------------------------------------------------

The reference follower Mrp sits between the diode line pd and vr (0.45 V),
so its V_DS is what the diode's V_SG leaves of vdd - vr. At typical it is
0.08 V at 27 C and 0.02 V at -40 C in the 125 MHz mode, where vr settles at
0.4405 and 0.4236 V against the divider's 0.448 V (operating points of the
pump bench's current deck at trim 9 and mid control, schematic, hand runs
of 2026-12-25). With m100 the diode needs more V_SG and vr falls to 0.4352
and 0.3983 V, and with m250 it needs less and vr returns towards the
divider. The ratios are therefore 1.2297 and 0.5055 at 27 C, 1.2372 and
0.5057 at 125 C, and 1.1721 and 0.5255 at -40 C, a cp_ratio_error of
6.233 % against 2 %, with 15.657 % at slow and 2.560 % at fast, each at
-40 C (pump bench, extraction, signoff sim runs, 2026-12-25). The 125 MHz mode's own current at -40 C carries the same
error, about 5 % below the divider's value.

A divider tap at vdd/8 (the middle of Rd4's two segments) with Rref halved
(two segments in parallel) and a mode branch of two segments was tried in
hand runs of that deck at trim 9: it gives Mrp about 0.2 V more and kept
the ratio error within 0.55 % at typical and -40 C and 0.90 % at ss, 1.71 V
and 125 C (0.81 % at ss and -40 C, where the present pump reads 15.46 %).
It is not kept, because it raises the 125 MHz mode's I_CP by the present
regulation error, 1.3 % at typical and 27 C, 1.4 % at slow, 5.5 % at
typical and -40 C and 18 % at ss and -40 C, which the loop rows and the
model bench have not seen.

1.159 Quadrature samples at fast that did not finish
----------------------------------------------------

In the clean-clone CI run of commit de983d7 (2026-12-25), five of the twenty
mismatch samples of the quadrature bench at fast (samples 1, 7, 8, 10 and
18) had not finished after the bench's 3 minutes, so the quadrature row has
no value at fast. The other fifteen gave at most 1.809 deg. The same bench
finished every fast sample before the park devices of the phase buffers and
the programmable div_tspc were added (clean-clone CI run of commit 9466b91).
The cause is not found: no run of those samples alone is recorded, and the
row stays open in signoff/pending.

1.160 div_cml2 gave no feedback clock as pll connects it
--------------------------------------------------------

In pll, ib_d2 feeds div_cml2 and its dummy, two equal diodes, and div_quad
gives 0.38 V a side at ss, 1.71 V and -40 C with high R and C. There the
whole macro (oscillator and div_quad extracted, the other blocks schematic,
band 2, preset, no mismatch, 80 ns from the operating point) ran at
3.989 GHz while div_cml2's slave latch swung 1.37 to 1.73 V, its converter
output co only 0.44 to 1.06 V, and div1g and fb never toggled (hand run,
2026-12-25). At ff, 1.89 V and 125 C with low R and C, a chain from a sine
of the tank's swing through the extracted div_quad left both latches of
div_cml2 at balance (slave 1.59 to 1.66 V, co 0.98 to 0.99 V) for 40 ns
(hand run, 2026-12-25), the stop of section 1.151.

There were three causes. The converter's low-threshold pair took its gates
from the slave latch, one resistor drop below vdd, while its drains sat one
pfet V_SG (1.2 V at ss and -40 C) below vdd, so it ran in triode with about
0.1 V across it. The clock was rebiased one lvt V_GS below vdd, which left
the tail mirrors 0.12 to 0.20 V at ss and -40 C, below their saturation
voltage, and cut the latch swing. The hold pairs' gm R at balance was 1.45
at ff and 125 C (an ideal 200 uA tail), too little to leave the balanced
state under a running clock. The divider bench did not see any of it: it fed
div_cml2 alone from ib_d2, at twice its current in pll, with a 0.5 V
trapezoid.

The clock and the slave latch's outputs are now AC-coupled and rebiased to
vbck, one lvt V_GS (a replica at 25 uA/um) above a 0.35 V lift, so the tails
keep about 0.3 V and the converter pair has about 0.3 V across it at ss and
-40 C. The converter pair is 4 um, its pfet mirror 6 um to 4 um (section
1.161), and the hold pairs 4 um (gm R 2.1 at ff and 125 C). The input
coupling, and so the load on I and Q, is unchanged. Both cells draw 1.02 mA
at typical at their operating point against 0.99 mA before, and under 1 uA
with en_div low. With a 1:1 mirror, before section 1.161, the same
whole-macro run divided from 0.9 ns, with co 0.15 to 1.72 V, and so did one
at ff, 1.89 V and 125 C with low R and C (band 10, 3.957 GHz), where the
former cell's run had not left its transient operating point after 30
minutes. A chain from the tank (tank 0.70 V, dividers enabled 0.2 ns in,
150 ns, hand runs, 2026-12-25) divided at every crossing of tt, ss and ff,
1.71 and 1.89 V and -40 and 125 C, with both pairings of passives at ss and
ff, with co 0.15 to 1.72 V at ss and -40 C and div1g's duty cycle 48 to
52 %. The divider bench now shares
ib_d2 with the dummy and clocks both at 0.38 V in its mode runs, and runs the
chain from the tank at each corner, counting fb against div_quad's I output
(chain_edges). With the former cell that run counted 41 missing fb edges
at slow, where div_cml2 stopped about 270 ns after en_div. With this one
chain_edges is 0 at typical, slow and fast, and divider_edges and
prescaler_edges are 0 in every mode at -40 and 125 C and at each corner's
own temperature (signoff sim runs of the divider bench, 2026-12-25, div_quad
extracted).

1.161 The coupled converter rested at the inverter's trip point
---------------------------------------------------------------

With its inputs AC-coupled, div_cml2's converter is exactly balanced at DC.
With a 1:1 pfet mirror co then rested at cm, one pfet V_SG below vdd, which
lies at the first inverter's trip point at ff and -40 C, so the operating
point held div1g and div_tspc's clock near mid-rail. Source stepping failed
there in the deck of div_quad's spacing bench, and its transient operating
point, with both divide-by-2 stages running free, had not finished after
the bench's 10 minutes (clean-clone CI run of commit f1661b4, stopped). The
mirror's diode was widened to 6 um against the output side's 4 um, so
balanced inputs pull co low (0.71 V at typical) and div1g rests low until
the divider runs. Source stepping then found the point in 600 to 1,251
iterations at typical, slow and fast, and the fast transient ran in 15 s
(hand runs of that deck, 2026-12-25). The chain from the tank still divided
at every crossing of section 1.160, and div1g's duty cycle moved from 49 to
55 % to 48 to 52 %.

=====================
SWARQ design review
=====================

1 Review of the plan
====================

A review of the plan against the specification and its locked rows preceded
the design work. The table below keeps every finding with its failing case, its
severity, the fix taken into the plan, and the test or run that covers it.
Where that test belongs to a part that is not built yet, the entry says so and
the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 25 MHz count and a search that ends on the last band read as fast
       leave the target up to 74 MHz above the chosen band at the slow corner,
       beyond the band's reach from mid control, so vctrl rails.
     - high
     - Both fbc edges are counted (12.5 MHz a half-count), the unmeasured
       neighbour is counted in a fifth window, the nearer band is kept and
       fail is judged on that band's own count.
     - The logic bench's cases at 0.2 and 0.8 of a count on both sides of a
       band edge with the typical, slow and fast band maps, and the model's
       lock_time row at every corner.
   * - 2
     - 32 +- 1 counts in 32 cycles accept any frequency within 125 MHz, so a
       railed or pump-disabled loop reports lock.
     - high
     - Lock by phase from the detector's wide flag, lock after 64 clean clk
       cycles, loss after 4 wide pulses in 16.
     - The wide flag is built in pfd. The logic bench's cases with the pump
       disabled (no lock), with a saturated, fast oscillator (no lock), and
       with loss of lock and relock under auto_relock.
   * - 3
     - A trim indexed by band code sets the wrong loop gain at slow and fast,
       because a locked band always runs at 4.0 GHz.
     - high
     - The trim entry of the band that runs at the target frequency at the
       typical corner is used.
     - The model's bandwidth rows at every corner, the logic case that checks
       the entry chosen on the slow and fast band maps, and the loop bench,
       which runs on the band and trim that loopsim's cold start around
       pll_ctrl picks.
   * - 4
     - The oscillator's vtune input (0.25 to 0.55 pF) against C2 = 0.5 pF
       gave 54 degrees and below 50 at slow with the detector delay.
     - high
     - Lower-impedance filter (470 uA, 24 pF, 9.5 kohm, 1.0 pF, 4 kohm) solved
       with the load and the 4 ns delay.
     - The vco and model benches measure the vtune admittance from 100 kHz
       to 100 MHz at three control voltages, and loopsim uses it (see 13).
   * - 5
     - Pushing scales as f cubed, so band 0 at the fast corner reaches
       87 MHz/V against 60.
     - high
     - Deep n-well pair with its p-well on the common source, off bank
       switches biased from vb_var, vb_var held to 0.02 V/V.
     - The pushing row at every corner over bands 0, 8 and 15 (vco bench).
   * - 6
     - At 1.89 V the lowest-biased varactor reaches -1.51 V gate to well with
       the swing, beyond the pfet threshold, so K_VCO sags or changes sign.
     - medium
     - Bias taps and coupled swing placed so that the gate-to-well voltage
       stays 0.2 V short of the threshold over the window.
     - The vco bench's inversion_margin row at every corner (at least
       0.2 V, from each varactor's threshold at its corner). The crossing
       runs (make crossings) give 0.187 V at ff, 1.71 V and 125 C, a miss
       listed under crossing_runs in signoff/pending.
   * - 7
     - Without fbc edges the count handshake never returns, and the search
       waits with neither lock nor fail.
     - medium
     - Asynchronous reset on every fbc-domain flop and a clk-domain time-out
       with its own fail code.
     - The Icarus reset test with fbc stopped and running, and the logic
       cases with fbc stopped from reset and mid-window (fail code 2).
   * - 8
     - Three ngspice processes a script put 18 processes on 8 cores, and a
       15-minute loop would pass the 30-minute bench limit.
     - medium
     - One ngspice process at a time in each bench, minutes = 45 on the loop
       bench, a transistor run sized from the loop's settling.
     - CI's own wall time, recorded in the README.
   * - 9
     - With the pair's body at vss the drain-to-body voltage reaches 2.29 V
       at the fast corner.
     - medium
     - The deep n-well pair of finding 5.
     - The vco_stress stretch row at every corner (vco bench).
   * - 10
     - Bandwidth was undefined, so one loop reads 3.0 MHz or 5 MHz.
     - medium
     - Bandwidth is the open-loop unity-gain frequency, where the phase
       margin is taken. The datasheet gives the closed-loop -3 dB figure
       beside it.
     - The model bench prints both (bw_min_mhz and bw_max_mhz, and
       bw3db_min_mhz and bw3db_max_mhz). The loop bench scales the pump
       of loopsim's step until it fits the transistor phase step and sets
       that closed-loop bandwidth against the model's for the locking band
       (bandwidth_fit, a row of the project's own, within 20 % then and 5 %
       since finding 22).

2 Second review of the plan
===========================

A second reading of the plan and the specification found the cases below.
Nothing was simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 2.1
     - wide samples UP or DN 0.5 ns after the reference edge. With feedback
       2 ns early the DN pulse is reset 0.2 ns after that edge and is gone
       at the sample, so a saturated oscillator 24 MHz fast reads clean for
       80 clk cycles between slips and is declared locked.
     - high
     - pfd also samples DN about 0.5 ns after each feedback edge, and the
       two samples are combined into wide.
     - The pfdwide bench (pfd on transistors, every corner) with feedback
       2 ns early and with aligned inputs, and the logic case with a
       saturated, fast oscillator, which must not lock.
   * - 2.2
     - A band chosen at -40 C with the target 37 MHz above mid control
       leaves the flat part of the band after an 8 MHz drift and the pump
       window after 18 MHz when warmed to 125 C, and vb_var's temperature
       drift is not bounded.
     - high
     - Budget a held band's drift over temperature and supply, bound
       vb_var's drift, and widen the flat range to cover the rest.
     - Four logic bench cases search with the oscillator's tuning measured
       at -40 C (or 125 C) and hold while it moves to that measured at the
       other extreme over 20 and 80 us; lock holds in all four. The drift of
       the held band over temperature and supply (make tuning-budget, typical
       process only) is budgeted in the datasheet against the room left.
   * - 2.3
     - With one enable synchroniser both fbc counters read the same whole
       number of periods, so the sum is always even and a step is 25 MHz.
       Bands at +46 and -3 MHz can tie at the slow corner.
     - medium
     - The falling-edge counter gets its own two-flop synchroniser, clocked
       on falling edges and fed from the clk-domain enable.
     - The logic bench sweeps the fbc phase and requires odd totals.

3 Review of the first loop on transistors
=========================================

The first loop on transistors was read against its netlists, its bench
folders at the three corners and the documents, with one timing run of the
closed-loop deck. The table below keeps each finding with the fix and the
bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The pump's dummy buffer had pfet_01v8 diode loads, so it stopped
       following vctrl above about 1.0 V, and the pump lost about 18 fC a
       cycle at 1.35 V.
     - high
     - A two-stage buffer with low-threshold input pairs and loads on both
       halves, Miller compensated, and 10 um up switches.
     - The pumpcharge bench at every corner sweeps the window and holds
       dummy_error_mv (at most 20 mV) and net_charge_fc (at most 7 fC), rows
       of the project's own. The model bench takes the pump's up and down
       currents at every trim from the same kind of sweep. The pfdcp bench
       finds the zero-charge offset and the reference sideband at 0.45 V, mid
       control and vdd - 0.45 V at every corner (reference_spur and
       static_phase_error). The planted fault that wires trim bit 0's up
       source straight to vctrl first failed reference_spur and now fails
       net_charge in the pumpcharge bench's cycle at the logic's trim (SWARQ
       design failures, section 1.91); a first planted
       fault that swapped the dummy buffer's input device drove vctrl to
       ground at fast and was not caught (SWARQ design failures, section
       1.56).
   * - 12
     - K_VCO peaked inside a band (kmax/kmin 3.3, 3.1 and 8.1), and the pump
       sat at its 350 uA floor, so no trim could hold the bandwidth.
     - high
     - Three varactor pairs on taps 0.8 V apart, the top one divided from
       vdd, with the smallest share of the swing on the lowest tap. I_CP
       runs from 450 to 930 uA in 16 steps of 32.1 uA, with the typical
       4.0 GHz band at trim 8, and the trim table is generated from the
       typical run of the model bench.
     - The vco bench at every corner holds kvco_ratio (at most 1.22) and
       inversion_margin_v (at least 0.2 V), rows of the project's own. The
       model bench's bandwidth and phase-margin rows judge every band.
   * - 13
     - The vtune load is an RC network, about 1.3 pF at 3 MHz, not the
       0.82 pF read at 10 MHz. The varactor gates also lagged vtune through
       their 40 kohm bias, which cut the phase margin by about 20 degrees
       (SWARQ design failures, section 1.30).
     - medium
     - The vco bench writes the vtune admittance from 100 kHz to 100 MHz at
       three control voltages. loopsim fits it as a network and takes the
       tuning step response as a pole-zero pair. The gate bias resistors are
       2 to 10 kohm with large tap decoupling.
     - The model bench measures both at its corner (vtune_admittance,
       tuning_step) and its rows use them. The loop bench compares the
       model with the transistors on a phase step (model_error_pct).
   * - 14
     - The band map read K_VCO 1.5 to 6 ns after the operating point, before
       the varactor gates had settled.
     - medium
     - The model's map takes 50 mV steps over mid control +- 0.25 V for every
       band, and the gate bias now settles in a few ns.
     - The model bench runs one point at each corner for 200 ns and prints
       the difference (map_settle_mhz).
   * - 15
     - One lane buffer spreads 4.6 ps sigma under mismatch, 4.7 degrees for a
       pair, about four times what the quadrature row allows.
     - high
     - Both sides of the input pair are AC-coupled into self-biased
       inverters, and a cross-coupled pair on the second inverters averages
       the two edges, so no single trip point sets the edge. One buffer
       spreads 0.91 ps sigma within a sample at typical after the third
       attempt, which gave the buffers more area and a faster input stage
       (SWARQ design failures, sections 1.49, 1.64 and 1.65).
     - The quadrature bench, 20 mismatch samples at each corner on the
       extracted divider, prints error_deg at the lane inputs and
       divider_error_deg at div_quad's outputs. The row is met at every
       corner (worst 2.62 degrees at slow, clean-clone CI run of commit
       aed4ceb), and missed at ss, 1.71 V and -40 C in the crossing runs
       (9.19 degrees, listed under crossing_runs in signoff/pending).
   * - 16
     - The whole transistor loop took 30 to 43 minutes a corner, over the
       30 minutes after which the two-run form applies.
     - medium
     - The loop bench runs the two-run form, with the lane pins as
       capacitances in the transistor phase-step run and the real lane cells
       in the short locked run that gives the power.
     - Each corner's loop bench time in CI's log, recorded in the README.
   * - 17
     - The transistor loop had not settled when its run ended, so its last
       offset moved 10 to 19 ps over the last 20 cycles.
     - medium
     - The settling run lasts until the loop has settled.
     - loop.drift_ps at every corner, at most 5 ps, a row of the project's
       own.

4 Review of the built design
============================

The design that met every row at the three locked corners was read again as
a design review, with short decks of its own at the crossings of process and
temperature that the locked corners skip (ss with -40 C, ff with 125 C), and
a second pass checked the loop, noise and lock figures by hand from the
measured parameter file. The table below keeps each finding with its fix and
the bench or run that now covers it. Findings 21, 22, 24 and 25 were repaired
after the oscillator's taps, and what is still unmet stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - In 3 of 40 mismatch samples at ss, 1.71 V and -40 C the bias rested
       in its zero-current state, one of them still 60 us after a 20 us
       supply ramp. The start-up sensed ng, which floats when the core is
       off, and its pull-up was weakest at ss and cold. restart kept
       en_bias high, so it could not kick the bias again.
     - high
     - The start-up senses the mirror current in the core branch (a mirror
       unit into a resistor) and lifts ng and nc through two followers until
       it flows. Restart drops en_bias for 32 clk cycles.
     - bias_start in the bias bench: 1 us and 20 us supply ramps and an en
       step, at -40 and 125 C, 40 mismatch samples at every corner, at most
       0 runs with an output below half its settled value. The planted
       fault bias_startup_kick_missing is caught by it. The bench started
       every sample of the old cell as well (SWARQ design failures,
       section 1.71).
   * - 19
     - The varactor taps were fixed fractions of vdd and vb_var, so the C-V
       steps did not move with the pfet threshold. At ss, 1.71 V and -40 C
       kvco_ratio was 2.045 (K_VCO down to 75 MHz/V near 0.6 V), and at ff,
       1.71 V and 125 C the inversion margin was 0.187 V.
     - high
     - The taps come from a threshold replica in the vco cell: vt1 is
       regulated at 4/3 of vb_var, a diode-connected varactor finger hangs
       below it, and vt3 and vt2 are set from that finger, so each C-V step
       moves with the pfet threshold. No tap follows vdd.
     - kvco_ratio and inversion_margin in the vco bench at the corner's own
       point and at -40 and 125 C, each at 1.71 V and at the corner's
       supply, at every corner (the bench's own temperature sweep, every
       condition printed). The inversion margin at 125 C with the corner's
       supply is not met yet and stands in signoff/pending.
   * - 20
     - The top tap followed vdd at 0.66 V/V, which cancelled the junctions'
       pushing at mid control only. Pushing at vdd +- 50 mV reached -77.2
       MHz/V at 1.35 V (tt, band 0) and -75.6 MHz/V at 1.44 V (ff, band 0),
       while the vco bench read only mid control (3.1 to 18.0 MHz/V).
     - high
     - No tap follows vdd (finding 19's fix).
     - The vco bench reads pushing at vdd +- 50 mV at both window ends, mid
       control +- 0.25 V and mid control, in bands 0, 8 and 15 and the band
       that the logic's cold start keeps, and the pushing row takes the
       largest. The crossing runs read it at ss and -40 C as well.
   * - 21
     - lock_error_ps and start_error_ps come from the settling run, whose
       oscillator and divider are fitted models, and the transistor deck
       runs 10 locked cycles only.
     - high
     - A transistor run of 30 reference cycles with the real lane cells
       starts from the fitted settling run's state (vctrl, vtune and the
       filter's zero node, shifted for the transistor oscillator's own
       frequency, and the settled phase), and its last 20 cycles are
       judged. The start error comes from the transistor step run.
     - lock_typical, lock_corners and loop_drift from the loop bench's
       locked run, lock_start and loop_correction from its step run, at
       every corner; the fitted run's figures are printed beside them as
       settling_lock_error_ps and settling_drift_ps.
   * - 22
     - bandwidth_fit puts the transistor loop's closed-loop bandwidth 7.4,
       9.0 and 11.5 % below the model's, because the taps follow vtune by 3
       to 5 % through their ladders in the loop band and the model judged
       each band with the trim of its own frequency.
     - high
     - loopsim holds the taps' slow network (an .ac of the taps to 10 kHz
       and each tap's pull on the frequency), judges every band that
       reaches 4.0 GHz at its 4.0 GHz voltage with the logic's trim, and
       takes the detector and pump as the charge a transistor run delivers
       against phase offset (20 ps to 1 ns, both signs).
     - bandwidth_fit tightened to -5 to +5 % in the loop bench. With the
       taps and the charge table alone the model lay 11 to 20 % below the
       transistor loop (SWARQ design failures, section 1.85), because its
       large pulse ran vctrl past the pump's table with nothing beside C2
       (section 1.101); loopsim now takes the pump's currents past the
       window and its output capacitance on vctrl, and the row is met
       (figures in the datasheet, from the clean-clone CI run it names).
       bandwidth_low is met at every corner, but with less than the 10 %
       margin the finding asks at fast, and a higher trim would take the
       least phase margin at slow below its aim; both are listed under
       model_aims in signoff/pending.
   * - 23
     - pll_ctrl left ACQUIRE only on clean phase samples, so a loop whose
       vctrl rails waited there forever with locked and fail both low.
     - medium
     - An acquisition time-out (ACQUIRE_WINDOW, 2,048 clk cycles by reset)
       searches once more and then raises fail with code 3. Restart, and
       start raised after being low, hold en_bias low for 32 clk cycles.
     - The logic bench's cases "pump disabled never locks and raises fail
       code 3 within 100 us", "band whose gain collapses to a tenth rails
       and raises fail code 3", "band railed by drift without auto_relock
       relocks in another band after the time-out" and the two cases of a
       bias that starts off until en_bias is dropped, and the Icarus
       search testbench.
   * - 24
     - The model scales the pump's whole noise density by its on-time
       fraction, while noise far below the reference rate reaches vctrl
       with the square of it, so the pump's jitter is overstated about 3.6
       times.
     - medium
     - A current tone at each mirror gate line and at the pump's
       outputs in the locked detector and pump deck, against a held vctrl,
       gives each noise group's transfer in lock; the .noise groups of the
       both-on deck are scaled by the square of the locked over the static
       transfer.
     - jitter_ps and jitter_pump_ps in the model bench at every corner,
       with the transfers printed (pump_transfer_*), and the jitter by
       source plotted again in doc/plots/phase_noise.png.
   * - 25
     - CI's bench runs added up to about 227 core-minutes, over the 200
       that a two-core machine runs within CI's stop, and the filter fault
       reran the 13-minute model bench at every corner.
     - medium
     - The filter fault aims at the pfdloop bench's closed-form loop rows
       and the pump fault at the pumpcharge bench's net charge. The loop bench
       maps and measures the locking band alone, the oscillator points are
       shorter, the quadrature bench loads the lanes with their pin
       capacitance, the flow runs one thread, the oscillator's decks skip
       the gmin stepping that failed at every point at fast (SWARQ design
       failures, section 1.102) and the step run lasts 20 cycles (section
       1.103). A standard cell's fingers are merged into one instance, the
       pfdcp and pump benches are split so that their halves run side by
       side, and the cold quadrature run shares the sample's process
       (section 1.123).
     - README section 5 records the core-minutes of CI's bench runs, its
       processor time and its wall time from the clean-clone run; an
       overrun stands in signoff/pending as ci_time.

5 Review of the calibration
===========================

The repaired design was read again with the loop's self-calibration in view:
the band search, the taps that the search counts against, and the lock
detector that ends it. The table below keeps each finding with its fix and
the bench, case or run that now covers it. The figures are in the datasheet,
from the clean-clone CI run it names, and what is still unmet stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The varactor taps started from 0 V at en_vco and settled through all
       five count windows (+34, +38, +12, +3 and +1 MHz at typical against
       a 12.5 MHz half-count), so the search judged bands on a tuning map
       the chip does not have yet, and every restart repeated it.
     - high
     - pll_ctrl raises precharge for the 20 clk cycles of PRESET on every
       path into a search or a manual lock. While it is high, vt2 and vt3 are
       driven from replica-matched followers of the tap string, the string's
       own nodes carry no capacitor, and the tap regulator gets a start-up
       input pair and tail. A timer in the vco holds the precharge about
       0.8 us from en, so the followers let go inside the first count
       window rather than at the end of PRESET (SWARQ design failures,
       section 1.116), and their offsets do not hold the taps through the
       search. BIAS lasts 96
       clk cycles, because vb_var at ss and -40 C needs 1.0 to 1.2 us.
     - startup.window_error_mhz, a row of the project's own (at most 3 MHz):
       the start-up bench starts bias and oscillator at the sequencer's
       timing at every corner and at -40 and 125 C, records the taps with
       the tank at rest and counts the oscillator with the taps held at each
       window's mean. The model bench measures the frequency error against
       time after en_vco at its corner, and loopsim's cold start (lock_time)
       runs with it. On the cell without precharge the same record made
       loopsim's cold start raise fail at band 8 at typical (SWARQ design
       failures, section 1.106). The row is met at every corner, at most
       0.56 MHz at fast (clean-clone CI run of commit 82faccc,
       schematic), since the followers' currents come from matched units
       and the taps are released after vt1 has settled (sections 1.117 to
       1.119). The precharge under mismatch stands in signoff/pending as
       startup_precharge_mismatch (section 1.120).
   * - 27
     - vt2 was taken halfway between vt3 and vt1 and followed the pfet
       threshold by only 38 %, so pair 2 took nearly the whole swing and its
       varactors came within 8 mV of inversion at the top of the window at
       ff, 1.89 V and 125 C.
     - high
     - Not mended. vt2 fed from a current source 0.40 V above vt3, so that
       it follows the threshold as vt3 does, raised the margin at ff and
       125 C to 0.162 V but took kvco_ratio to 1.47 at 125 C and 1.71 V, and
       was not kept. It was the row's third recorded attempt, and the row
       stands in signoff/pending with its figures.
     - inversion_margin at every corner and at -40 and 125 C with 1.71 V and
       the corner's supply, judged with the taps of the worst of 20
       mismatch samples of the tap network (vco bench). The pfdloop bench's
       held_crossover and held_phase_margin (rows of the project's own with
       the specification's limits) judge the band picked at -40 C after a
       swing to 125 C and back, and held_reach counts swings whose band
       cannot reach 4.0 GHz. The logic case of a held band that loses 4.0
       GHz shows the relock. Pushing is judged at -40 and 125 C as well.
   * - 28
     - A loop railed a few MHz short of the target gave clean runs between
       slips, so it was declared locked, the second-attempt flag was
       cleared, and fail never rose.
     - medium
     - Two comparators in the charge pump flag vctrl below 0.45 V or above
       vdd - 0.45 V (rail, synchronised into clk). A rail sample blocks the
       clean run and counts as a wide sample in LOCKED. An attempt counts as
       successful only once its lock has lasted ACQUIRE_WINDOW, so the
       second-attempt flag survives any shorter lock.
     - rail_low and rail_high in the pump bench (0.40 to 0.50 V at the
       corner and at -40 and 125 C). Logic cases with vctrl railed 2 and
       4.7 MHz short of the target and with bands that reach 4.0 GHz only
       past the window, with and without auto_relock: fail code 3 within
       twice the time-out and locked never asserted. The search testbench
       checks the attempt rule and the rail bit of STATUS.
   * - 29
     - Quadrature reached 5.91 deg at ss, 1.71 V and -40 C, outside CI,
       and 3 of 20 samples at ff, 1.89 V, -40 C with high R and C gave no
       value.
     - high
     - Cause found, not mended: at ss, 1.71 V and -40 C the standard pfet
       and nfet thresholds add up to the supply, so each buffer's first
       inverter sits nearly off at its trip point and every current and
       threshold ahead of the second stage moves the lane edge (SWARQ design
       failures, section 1.104). Two repairs with low-threshold devices gave
       4.31 and 6.33 deg and were not kept. The deck's operating point gets
       300 Newton iterations; 2 of 20 samples at ff, 1.89 V, -40 C with high
       R and C still give no value (section 1.105).
     - quadrature_cold, a row of the project's own with the specification's
       3 deg: the quadrature bench runs its 20 samples at -40 C as well at
       the slow corner, in CI. It gave 10.28 deg, 16 of 20 samples above
       3 deg, in the clean-clone CI run of commit 82faccc (schematic with
       div_quad extracted), and stands in signoff/pending.
   * - 32
     - A count check in the lock rule cannot see a loop railed 2 MHz short
       (a half-count is 12.5 MHz), and a fresh window would take the worst
       cold start past 20 us.
     - medium
     - No count in the lock rule; the rail flag of finding 28 instead.
     - The logic cases of finding 28, and lock_time as the latest of eight
       loopsim cold starts whose divider starts at eight equal steps of its
       period, at every corner.

6 Review of the spread-spectrum plan
====================================

The plan of the spread-spectrum mode was reviewed by reading, before any of
it was built. The table below keeps each finding with the fix taken into the
plan. None of its tests can run yet, because the mode stands in
signoff/pending as spread_spectrum_mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - A second-order modulator in steps of 125 ps leaves about 2.6 ps rms
       of timing error through the 3 MHz loop, and 6.9 ps if clocked by fbc,
       against the 1.5 ps of the jitter row.
     - high
     - The modulator runs on fb, the spread mode lowers I_CP to about a
       third (crossover near 1.1 MHz), and the selector's mismatch enters the
       budget.
     - Not built: a spread-mode jitter row by source at every corner with
       the Verilated modulator's residue, and a unit check of the noise
       routine against the closed form.
   * - 31
     - A 4:1 selector switched at a fixed delay leaves runt pulses at
       div_cml2's clock input somewhere between ss cold and ff hot.
     - high
     - A make-before-break CML selector gated by latches clocked from the
       phases; single steps retimed in the 1 GHz domain.
     - Not built: a transistor bench of div_quad, the selector, div_cml2 and
       div_tspc at every corner and at -40 and 125 C, counting edges.
   * - 33
     - Without the down-spread in the band search the profile leaves the
       band's flat tuning at slow and rails vctrl every triangle.
     - medium
     - The search aims at the profile's centre with its last window
       doubled, and the modulator is held at zero outside LOCKED.
     - Not built: loopsim in the spread mode at slow, 1.71 V, -40 and
       125 C with the band half a step and a half-count above the target.
   * - 34
     - Switching the mode off mid-profile is a 20 MHz step that trips loss
       of lock.
     - medium
     - The triangle starts and stops only at its top, the selection stays,
       and I_CP switches at that moment.
     - Not built: logic and loopsim cases switching the mode at the
       triangle's bottom, mid-ramp and top, with auto_relock on and off.

7 Faults found while building the reference modes
=================================================

No independent review of the reference modes, standby and the wake has been
run yet. The faults below were found while the modes were built and run,
each in the run named, and are kept here with their fixes and the rows that
cover them, so that such a review can start from them. The numbers are the
sections of SWARQ design failures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Section
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1.155
     - The bias switched ib_cp with the mode, but the pump's current is set
       by vdd/4 across Rref and ib_cp only biases its amplifiers, so I_CP
       moved by less than 0.2 % and the 250 MHz mode would run at twice the
       loop gain.
     - high
     - The pump switches its own reference: a branch in parallel with Rref
       with m100 and two more diode units with m250.
     - cp_ratio_error on the pump bench at -40 and 125 C and the corner's
       own (open, section 1.158), and the model bench's mode rows with the
       measured ratio.
   * - 1.142
     - MODE resets to the 125 MHz mode, so a 250 MHz reference clocks
       pll_ctrl at 125 MHz until software writes the mode, against the
       flow's 62.5 MHz.
     - medium
     - None yet: software writes the mode before it switches the
       reference; a mode taken from a pin at reset is not built.
     - Pending clk_before_mode_write.
   * - 1.150
     - A wake with the loop closed during its count pulls a band that
       reaches 4.0 GHz only past the window onto the target, so the count
       passes and the rail flag then holds lock off for the whole
       acquisition time-out (52 us).
     - medium
     - The wake keeps its band only if the rail flag is low at the count
       window's last cycle.
     - Logic cases waking on a band 2 MHz past either window edge; the fault
       logic_wake_rail_ignored.
   * - 1.141
     - The 100 MHz mode with the 125 MHz mode's cycle counts runs its fixed
       times and count windows at a 50 MHz clk, and the cold start took
       21.2 to 22.3 us against 20 us.
     - medium
     - Cycle counts of the mode for the fixed-time states, and a count over
       4/5 of the window scaled by 5/4.
     - mode100_lock_time on the model bench; the fault
       logic_count_unscaled_at_100mhz.
   * - 1.154
     - With their bias off the phase buffers' self-biased inverters sit at
       their trip point and drew 0.84 mA each in standby.
     - medium
     - Each buffer senses its bias line and parks both sides at opposite
       rails.
     - standby_supply on the standby bench (open at 6.5 % against 5 %).
   * - 1.160
     - As pll connects it, div_cml2 gave no fb at ss and -40 C (converter
       pair in triode) and stayed balanced at ff and 125 C.
     - high
     - Clock and converter AC-coupled to a lifted rebias, wider hold pairs.
     - chain_edges on the divider bench.

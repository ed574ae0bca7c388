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
     - Not built yet: the logic cases at 0.2 and 0.8 of a count on both sides
       of a band edge, and the model's lock_time row at every corner.
   * - 2
     - 32 +- 1 counts in 32 cycles accept any frequency within 125 MHz, so a
       railed or pump-disabled loop reports lock.
     - high
     - Lock by phase from the detector's wide flag, lock after 64 clean clk
       cycles, loss after 4 wide pulses in 16.
     - The wide flag is built in pfd. Not built yet: the logic cases with the
       pump disabled, with slipping cycles and with auto_relock.
   * - 3
     - A trim indexed by band code sets the wrong loop gain at slow and fast,
       because a locked band always runs at 4.0 GHz.
     - high
     - The trim entry of the band that runs at the target frequency at the
       typical corner is used.
     - The loop bench picks the trim from the locking band's measured K_VCO.
       Not built yet: the model's bandwidth rows at every corner and the
       logic case on the slow and fast band maps.
   * - 4
     - The oscillator's vtune input (0.25 to 0.55 pF) against C2 = 0.5 pF
       gave 54 degrees and below 50 at slow with the detector delay.
     - high
     - Lower-impedance filter (470 uA, 24 pF, 9.5 kohm, 1.0 pF, 4 kohm) solved
       with the load and the 4 ns delay.
     - The vco bench prints the vtune input capacitance at both ends of the
       window. Not built yet: the model's use of the measured impedance.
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
     - The vco bench prints kvco_min_mhz_per_v and kvco_flatness_pct from
       50 mV steps. Not run yet: the crossing runs at -40 and 125 C.
   * - 7
     - Without fbc edges the count handshake never returns, and the search
       waits with neither lock nor fail.
     - medium
     - Asynchronous reset on every fbc-domain flop and a clk-domain time-out
       with its own fail code.
     - Not built yet: the Icarus reset test with fbc stopped and the logic
       cases with fbc stopped from reset and mid-window.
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
     - Not built yet: the model prints both, and the loop bench's step
       response is fitted against the closed-loop figure.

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
       2 ns early and with aligned inputs. Not built yet: the logic case with
       a saturated, fast oscillator.
   * - 2.2
     - A band chosen at -40 C with the target 37 MHz above mid control
       leaves the flat part of the band after an 8 MHz drift and the pump
       window after 18 MHz when warmed to 125 C, and vb_var's temperature
       drift is not bounded.
     - high
     - Budget a held band's drift over temperature and supply, bound
       vb_var's drift, and widen the flat range to cover the rest.
     - Still open and listed: the runs that search at one temperature
       extreme and hold lock at the other.
   * - 2.3
     - With one enable synchroniser both fbc counters read the same whole
       number of periods, so the sum is always even and a step is 25 MHz.
       Bands at +46 and -3 MHz can tie at the slow corner.
     - medium
     - The falling-edge counter gets its own two-flop synchroniser, clocked
       on falling edges and fed from the clk-domain enable.
     - Not built yet: the logic bench checks that odd totals occur and sweeps
       the fbc phase.

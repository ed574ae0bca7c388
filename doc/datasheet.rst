===============
SWARQ datasheet
===============

1 Description
=============

SWARQ is a 4.0 GHz integer-N charge-pump PLL on SKY130. It multiplies a
125 MHz reference by 32 (or a 100 or 250 MHz reference by 40 or 16, section
4.3) and divides the oscillator by 2 in quadrature, so
four phases at 2.0 GHz (I, Q, Ibar and Qbar) reach the clock inputs of the
four lanes of an on-chip serial link. The supply is 1.8 V +-5 % and the
junction temperature range is -40 to 125 C.

The loop is type II and third order, with a loop bandwidth (the unity-gain
frequency of the open loop) of 3 MHz. The oscillator is a tail-biased NMOS
cross-coupled LC oscillator with a 4-bit binary MIM bank switched by
nfet_01v8_lvt devices. Its varactor is split into three pfet_01v8 gate
varactor pairs, which are coupled to the tank by MIM capacitors and biased
from staggered taps derived from a pfet threshold replica, so that each C-V
step moves with the threshold over process and temperature and no tap
follows vdd. The sum of the three C-V curves flattens K_VCO over mid control
+-0.25 V. vt1 is regulated at 4/3 of vb_var, and vt3 and vt2 hang from a
diode-connected varactor finger below it. While the sequencer is in PRESET,
vt2 and vt3 are driven from followers matched to their string nodes and the
regulator gets a start-up input pair, so the taps are close to their final
values when the first count window opens. The varactors stay out of
inversion over the control window except at 125 C with a high supply, where
the margin falls below the 0.2 V of the inversion_margin row (section 11
lists it). A pump-current trim chosen for the frequency each band runs at
holds K_VCO * I_CP, and with it the bandwidth, over bands and corners.

The control logic pll_ctrl is SystemVerilog and runs on clk, the reference
divided by 2 (62.5 MHz). After reset it enables the bias, presets vctrl to
vdd/2 with band 8 and precharges the taps, searches the band by counting
both edges of fbc against the reference, picks the pump trim, and releases
the loop. Lock is declared from the detector's phase flag wide and the
pump's rail flag, which marks vctrl outside 0.45 V to vdd - 0.45 V. The analog blocks are hand-written SPICE
subcircuits, and the quadrature divider div_quad is drawn, so every bench
that holds it simulates its extraction.

2 Block diagram
===============

The following diagram shows the blocks and the signals between them.

::

    ref 125M ──►┌─────┐ up,dn ┌─────────────┐ vctrl ┌─────────────┐ vtune ┌─────┐ outp,outn ┌──────┐
                │ pfd ├──────►│ charge_pump ├──────►│ loop_filter ├──────►│ vco ├═══════════╡ coil │
         ┌─────►└─────┘       └──────▲──────┘       └─────────────┘       └──▲──┘           └──────┘
         │ fb 125M            trim[3:0], preset                           band[3:0]   ║ 4 GHz
    ┌────┴─────┐ 1G ┌──────────┐ I 2G ┌──────────┐◄═══════════════════════════════════╝
    │ div_tspc │◄───┤ div_cml2 │◄─────┤ div_quad │── I,Q 2G ──► phase_buffer x4 ──► 4 lanes each
    └────┬─────┘    └──────────┘      └──────────┘   (Q carries a dummy div_cml2 input)
         │ fb ──► clk_pre ───► fbc 62.5M ─┐
    ref ─┴──────► clk_pre ───► clk 62.5M ─┴──► pll_ctrl (sequencer, band search, trim, lock detect, registers)
                                               bias ──► every block (currents, vb_var)

The coil is a pi model of 2.0 nH differential with a Q of 10 at 4 GHz and
lies outside every drawn block. Each phase drives four
sky130_fd_sc_hd__clkinv_8 lane inputs over an estimated 600 um met4 spine.

3 Pins
======

The analog macro (the subcircuit pll) has the pins given in the following
table. The static codes are driven by pll_ctrl.

======================  =========  ==========================================================
Pin                     Direction  Function
======================  =========  ==========================================================
vdd, vss                supply     1.8 V +-5 % and ground
ref                     in         100, 125 or 250 MHz reference, as the mode selects
en_bias                 in         enables the bias generator
en_vco                  in         enables the oscillator
en_pfd                  in         enables the phase-frequency detector
en_cp                   in         enables the charge pump
preset                  in         ties vctrl to vdd/2 through a transmission gate
precharge               in         drives the varactor taps vt2 and vt3 from their followers
band0 to band3          in         MIM bank code, band 0 has the least capacitance
trim0 to trim3          in         pump current trim, 16 steps
ph0, ph1, ph2, ph3      out        I, Q, Ibar and Qbar at 2.0 GHz, each to four lane inputs
fb                      out        feedback clock, the oscillator divided by N (40, 32 or 16)
fbc                     out        fb divided by 2 (by 4 with m250), counted by the band search
clk                     out        ref divided by 2 (by 4 with m250), the clock of pll_ctrl
wide                    out        phase flag of the detector, for lock detection
rail                    out        high while vctrl is below 0.45 V or above vdd - 0.45 V
vctrl                   analog     pump output and filter node, for observation
en_div                  in         enables the bias of the dividers and phase buffers, low in standby
m100, m250              in         reference mode: div_tspc by 10 with m100 and by 4 with m250,
                                   clk_pre by 4 with m250, I_CP x1.25 with m100 and x0.5 with m250
======================  =========  ==========================================================

pll_ctrl has the pins given in the following table.

======================  =========  ==========================================================
Pin                     Direction  Function
======================  =========  ==========================================================
clk                     in         62.5 MHz from the macro (50 MHz in the 100 MHz mode)
rst_n                   in         asynchronous reset, active low
fbc                     in         counted clock from the macro
wide                    in         phase flag from the macro
rail                    in         rail flag from the macro, synchronised into clk
psel, penable, pwrite   in         APB control
paddr[5:0]              in         APB address
pwdata[7:0]             in         APB write data
prdata[7:0]             out        APB read data
pready                  out        always high, no wait states
en_bias to en_cp        out        enables of the macro
en_div                  out        divider and phase buffer enable, low in OFF and standby
m100, m250              out        mode pins, changed only while the oscillator is off
preset                  out        vctrl preset
precharge               out        tap precharge, high in PRESET
band[3:0], trim[3:0]    out        band and pump trim in use
locked, fail            out        status, also in STATUS
======================  =========  ==========================================================

4 Registers
===========

4.1 Register map
----------------

The register block is APB with 6-bit addresses, 8-bit data and no wait
states. After reset the sequencer starts by itself, so a cold start needs no
access. The registers are given in the following table.

==========  ==============  ======  =========  ================================================================
Address     Name            Access  Reset      Bits
==========  ==============  ======  =========  ================================================================
0x00        CONTROL         rw      0x03       0 start, 1 auto_relock, 2 manual (MANUAL codes, no search),
                                               3 restart (write 1, self-clearing, reads 0, starts again from
                                               OFF)
0x01        STATUS          ro      0x00       0 locked, 1 lost (sticky, cleared by restart or a new start),
                                               2 fail, 3 rail (synchronised, not sticky), 6:4 fail code
                                               (0 none, 1 count out of range, 2 handshake time-out,
                                               3 acquisition time-out)
0x02        STATE           ro      0x01       3:0 sequencer state
0x03        MANUAL          rw      0x88       3:0 band, 7:4 trim
0x04        CODES           ro      0x88       3:0 band in use, 7:4 trim in use
0x05        SEARCH_WINDOW   rw      160        clk cycles in a count window (0 gives 256)
0x06        LOCK_WINDOW     rw      64         clean clk cycles before lock
0x07        TARGET_LO       rw      0x40       target half-count, bits 7:0
0x08        TARGET_HI       rw      0x01       0 target bit 8
0x09        COUNT_LO        ro      0x00       last count, bits 7:0 (half-counts of fbc)
0x0A        COUNT_HI        ro      0x00       0 last count bit 8
0x0B        ACQUIRE_WINDOW  rw      0x80       acquisition time-out in units of 16 clk cycles (0 gives 4,096)
0x0C        MODE            rw      0x00       1:0 reference mode (0 125 MHz, 1 100 MHz, 2 250 MHz; a write of
                                               3 leaves the field as it was), 2 standby
0x10-0x17   TRIM_TABLE      rw      generated  entry 2k in 3:0 and entry 2k+1 in 7:4 of 0x10+k
0x20-0x2F   TYPICAL_COUNT   rw      generated  typical half-count of band b minus 256, at 0x20+b
==========  ==============  ======  =========  ================================================================

The reset values of TRIM_TABLE and TYPICAL_COUNT are generated from the
model bench's parameter file of the typical corner. The target of 320
half-counts is 4.0 GHz in a window of 160 clk cycles, and one half-count is
12.5 MHz.

4.2 Sequencer states
--------------------

STATE reads the values given in the following table.

=====  ==============================================================================
Value  State
=====  ==============================================================================
0      OFF (start low, then 32 cycles)
1      BIAS (96 cycles, 77 in the 100 MHz mode)
2      PRESET (band 8 or the kept band, vctrl preset, precharge, 20 cycles, 16 in the 100 MHz mode)
3      SETTLE (8 cycles, 7 in the 100 MHz mode)
4      COUNT (SEARCH_WINDOW cycles, 4/5 of them in the 100 MHz mode)
5      HANDSHAKE (16-cycle time-out)
6      DECIDE
7      ACQUIRE (pump on, ACQUIRE_WINDOW time-out)
8      LOCKED (lasting after ACQUIRE_WINDOW)
9      FAIL (held until restart)
10     STANDBY (en_bias alone high, band and trim kept)
=====  ==============================================================================

The band search is binary from the MSB, and a fifth window counts the
unmeasured neighbour of the last band, so the band whose count is nearer the
target is kept. If that count misses the target by more than 4 half-counts,
fail is raised with code 1. The phase flag and the rail flag are each
sampled on clk through a two-flop synchroniser, so every second reference
cycle's phase flag is seen, and a sample is flagged when either is high.
Lock is declared after LOCK_WINDOW clk cycles with no flagged sample, so a
loop held at a rail never locks, and loss of lock after 4 flagged samples in
16 cycles, which restarts the sequence from PRESET when auto_relock is set.

A loop that has not locked within ACQUIRE_WINDOW of entering ACQUIRE (2,048
clk cycles, 32.8 us, after reset) searches once more from PRESET, and if the
second acquisition times out too, fail is raised with code 3. The time-out
runs on through any lock shorter than ACQUIRE_WINDOW, so a loop that slips
back repeatedly still reaches fail. PRESET raises precharge for its 20 clk
cycles on every path into a search or a manual lock. A restart, and
start raised after being low, hold the sequencer in OFF with en_bias low for
32 clk cycles (0.51 us), so that a bias caught in its zero-current state
starts again from its parked state.

4.3 Reference modes and standby
-------------------------------

The reference may be 100, 125 or 250 MHz. MODE selects it, and the
oscillator and the four phases are the same in every mode. The mode pins set
the blocks as the following table gives.

====  =========  ==  ====  ====  ====================  ========
Mode  Reference  N   m100  m250  clk and fbc prescale  clk
====  =========  ==  ====  ====  ====================  ========
0     125 MHz    32  0     0     by 2                  62.5 MHz
1     100 MHz    40  1     0     by 2                  50 MHz
2     250 MHz    16  0     1     by 4                  62.5 MHz
====  =========  ==  ====  ====  ====================  ========

The pump's reference current follows N (x1.25 with m100 through a branch in
parallel with Rref, x0.5 with m250 through two more diode units), so that
K_VCO * I_CP / N, and with it the bandwidth and the phase margin, hold in
every mode. clk and fbc are prescaled alike, so TARGET and TYPICAL_COUNT
serve every mode. In the 100 MHz mode the logic counts over 4/5 of
SEARCH_WINDOW and scales the count by 5/4, so a half-count stands for
15.6 MHz there. The mode pins change only in OFF and BIAS, with the
oscillator off, so no divider sees a short cycle, and a mode written in a
later state takes the sequencer through OFF to a cold start in the new mode.
MODE resets to the 125 MHz mode, so software must write the mode before it
switches the reference to 250 MHz, since until then pll_ctrl would run at
125 MHz.

Standby turns off the oscillator, the dividers and phase buffers, the
detector and the pump, and keeps the bias, band and trim (section 8.5).
Clearing it after a band was chosen runs PRESET on the kept band and closes
the loop while the kept band is counted once. The band is kept if the count
lies within 4 half-counts of TARGET and the rail flag is low at the window's
end, and the wake otherwise searches from band 8. The rows of the modes and
the wake are given in section 5.3 under the names mode100, mode250 and
relock_time.

5 Results by corner
===================

5.1 Corners and sources
-----------------------

Every row is judged at the corners given in the following table unless the
row names fewer.

=======  =======  ======  ===========  ========================
Corner   Process  vdd     Temperature  Resistors and capacitors
=======  =======  ======  ===========  ========================
typical  tt       1.80 V  27 C         typical
slow     ss       1.71 V  125 C        high
fast     ff       1.89 V  -40 C        low
=======  =======  ======  ===========  ========================

Each figure names its source. A schematic figure comes from the hand-written
netlists, which carry junction areas and estimated wire loads. Where the
bench holds div_quad, its capacitance-only extraction from Magic replaces
the schematic. A model figure comes from loopsim with every parameter
measured by the model bench at the same corner. The loop bench's settling
run drives the transistor detector, pump, filter and bias with the
oscillator and divider fitted to their measurements at that corner and only
sets the starting state of its locked and step runs, which are transistors
throughout and give every lock row. Jitter figures are
estimates and are marked so.

5.2 Runs behind the figures
---------------------------

The oscillator's tuning follows vtune within about 4 ns, because the
varactor gates are held by 2 to 10 kohm, except for the taps' own slow part,
which loopsim carries (the taps' transfer from vtune by .ac down to 10 kHz
and each tap's pull on the frequency). This puts 2 to 4 pF of vtune load
across the filter, which is solved on the measured load (C1 84 pF, R1
6.3 kohm, C2 0.09 pF, R3 128 ohm) with a pump of 450 to 930 uA in 16 steps.
loopsim takes the detector and pump as the charge that a transistor run
delivers against phase offset (20 ps to 1 ns, both signs), with the pump's
currents measured 0.3 V past each end of the control window and its output
capacitance at vctrl between pulses beside C2, and judges every band that
reaches 4.0 GHz also at its 4.0 GHz voltage with the trim the logic applies
there. Its cold start takes the oscillator's frequency error while the taps
settle from the start-up record that the model bench measures at the
sequencer's timing, and the lock_time row is the latest of eight cold starts
whose divider starts at eight equal steps of its period. The pump's noise is
grouped by the node where it enters, and each group is scaled by the
transfer that a current tone at that node shows in the locked detector and
pump deck against a held vctrl.

The loop bench settles the loop with a fitted oscillator and divider,
because one whole transistor run that settles to 5 ps would take about 1 us
of simulated time, and then runs every block on transistors from that state.
The band and trim of every run are the ones that loopsim's cold start around
pll_ctrl picks at that corner. The following table gives its three runs.

========  =============================================================  ==========================================
Run       What runs                                                      Figures
========  =============================================================  ==========================================
settling  detector, pump, filter and bias on transistors, oscillator     settling_lock_error_ps and
          and divider fitted to the corner's measured tuning, vtune      settling_drift_ps (printed, not judged),
          admittance and tuning step, 0.6 us from an aligned start       and the starting state of the runs below
locked    every block on transistors with the real lane cells, 30        lock_error_ps, drift_ps, count_ok,
          reference cycles from the settled vctrl, vtune, filter zero    power_mw
          node and phase, shifted for the transistor oscillator's own
          frequency, so it starts on frequency by construction; its
          last 20 cycles are judged
step      every block on transistors with the lane pins as               start_error_ps, correction_ok,
          capacitances, 20 reference cycles after a 0.7 ns phase step    model_error_pct, bandwidth_fit_error_pct
          from the settled state, and loopsim's step from the same
          start
========  =============================================================  ==========================================

Several benches judge what the locked corners hide, because those corners
pair ss with 125 C and ff with -40 C, where the threshold shifts of process
and temperature cancel. The bias bench starts the bias cell from a 1 us and a
20 us supply ramp and from an en step, at -40 and 125 C, over 40 mismatch
samples at every corner. The vco bench reads kvco_ratio, inversion_margin and
pushing at -40 and 125 C with 1.71 V and with the corner's supply as well as
at the corner itself, and judges the inversion margin with the taps of the
worst of 20 mismatch samples. The start-up bench starts bias and oscillator
at the sequencer's timing at the corner and at -40 and 125 C and gives the
frequency error in each of the five count windows. The pfdloop bench gives a
closed-form crossover and phase margin of the locking band at -40 and 125 C
from its own K_VCO, pump, detector and filter measurements, and of the band
held after a swing from -40 to 125 C and back. The pump bench reads the rail
flag's thresholds at the corner and at -40 and 125 C, and the quadrature
bench runs its 20 mismatch samples at -40 C at the slow corner as well. The
divider bench runs div_quad, div_cml2 with its dummy and div_tspc as pll
connects them from a sine of the tank's swing at -40 C at slow and at 125 C
at fast (chain_edges), and every mode's chain at -40 and 125 C.

5.3 Results
-----------

.. include:: datasheet_results.rst
   :start-after: .. begin results
   :end-before: .. end results

6 Band map
==========

.. include:: datasheet_results.rst
   :start-after: .. begin band-map
   :end-before: .. end band-map

.. figure:: plots/tuning_bands.png
   :width: 100%

   Tuning curves of the 16 bands at the three corners (vco bench, schematic
   with div_quad extracted). The bands that reach 4.0 GHz are stepped
   finely over mid control +-0.25 V.

7 Loop parameters
=================

The loop filter is given in the following table. It was solved on the
measured vtune admittance of the oscillator, which takes the place of C3.

=======  ============  =============================================
Element  Value         Device
=======  ============  =============================================
R1       6.3 kohm      res_high_po, as wide as the pump's reference resistor
C1       84 pF         42 x cap_mim_m3_1 of 2.0 pF
C2       0.09 pF       cap_mim_m3_1
R3       128 ohm       res_high_po
C3       measured      the oscillator's vtune input (section 5.3)
=======  ============  =============================================

The pump current is a base plus 16 binary trim steps, and its reference is a
fraction of vdd across a resistor of the same kind as R1, so I_CP * R1 moves
only with vdd. The model includes the detector's sampling delay and the
measured filter impedance.

.. include:: datasheet_results.rst
   :start-after: .. begin loop
   :end-before: .. end loop

.. figure:: plots/lock_step.png
   :width: 100%

   Response to a 0.7 ns phase step at the three corners, transistors (loop
   bench step run, div_quad extracted) against loopsim from the same start
   (model).

8 Budgets
=========

The budgets below are those of the SWARQ architecture, section 5, set
against the results of the run.

8.1 Jitter
----------

The estimate covers the oscillator, the pump, the filter resistors and the
reference. The detector and divider noise that the plan places in the
second line of its budget are not in the estimate, so that line holds the
pump and the filter resistors only.

.. include:: datasheet_results.rst
   :start-after: .. begin jitter-budget
   :end-before: .. end jitter-budget

.. include:: datasheet_results.rst
   :start-after: .. begin phase-noise
   :end-before: .. end phase-noise

8.2 Power
---------

.. include:: datasheet_results.rst
   :start-after: .. begin power-budget
   :end-before: .. end power-budget

8.3 Lock time
-------------

.. include:: datasheet_results.rst
   :start-after: .. begin lock-budget
   :end-before: .. end lock-budget

The plan's five count windows of 2.69 us and its 0.3 us of oscillator
start-up are set against the search step together.

8.4 Held band over temperature and supply
-----------------------------------------

A band searched at one temperature extreme must hold lock at the other. The
logic bench searches with the oscillator's tuning measured at -40 C (or
125 C) and then holds while the tuning moves to that measured at the other
extreme, over 20 us and over 80 us. The loop tracks in about 1 us, so both
ramps are already quasi-static, and the faster one gives the larger error.
In all four cases band 7 stays locked, the worst phase error is 0.6 ps, and
loss of lock never fires (logic bench, clean-clone CI run of commit 37be280,
model with the measured tuning tables and the logic bench's synthetic pump
and filter).

The drift of the held band at its lock voltage is set against the room left
to the ends of the control window (0.45 V and vdd - 0.45 V) in the following
table. The tuning tables were measured on 2026-12-23 at tt with the
oscillator's schematic and div_quad extracted (make tuning-tables), and the
table is printed by make tuning-budget. The slow and fast processes are not
covered.

=======  =======  ====  ======  ========  ==================  ===================  =======  ==========================
Search   Hold     Band  Lock    K_VCO     Temperature drift   Supply drift         Total    Room left
                        (V)     (MHz/V)   (MHz and V)         1.71 to 1.89 V       (V)      (V)
=======  =======  ====  ======  ========  ==================  ===================  =======  ==========================
-40 C    125 C    7     0.912   145.6     -4.0, +0.027        +1.8 MHz, 0.012 V    0.040    0.438 at 1.80 V, 0.348 at 1.71 V
125 C    -40 C    7     0.940   148.6     +4.0, -0.027        +1.8 MHz, 0.012 V    0.039    0.490 (to 0.45 V)
=======  =======  ====  ======  ========  ==================  ===================  =======  ==========================

8.5 Standby
-----------

In standby pll_ctrl keeps en_bias high and drives en_vco, en_pfd, en_cp and
en_div low. The bias generator runs on, with its varactor reference vb_var
and its buffer, ib_vco into the oscillator's idle tail diode and ib_cp into
the pump's bias diode. From ib_cp the pump keeps its reference amplifier,
dummy buffer and rail comparators biased. en_div cuts the bias lines of
div_quad, div_cml2 and its dummy and the four phase buffers, each phase
buffer then parks with its output low, and the oscillator, detector and
pump switches are off. The reference prescaler that makes clk runs on with
the reference.

The supply current of the macro in each state is given in the following
table. Each figure is an operating point of the whole macro with the
reference held low and vctrl held at mid control, so the running column
leaves out the switching current (the locked transistor loop drew 25.8 mW
at typical with lane loads in the loop bench of the clean-clone CI run of
commit 82faccc). The bench puts a 1 Gohm shunt on every node so that the
operating points converge, and that shunt is most of the en_bias low
column at typical and fast. The figures come from the standby bench
(clean-clone CI run of commit de983d7, 2026-12-25, oscillator, pump and
div_quad extracted, the other blocks schematic).

=========  =============  =============  ==========  ==============
Corner     Running (mA)   Standby (mA)   Fraction    en_bias low
=========  =============  =============  ==========  ==============
typical    10.92          0.715          6.55 %      5.3 uA
slow       10.86          0.786          7.24 %      30.5 uA
fast       13.94          0.722          5.18 %      8.7 uA
=========  =============  =============  ==========  ==============

The running column is uncertain by several hundred uA, because each phase
buffer's cross-coupled stage comes out of the operating point either
latched or balanced (0.81 to 1.54 mA a buffer over three signoff sim runs
of 2026-12-24).

At typical the standby current is the pump's bias at 470 uA and the bias
generator's 237 uA, which includes ib_vco and ib_cp. Every other block
draws under 4 uA, each phase buffer 0.25 uA (same run). The pump's share follows vctrl, from
320 uA at 0.45 V to 470 uA at mid control, so it falls as the held vctrl leaks down. At the
slow corner the held TSPC stages of div_tspc and the clock prescalers add
about 42 uA through dynamic nodes that drift to mid-rail (signoff sim run of
2026-12-24, before clk_pre replaced clk_div2). The standby_supply row aims at 5 %
and is open (section 11).

9 Crossings
===========

The crossings are the corners that the specification's ranges allow beyond
the three signed-off corners (slow and cold, fast and hot at low supply, and
passives against transistors), each run once outside CI with the shortest
bench of each block.

.. include:: datasheet_results.rst
   :start-after: .. begin crossings
   :end-before: .. end crossings

10 Layout and views
===================

Three blocks are drawn, each by a short gdstk script: div_quad (38.4 x 64.8
um), the oscillator core vco (272.9 x 628.4 um, the coil outside it) and the
charge_pump (190.2 x 411.1 um). Each is checked by Magic for DRC and
extraction and by netgen for LVS, and every bench that holds a drawn block
simulates its capacitance-only extraction. The vco's tank is drawn as two
mirrored halves, and the pump's sources and sinks sit in common-centroid
arrays with dummies at their ends.

.. include:: datasheet_results.rst
   :start-after: .. begin layout
   :end-before: .. end layout

.. figure:: plots/div_quad_layout.png
   :width: 60%

   div_quad as drawn, from the GDS that the layout script writes.

.. figure:: plots/vco_layout.png
   :width: 40%

   vco as drawn, from the GDS that its layout script writes.

.. figure:: plots/charge_pump_layout.png
   :width: 50%

   charge_pump as drawn, from the GDS that its layout script writes.

.. include:: datasheet_results.rst
   :start-after: .. begin views
   :end-before: .. end views

11 Open items
=============

.. include:: datasheet_results.rst
   :start-after: .. begin unmet
   :end-before: .. end unmet

# SWARQ

SWARQ is a 4.0 GHz integer-N charge-pump PLL on SKY130. It multiplies a 125 MHz reference by 32 and hands four quadrature phases at 2.0 GHz (I, Q, Ibar, Qbar) to the four lanes of an on-chip serial link. It runs from 1.8 V +-5 % over a junction range of -40 to 125 C. The oscillator is a tail-biased NMOS cross-coupled LC oscillator with a 4-bit MIM bank and three staggered pfet_01v8 gate-varactor pairs, which are coupled to the tank by MIM capacitors and biased from a high-poly ladder. The loop is type II and third order, with a 3 MHz bandwidth.

## 1 Block diagram

```
 ref 125M ──►┌─────┐ up,dn ┌─────────────┐ vctrl ┌─────────────┐ vtune ┌─────┐ outp,outn ┌──────┐
             │ pfd ├──────►│ charge_pump ├──────►│ loop_filter ├──────►│ vco ├═══════════╡ coil │
      ┌─────►└─────┘       └──────▲──────┘       └─────────────┘       └──▲──┘           └──────┘
      │ fb 125M            trim[3:0], preset                           band[3:0]   ║ 4 GHz
 ┌────┴─────┐ 1G ┌──────────┐ I 2G ┌──────────┐◄═══════════════════════════════════╝
 │ div_tspc │◄───┤ div_cml2 │◄─────┤ div_quad │── I,Q 2G ──► phase_buffer ×4 ──► 4 lanes each
 └────┬─────┘    └──────────┘      └──────────┘   (Q carries a dummy div_cml2 input)
      │ fb ──► clk_div2 ──► fbc 62.5M ─┐
 ref ─┴──────► clk_div2 ──► clk 62.5M ─┴──► pll_ctrl (sequencer, band search, trim, lock detect, registers)
                                            bias ──► every block (currents, vb_var)
```

Every block is one hand-written SPICE subcircuit in cells/, and cells/pll.spice instantiates them. The control logic pll_ctrl (rtl/) drives the static ports of pll.spice (en_bias, en_vco, en_pfd, en_cp, preset, band[3:0], trim[3:0]) and runs on clk, the reference divided by 2.

The varactor pairs are biased from taps 0.8 V apart (the top tap divided from vdd, the bottom one with the smallest share of the swing), so that K_VCO stays within about 6 % of its mean over mid control +- 0.25 V in every band that reaches 4.0 GHz, and every varactor stays at least 0.2 V out of inversion. The gates are held by 2 to 10 kohm and the taps by 10 and 40 pF, so the tuning follows vtune within about 4 ns. This puts 2 to 4 pF of vtune load across the filter, which is solved on the measured load (C1 60 pF, R1 6.5 kohm, C2 0.25 pF, R3 250 ohm) with a pump of 450 to 930 uA in 16 steps. pll_ctrl picks the band by counting both edges of fbc, and the trim entry of the band that runs at the target frequency at the typical corner, from a table generated from the model bench's typical run (rtl/make_defaults.py).

## 2 Results

The following table gives the figures of the `signoff run` that CI made on a clean clone of this revision (`bash .ci/run` with an empty HOME), at the three corners of the locked limits (typical: tt, 1.80 V, 27 C; slow: ss, 1.71 V, 125 C, high R and C; fast: ff, 1.89 V, -40 C, low R and C). div_quad is drawn by layout/div_quad.py (38.4 x 64.8 um, 2,487 um2, no DRC error in Magic and KLayout, an LVS match in netgen), and every bench that holds it simulates its capacitance-only extraction from Magic. Figures marked "with extracted div_quad" come from transistors with that extraction and the other blocks' schematics, which carry junction areas and estimated wire loads; figures marked schematic come from benches without div_quad. Model figures come from loopsim, the event-driven loop model around the Verilated pll_ctrl, with every parameter measured by the model bench at that corner.

| Figure | Limit | typical | slow | fast | Bench and source |
|---|---|---|---|---|---|
| Lowest frequency, all bands, window ends (GHz) | at most 3.90 | 3.622 | 3.427 | 3.843 | vco bench, schematic with extracted div_quad |
| Highest frequency, all bands, window ends (GHz) | at least 4.10 | 4.440 | 4.238 | 4.652 | vco bench, schematic with extracted div_quad |
| Least adjacent-band overlap (%) | at least 30 | 57.2 | 52.0 | 58.1 | vco bench, schematic with extracted div_quad |
| Supply pushing, bands 0, 8, 15 (MHz/V) | at most 60 | 3.1 | 18.0 | 7.9 | vco bench, schematic with extracted div_quad |
| Peak voltage across an oscillator device (V) | at most 1.95 (stretch) | 2.14 | 1.97 | 2.30 | vco bench, schematic with extracted div_quad |
| K_VCO largest over least, mid control +- 0.25 V | at most 1.22 (own) | 1.053 | 1.078 | 1.138 | vco bench, schematic with extracted div_quad |
| Least varactor margin to inversion (V) | at least 0.2 (own) | 0.279 | 0.236 | 0.287 | vco bench, schematic with extracted div_quad |
| K_VCO at 4.0 GHz (MHz/V) | none | 144.2 | 157.8 | 130.8 | vco bench, schematic with extracted div_quad |
| vtune load at mid control, 1 MHz (pF) | none | 2.09 | 1.96 | 2.19 | vco bench, schematic with extracted div_quad |
| Largest dummy-node error, window, locked cycle (mV) | at most 20 (own) | 37.3 | 36.3 | 41.5 | pump bench, schematic |
| Largest net pump charge a locked cycle (fC) | at most 7 (own) | 5.88 | 5.29 | 8.51 | pump bench, schematic |
| I_CP at mid control, trim 8 (uA) | none | 688 | 545 | 864 | pump bench, schematic |
| Reference sideband, worst of 0.45 V, mid control and vdd - 0.45 V (dBc) | at most -42 | -91.3 | -81.9 | -83.2 | pfdcp bench, schematic detector, pump and filter; K_VCO and vtune load from the oscillator with extracted div_quad |
| Static phase error, no offset trim, same points (ps) | at most 30 (stretch) | 9.9 | 13.4 | 9.7 | pfdcp bench, as above |
| Worst adjacent-pair error of the four 2.0 GHz phases, 20 mismatch samples (deg) | at most 3 | 6.16 | 6.66 | 4.36 | quadrature bench, extracted div_quad, other blocks schematic |
| Least sample of the same (deg) | none | 0.56 | 1.01 | 0.62 | quadrature bench, extracted div_quad, other blocks schematic |
| div_quad's own I-to-Q spacing error, no mismatch (deg) | at most 0.5 (own) | 0.122 | 0.158 | 0.082 | signoff/div_quad.toml, extracted div_quad with its loads |
| Least loop bandwidth, every band (MHz) | at least 2.25 | 2.80 | 2.85 | 2.48 | model bench, model |
| Greatest loop bandwidth, every band (MHz) | at most 3.75 | 3.22 | 3.22 | 3.12 | model bench, model |
| Least phase margin, every band (deg) | at least 50 | 54.4 | 53.4 | 56.1 | model bench, model |
| Closed-loop -3 dB bandwidth, least and greatest (MHz) | none | 4.84 and 5.50 | 4.72 and 5.59 | 4.21 and 5.26 | model bench, model |
| Cold start to lock (us) | at most 20 | 17.02 | 16.38 | 17.10 | model bench, model |
| Band map against a 200 ns run (MHz) | none | -0.53 | -0.58 | -0.15 | model bench, schematic with extracted div_quad |
| Largest ref-to-fb offset, last 20 cycles (ps) | at most 50 | 14.5 | 17.7 | 10.0 | loop bench, settling run (fitted oscillator and divider, other blocks schematic) |
| Phase error at the start of the run (ps) | at least 500 | 699 | 700 | 699 | loop bench, settling run (fitted oscillator and divider, other blocks schematic) |
| Offset drift over the last 20 cycles (ps) | at most 5 (own) | 2.02 | 2.41 | 1.87 | loop bench, settling run (fitted oscillator and divider, other blocks schematic) |
| Right count and correcting move | 1 and 1 (own) | 1 and 1 | 1 and 1 | 1 and 1 | loop bench, locked run, extracted div_quad, other blocks schematic |
| Supply power of the locked loop (mW) | at most 36 (typical) | 22.4 | 20.9 | 25.0 | loop bench, locked run, extracted div_quad, other blocks schematic |
| Model against transistors, phase step (%) | at most 20 | 1.7 | 3.0 | 2.7 | loop bench, step run (extracted div_quad, other blocks schematic) and loopsim |
| Phase flag: fb 2 ns early, 1 ns late, aligned | 1, 1, 0 (own) | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | pfdwide bench, schematic |
| Failed cases and cases of the logic bench | 0 and at least 8 | 0 and 24 | | | logic bench, RTL in loopsim and Icarus |

The loop bench runs the two-run form of the specification, because one whole transistor run that settles to 5 ps would take about 1 us of simulated time, 20 to 29 minutes a corner in CI. Each of its figures names its run:

| Run | What runs | Figures |
|---|---|---|
| settling | detector, pump, filter and bias on transistors, oscillator and divider fitted to the corner's measured tuning, vtune admittance and tuning step, 1.2 us from a 0.7 ns phase error | lock_error_ps, start_error_ps, drift_ps |
| locked | every block on transistors with the real lane cells, 10 reference cycles from the locked preset with the reference 100 ps early | count_ok, correction_ok, power_mw |
| step | every block on transistors with the lane pins as capacitances, 28 reference cycles after a 0.7 ns phase step, and loopsim's step from the same start | model_error_pct |

The band and trim of every loop run are the ones that loopsim's cold start around pll_ctrl picks at that corner, so the transistor runs test the logic's choice. The rows of the specification that are not met or not built yet, and every part still to be built, are listed in signoff/pending, which CI prints. The plots in doc/plots were drawn from an earlier revision (before the varactor, pump and filter repair) and are not redrawn yet, except div_quad_layout.png, which `make layout-plot` draws from the GDS that layout/div_quad.py writes.

## 3 Register map

The register block of pll_ctrl is APB with 6-bit addresses, 8-bit data and no wait states. After reset the sequencer starts by itself, so a cold start needs no access.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0x03 | 0 start, 1 auto_relock, 2 manual (MANUAL codes, no search), 3 restart (write 1, self-clearing, reads 0) |
| 0x01 | STATUS | ro | 0x00 | 0 locked, 1 lost (sticky, cleared by restart or a new start), 2 fail, 6:4 fail code (0 none, 1 count out of range, 2 handshake time-out) |
| 0x02 | STATE | ro | 0x01 | 3:0 sequencer state |
| 0x03 | MANUAL | rw | 0x88 | 3:0 band, 7:4 trim |
| 0x04 | CODES | ro | 0x88 | 3:0 band in use, 7:4 trim in use |
| 0x05 | SEARCH_WINDOW | rw | 160 | clk cycles in a count window (0 gives 256) |
| 0x06 | LOCK_WINDOW | rw | 64 | clean clk cycles before lock |
| 0x07 | TARGET_LO | rw | 0x40 | target half-count, bits 7:0 |
| 0x08 | TARGET_HI | rw | 0x01 | 0 target bit 8 |
| 0x09 | COUNT_LO | ro | 0x00 | last count, bits 7:0 (half-counts of fbc) |
| 0x0A | COUNT_HI | ro | 0x00 | 0 last count bit 8 |
| 0x10-0x17 | TRIM_TABLE | rw | generated | entry 2k in 3:0, entry 2k+1 in 7:4 of 0x10+k |
| 0x20-0x2F | TYPICAL_COUNT | rw | generated | typical half-count of band b minus 256, at 0x20+b |

The STATE register reads the following values.

| Value | State | Value | State |
|---|---|---|---|
| 0 | OFF (start low) | 5 | HANDSHAKE (16-cycle time-out) |
| 1 | BIAS (32 cycles) | 6 | DECIDE |
| 2 | PRESET (band 8, 20 cycles) | 7 | ACQUIRE (pump on) |
| 3 | SETTLE (8 cycles) | 8 | LOCKED |
| 4 | COUNT | 9 | FAIL (held until restart) |

The phase flag wide is sampled on clk, so every second reference cycle's flag is seen. Lock is declared after LOCK_WINDOW clean clk cycles, and loss of lock after 4 wide samples in 16 cycles, which restarts the sequence from PRESET when auto_relock is set.

## 4 Building and testing

The project needs the tools of this machine image: ngspice 45, g++, GNU make, Python 3 with gdstk (installed from PyPI by .ci/run), Verilator 5, Icarus Verilog 13, Magic, netgen, KLayout and `signoff`, the project's sign-off command (see `signoff help`). The kit is read from `$PDK_ROOT/sky130A`.

The test command, which CI runs through `.ci/run`, is:

```
make ci
```

It builds the measurement code and loopsim (with the Verilated pll_ctrl) from source, runs every unit test and the Icarus testbenches, generates the sizing tables, and then runs `signoff run` whole on each configuration in signoff/. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL means that something failed that is not on that list. CI's wall time for this revision was 3,221 s (54 minutes) on this 8-core machine, against the aim of 30 minutes: 1,695 s for the sign-off benches and 1,398 s for the faults, which run after them, the rest for the build, the tests and div_quad's DRC, LVS and extraction. Its bench runs add up to about 197 core-minutes (from the run folders' file times, with eight runs at once): 149 for the sign-off benches (the loop bench 16.1 to 18.0 minutes a corner, the model bench 12.0 to 13.9, the quadrature bench 27 for its 60 runs, the vco bench 4.8 to 5.9, the pfdcp bench 2.5 to 3.6, the pump bench 1.7 to 2.0 and the pfdwide bench under 1), 35 for the filter fault's three reruns of the model bench, 13 for the pump fault's three reruns of the pfdcp bench; the logic bench and its fault are not counted, as their run folders do not show their time. The loop bench sets the benches' wall time and the filter fault's model runs the faults'. The run before, with the model bench's full 208-point map and 6 ns map windows, took 3,960 s and about 238 core-minutes (SWARQ design failures, section 1.57).

The main job, the loop bench at the typical corner with its lock and model figures, runs on a fresh machine with:

```
make meas model loop-typical
```

Other make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make meas` | builds build/bin/swarq-meas (edges, frequency, phase error and its per-cycle trace, count, correction, band map, pushing, band pick, quadrature spacing, buffer delay, reference sideband) |
| `make model` | builds build/bin/loopsim and build/bin/logic-cases from source around the Verilated pll_ctrl |
| `make test` | runs the unit tests of the measurement code and of loopsim, the lint, the Icarus reset and search testbenches, and the self-tests of the bench libraries |
| `make tb-reset` | the Icarus reset test of pll_ctrl, which fails on any unknown output, with fbc stopped and running |
| `make model-speed` | prints loopsim's simulated microseconds per wall second (500 to 1100 on this machine, against about 0.0015 for the whole transistor deck in the loop bench's step run) |
| `make tables` | writes the gm/ID, inverter delay and CML tables of the kit to build/tables |
| `make behavioural` | runs the behavioural loop, then the loop with transistor detector, pump and filter (development decks) |
| `make loop-typical` | runs the loop bench at the typical corner |
| `make layout` | writes build/gds/div_quad.gds from layout/div_quad.py |
| `make layout-plot` | draws doc/plots/div_quad_layout.png from that GDS (needs the klayout module of $PYTHON_EXE) |
| `make plots` | redraws doc/plots from the last sign-off run (needs matplotlib) |

The trim table and the typical counts that pll_ctrl holds after reset are generated by `python3 rtl/make_defaults.py tests/cases/model/params_typical.txt --gain 101.5e3`, where the parameter file is the one the model bench wrote at the typical corner and the gain is K_VCO * I_CP of the filter design in Hz*A/V.

## 5 Tree

The following table gives the folders of the project.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and pll.spice on top |
| rtl/ | pll_ctrl and its modules, the generated reset tables and their generator |
| tb/ | Icarus testbenches of pll_ctrl |
| model/ | loopsim, its unit tests and the logic cases |
| benches/ | sign-off benches (vco, pump, pfdcp, quadrature, model, loop, logic, pfdwide) with their libraries, development decks (dev/, behavioural/) and the sizing table generator (sizing/) |
| meas/ | C++ measurement code and its unit tests |
| signoff/ | swarq.toml, div_quad.toml (the drawn divider's DRC, LVS, extraction and spacing row), the copy of the locked limits, and the pending list |
| layout/ | the layout script of div_quad and its plot script |
| tests/cases/ | test inputs written by the project (band maps, parameter files) with their generators |
| tests/faults/ | planted faults, each a patch applied to a copy |
| doc/ | design review table, design failures, and plots with their generator |

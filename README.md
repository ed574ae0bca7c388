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
      │ fb ──► clk_div2 ──► fbc 62.5M
 ref ─┴──────► clk_div2 ──► clk 62.5M          bias ──► every block (currents, vb_var)
```

Every block is one hand-written SPICE subcircuit in cells/, and cells/pll.spice instantiates them. The control logic (pll_ctrl) is not built yet, so the top level takes the band and trim codes, the enables and preset as ports.

## 2 Results

The following table gives the figures of the `signoff run` that CI made on a clean clone of this revision (`bash .ci/run` with an empty HOME), at the three corners of the locked limits (typical: tt, 1.80 V, 27 C; slow: ss, 1.71 V, 125 C, high R and C; fast: ff, 1.89 V, -40 C, low R and C). Every figure comes from the schematic, that is transistors with junction areas and estimated wire loads. Nothing is drawn yet and the model is not built, so no figure comes from an extracted layout or from the model. The loop bench measures the band map at its corner, picks the band and trim that lock 4.0 GHz nearest mid control, and runs the whole transistor loop for about 0.56 us from those codes with vctrl preset, the reference leading the first compared fb edge by about 0.7 ns.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, all bands, window ends (GHz) | at most 3.90 | 3.629 | 3.422 | 3.858 | vco bench, schematic |
| Highest frequency, all bands, window ends (GHz) | at least 4.10 | 4.448 | 4.232 | 4.676 | vco bench, schematic |
| Least adjacent-band overlap (%) | at least 30 | 60.6 | 54.3 | 62.9 | vco bench, schematic |
| Supply pushing, bands 0, 8, 15 (MHz/V) | at most 60 | 16.4 | 15.1 | 4.6 | vco bench, schematic |
| Peak voltage across an oscillator device (V) | at most 1.95 (stretch) | 2.15 | 1.98 | 2.31 | vco bench, schematic |
| Least K_VCO, middle 80 % of the window (MHz/V) | none | 65 | 72 | 24 | vco bench, schematic |
| K_VCO spread, middle 80 % of the window (%) | none (plan 10) | 53 | 51 | 78 | vco bench, schematic |
| vtune input capacitance at 0.45 V (pF) | none (plan 0.25 to 0.55) | 0.82 | 0.82 | 0.80 | vco bench, schematic |
| vtune input capacitance at vdd - 0.45 V (pF) | none (plan 0.25 to 0.55) | 0.47 | 0.49 | 0.46 | vco bench, schematic |
| Largest ref-to-fb offset, last 20 cycles (ps) | at most 50 | 17.4 | 28.3 | 10.5 | loop bench, schematic |
| Phase error at the start of the run (ps) | at least 500 | 649 | 649 | 646 | loop bench, schematic |
| Supply power of the locked loop (mW) | at most 36 (typical) | 20.8 | 19.7 | 22.9 | loop bench, schematic |
| Band and trim picked for 4.0 GHz | none | 7 and 0 | 3 and 0 | 12 and 1 | loop bench, schematic |
| Phase flag, fb 2 ns early | 1 | 1 | 1 | 1 | pfdwide bench, schematic |
| Phase flag, fb 1 ns late | 1 | 1 | 1 | 1 | pfdwide bench, schematic |
| Phase flag, aligned inputs | 0 | 0 | 0 | 0 | pfdwide bench, schematic |

The lock transient at the typical corner and the tuning curves are shown in doc/plots (lock_typical.png and tuning_typical.png, made by `make plots` from the same run). The development runs of `make behavioural` give 2.2 ps over the last 20 cycles for the behavioural loop and 16.7 ps with the detector, pump, filter and bias on transistors around a behavioural oscillator (typical corner, not part of CI).

The rows of the specification that are not met or not built yet, and every part still to be built, are listed in signoff/pending, which CI prints.

## 3 Building and testing

The project needs the tools of this machine image: ngspice 45, g++, GNU make, Python 3 and `signoff`, the project's sign-off command (see `signoff help`). The kit is read from `$PDK_ROOT/sky130A`.

The test command, which CI runs through `.ci/run`, is:

```
make ci
```

It builds the measurement code from source, runs its unit tests, generates the sizing tables, and then runs `signoff run` whole on each configuration in signoff/. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL means that something failed that is not on that list. CI's wall time for this revision was 2,122 s (35 minutes) in its last run on this 8-core machine, and 2,541 s in an earlier run of the same benches, against the aim of 30 minutes. The three loop bench runs take 30 to 43 minutes each and run side by side, so they set it.

The main job, the whole transistor loop at the typical corner with its lock figures, runs on a fresh machine with:

```
make meas loop-typical
```

Other make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make meas` | builds build/bin/swarq-meas (edges, frequency, phase error, band map, pushing, band pick) |
| `make test` | builds and runs the unit tests of the measurement code |
| `make tables` | writes the gm/ID, inverter delay and CML tables of the kit to build/tables |
| `make behavioural` | runs the behavioural loop, then the loop with transistor detector, pump and filter, and prints their lock figures |
| `make loop-typical` | runs the loop bench at the typical corner |
| `make plots` | redraws doc/plots from the last sign-off run (needs matplotlib) |

## 4 Tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and pll.spice on top |
| benches/ | sign-off benches (vco.py, loop.py, pfdwide.sp), development decks (dev/, behavioural/) and the sizing table generator (sizing/) |
| meas/ | C++ measurement code and its unit tests |
| signoff/ | swarq.toml, the copy of the locked limits, and the pending list |
| tests/cases/ | test inputs written by the project |
| doc/ | design review table, design failures, and plots with their generator |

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

The table below gives the figures measured so far. Each names the run that made it and whether it comes from the schematic (transistors), the model or an extracted layout. Nothing is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

The oscillator figures come from the vco bench, the loop figures from the loop bench and the flags from the pfdwide bench, all on the schematic (transistors with junction areas and estimated wire loads) in the `signoff run` of CI at each corner of the locked limits. The loop bench measures the band map at its corner, picks the band and trim, and runs the whole transistor loop for about 0.6 us from preset codes, with the reference leading the first compared fb edge by about 0.7 ns.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
{{TABLE}}

The lock transient at the typical corner and the tuning curves are shown in doc/plots (lock_typical.png and tuning_typical.png, made by `make plots` from a sign-off run).

The rows of the specification that are not met or not built yet, and every part still to be built, are listed in signoff/pending, which CI prints.

## 3 Building and testing

The project needs the tools of this machine image: ngspice 45, g++, GNU make, Python 3 and `signoff`, the project's sign-off command (see `signoff help`). The kit is read from `$PDK_ROOT/sky130A`.

The test command, which CI runs through `.ci/run`, is:

```
make ci
```

It builds the measurement code from source, runs its unit tests, generates the sizing tables, and then runs `signoff run` whole on each configuration in signoff/. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL means that something failed that is not on that list. {{CI_TIME}}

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

## 4 Tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and pll.spice on top |
| benches/ | sign-off benches (vco.py, loop.py, pfdwide.sp), development decks (dev/, behavioural/) and the sizing table generator (sizing/) |
| meas/ | C++ measurement code and its unit tests |
| signoff/ | swarq.toml, the copy of the locked limits, and the pending list |
| tests/cases/ | test inputs written by the project |
| doc/ | design review table and design failures |

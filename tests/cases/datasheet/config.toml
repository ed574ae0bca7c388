# ---------------------------------------------------------------------------
# config.toml   Configuration of the datasheet test case
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/limits.toml"
name    = "demo"

[library]
cells     = ["vco", "div_quad"]
schematic = "cells/{cell}.spice"

[[cell]]
name   = "div_quad"
layout = "build/gds/div_quad.gds"

[[bench]]
name    = "vco"
command = "true"
cell    = ["vco", "div_quad"]

[[bench]]
name    = "model"
command = "true"
cell    = ["vco"]

[[bench]]
name    = "quadrature"
command = "true"
cell    = ["div_quad"]

[[bench]]
name       = "logic"
command    = "true"
no_corners = "no process corner"

[[spec]]
name   = "stress"
figure = "vco.stress_v"
max    = 1.95
unit   = "V"
stretch = true
about  = "Peak device voltage (transistors)"

[[spec]]
name    = "logic_cases"
figure  = "logic.cases"
min     = 8
corners = ["typical"]
reason  = "no process corner"
about   = "Cases run by the logic bench"

# ---------------------------------------------------------------------------
# Makefile   SWARQ build, tests and sign-off
# ---------------------------------------------------------------------------

CXX        ?= g++
CXXFLAGS   ?= -std=c++17 -O2 -Wall -Wextra -Werror
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
KVCO       ?= 140e6
C3         ?= 0.40p

MEAS_LIB   := $(filter-out meas/main.cpp meas/test_%.cpp,$(wildcard meas/*.cpp))
MEAS_TESTS := $(wildcard meas/test_*.cpp)
MEAS_HDRS  := $(wildcard meas/*.hpp)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all meas test tables signoff ci loop-typical behavioural dev-headers clean

all: meas

# ---------------------------------------------------------------------------
# Measurement code
# ---------------------------------------------------------------------------

meas: build/bin/swarq-meas

build/bin/swarq-meas: meas/main.cpp $(MEAS_LIB) $(MEAS_HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/main.cpp $(MEAS_LIB)

build/bin/meas-tests: $(MEAS_TESTS) $(MEAS_LIB) $(MEAS_HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(MEAS_TESTS) $(MEAS_LIB)

test: build/bin/meas-tests
	build/bin/meas-tests
	$(MAKE) --no-print-directory lint tb-reset tb-search tb-ipmodel ipmodel-timing-test model-test spice-test loop-test model-bench-test vco-test startup-test pump-test pfdcp-test bias-test standby-test datasheet-test flow-test crossings-test quadrature-test divider-test lef-test

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) benches/sizing/tables.py --out build/tables

# ---------------------------------------------------------------------------
# Logic lint and Icarus testbenches
# ---------------------------------------------------------------------------

PLL_CTRL_RTL := $(wildcard rtl/*.sv)
PLL_CTRL_INC := $(wildcard rtl/*.svh)

.PHONY: lint tb-reset tb-search

lint:
	verilator --lint-only -Wall -Irtl --top-module pll_ctrl $(PLL_CTRL_RTL)

build/tb/%.vvp: tb/%.sv $(PLL_CTRL_RTL) $(PLL_CTRL_INC)
	@mkdir -p $(@D)
	iverilog -g2012 -Irtl -o $@ $< $(PLL_CTRL_RTL)

# The closing line is required as well, so a testbench that stops early fails
tb-reset tb-search: tb-%: build/tb/pll_ctrl_%_tb.vvp
	@vvp -n $< > build/tb/pll_ctrl_$*_tb.log; status=$$?; \
	  cat build/tb/pll_ctrl_$*_tb.log; \
	  test $$status -eq 0 && grep -q '^[0-9]* passed, 0 failed$$' build/tb/pll_ctrl_$*_tb.log

# ---------------------------------------------------------------------------
# Behavioural model of the IP
# ---------------------------------------------------------------------------

IPMODEL_SRC    := rtl/behavioural/swarq_ip.sv
IPMODEL_INC    := rtl/behavioural/swarq_ip_timing.svh
IPMODEL_PARAMS ?= tests/cases/model/ipmodel
IPMODEL_FLAGS  ?=

.PHONY: tb-ipmodel ipmodel-timing ipmodel-timing-test

# -Wno-timescale because pll_ctrl's files have none and take the model's
build/tb/swarq_ip_tb_%.vvp: tb/swarq_ip_tb.sv $(IPMODEL_SRC) $(IPMODEL_INC) $(PLL_CTRL_RTL) $(PLL_CTRL_INC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -Irtl -Irtl/behavioural -P swarq_ip_tb.CORNER=$* -o $@ $< $(IPMODEL_SRC) $(PLL_CTRL_RTL)

# Corners 0 to 2 (typical, slow, fast). Misses are listed and do not fail,
# but a run that stops before its closing line does.
tb-ipmodel: build/tb/swarq_ip_tb_0.vvp build/tb/swarq_ip_tb_1.vvp build/tb/swarq_ip_tb_2.vvp
	@for corner in 0 1 2; do \
	  vvp -n build/tb/swarq_ip_tb_$$corner.vvp > build/tb/swarq_ip_tb_$$corner.log; status=$$?; \
	  cat build/tb/swarq_ip_tb_$$corner.log; \
	  test $$status -eq 0 && grep -q '^swarq_ip_tb done$$' build/tb/swarq_ip_tb_$$corner.log || exit 1; \
	done

# IPMODEL_PARAMS holds CORNER/params.txt of the model bench at each corner,
# as build/signoff/swarq/spec/model does after a sign-off run
ipmodel-timing: build/bin/loopsim
	$(NEED_RUN)
	$(PYTHON) rtl/behavioural/make_timing.py --run "$(RUN_NAME)" $(IPMODEL_FLAGS) \
	  $(foreach corner,typical slow fast,$(corner)=$(IPMODEL_PARAMS)/$(corner)/params.txt)

ipmodel-timing-test:
	$(PYTHON) rtl/behavioural/make_timing_test.py

# ---------------------------------------------------------------------------
# Loop model and logic cases
# ---------------------------------------------------------------------------

VERILATOR   ?= verilator
MODEL_RTL   ?= rtl
MODEL_LIB   := $(filter-out model/main.cpp model/logic_cases.cpp model/test_%.cpp,$(wildcard model/*.cpp))
MODEL_TESTS := $(wildcard model/test_*.cpp)
MODEL_HDRS  := $(wildcard model/*.hpp)
MODEL_OBJ   := build/model
MODEL_OBJS  := $(patsubst model/%.cpp,$(MODEL_OBJ)/%.o,$(MODEL_LIB))
VERILATED   := $(MODEL_OBJ)/verilated
VL_ROOT      = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VL_FLAGS     = -std=c++17 -O2 -w -I$(VERILATED) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd
MODEL_FLAGS  = $(CXXFLAGS) -Imodel -isystem $(VERILATED) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd

.PHONY: model model-test model-speed

model: build/bin/loopsim build/bin/logic-cases

# Verilated code is compiled without -Werror because its warnings are not ours
$(MODEL_OBJ)/libpll_ctrl.a: $(wildcard $(MODEL_RTL)/*.sv $(MODEL_RTL)/*.svh)
	@test -f $(MODEL_RTL)/pll_ctrl.sv || { echo "no $(MODEL_RTL)/pll_ctrl.sv"; exit 1; }
	rm -rf $(VERILATED) && mkdir -p $(VERILATED)
	$(VERILATOR) --cc -Wno-fatal --top-module pll_ctrl -I$(MODEL_RTL) -Mdir $(VERILATED) $(wildcard $(MODEL_RTL)/*.sv)
	set -e; for source in $(VERILATED)/*.cpp $(VL_ROOT)/include/verilated.cpp $(VL_ROOT)/include/verilated_threads.cpp; do \
	  $(CXX) $(VL_FLAGS) -c $$source -o $(VERILATED)/$$(basename $$source .cpp).o; \
	done
	rm -f $@ && ar rcs $@ $(VERILATED)/*.o

# Outputs are written aside and renamed, because benches may call make at once
$(MODEL_OBJ)/%.o: model/%.cpp $(MODEL_HDRS) $(MODEL_OBJ)/libpll_ctrl.a
	$(CXX) $(MODEL_FLAGS) -c $< -o $@.$$$$ && mv -f $@.$$$$ $@

build/bin/loopsim: $(MODEL_OBJ)/main.o $(MODEL_OBJS) $(MODEL_OBJ)/libpll_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@.$$$$ $^ -pthread && mv -f $@.$$$$ $@

build/bin/logic-cases: $(MODEL_OBJ)/logic_cases.o $(MODEL_OBJS) $(MODEL_OBJ)/libpll_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@.$$$$ $^ -pthread && mv -f $@.$$$$ $@

build/bin/model-tests: $(patsubst model/%.cpp,$(MODEL_OBJ)/%.o,$(MODEL_TESTS)) $(MODEL_OBJS) $(MODEL_OBJ)/libpll_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@.$$$$ $^ -pthread && mv -f $@.$$$$ $@

model-test: build/bin/model-tests build/bin/loopsim
	build/bin/model-tests

# Simulated time a wall second of cold starts, on any parameter file
MODEL_PARAMS ?= tests/cases/model/synthetic.txt

model-speed: build/bin/loopsim
	build/bin/loopsim speed --params $(MODEL_PARAMS) --runs 20

# ---------------------------------------------------------------------------
# Shared ngspice runner and plain decks
# ---------------------------------------------------------------------------

.PHONY: spice-test quadrature-test divider-test

spice-test:
	$(PYTHON) benches/spice.py

quadrature-test:
	$(PYTHON) benches/quadrature.py --self-test

divider-test:
	$(PYTHON) benches/divider.py --self-test

# ---------------------------------------------------------------------------
# Loop bench fits
# ---------------------------------------------------------------------------

.PHONY: loop-test

loop-test:
	cd benches && $(PYTHON) loop_lib_test.py

# ---------------------------------------------------------------------------
# Model bench measurements
# ---------------------------------------------------------------------------

.PHONY: model-bench-test

model-bench-test:
	$(PYTHON) benches/model_lib.py test

# ---------------------------------------------------------------------------
# Oscillator bench measurements
# ---------------------------------------------------------------------------

.PHONY: vco-test

vco-test: meas
	$(PYTHON) benches/vco_lib.py

# ---------------------------------------------------------------------------
# Start-up bench measurements
# ---------------------------------------------------------------------------

.PHONY: startup-test

startup-test:
	$(PYTHON) benches/startup_lib.py

# ---------------------------------------------------------------------------
# Pump bench measurements
# ---------------------------------------------------------------------------

.PHONY: pump-test

pump-test:
	$(PYTHON) benches/pump_lib.py build/pump_selftest

# ---------------------------------------------------------------------------
# Detector and pump bench measurements
# ---------------------------------------------------------------------------

.PHONY: pfdcp-test

pfdcp-test: meas
	$(PYTHON) benches/pfdcp_lib.py

# ---------------------------------------------------------------------------
# Bias bench measurements
# ---------------------------------------------------------------------------

.PHONY: bias-test

bias-test:
	$(PYTHON) benches/bias_lib.py build/bias_selftest

# ---------------------------------------------------------------------------
# Standby bench measurements
# ---------------------------------------------------------------------------

.PHONY: standby-test

standby-test:
	$(PYTHON) benches/standby.py --self-test

# ---------------------------------------------------------------------------
# Development runs (not in CI)
# ---------------------------------------------------------------------------

behavioural: meas
	bash benches/behavioural/run.sh build/behavioural $(KVCO) $(C3)

# Kit headers that the decks in benches/dev include by relative paths
dev-headers:
	$(PYTHON) benches/dev/headers.py

# Transistor loop at the typical corner, printing its lock figures
loop-typical: meas model layout
	$(SIGNOFF) sim signoff/swarq.toml loop --corner typical

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

.PHONY: layout layout-plot lef lef-test

DRAWN_CELLS := div_quad vco charge_pump

layout: $(DRAWN_CELLS:%=build/gds/%.gds)

build/gds/div_quad.gds: layout/div_quad.py layout/shapes.py
	$(PYTHON) layout/div_quad.py $@

build/gds/vco.gds: layout/vco.py layout/shapes.py
	$(PYTHON) layout/vco.py $@

build/gds/charge_pump.gds: layout/charge_pump.py layout/shapes.py
	$(PYTHON) layout/charge_pump.py $@

# Needs the klayout module of $(PYTHON_EXE)
layout-plot: $(DRAWN_CELLS:%=build/gds/%.gds)
	$(foreach cell,$(DRAWN_CELLS),$(PYTHON_EXE) layout/plot_layout.py build/gds/$(cell).gds doc/plots/$(cell)_layout.png &&) true

# LEF abstracts by Magic, pins read back against the cells' ports
lef: layout
	$(PYTHON) layout/lef.py write $(DRAWN_CELLS)

lef-test: lef
	$(PYTHON) layout/lef.py test
	$(PYTHON) layout/lef.py check $(DRAWN_CELLS)

# ---------------------------------------------------------------------------
# Crossing corners (not in CI)
# ---------------------------------------------------------------------------

CROSSINGS_OUT ?= build/signoff/crossings
CROSSINGS_J   ?= 2

.PHONY: crossings

# The summary is written when rows miss too, and the target then fails
crossings: meas layout
	@$(SIGNOFF) run signoff/crossings/crossings.toml --only spec -j $(CROSSINGS_J) --out $(CROSSINGS_OUT); \
	  status=$$?; \
	  $(PYTHON) signoff/crossings/summary.py $(CROSSINGS_OUT) doc/crossings.rst || exit 1; \
	  exit $$status

# Tuning tables of the held-band logic cases; make -j2 runs two corners at once
TUNING_OUT     ?= build/tuning
TUNING_CORNERS := cold hot low_supply high_supply

.PHONY: tuning-tables tuning-budget crossings-test

tuning-tables: $(TUNING_CORNERS:%=tuning-run-%)
	$(PYTHON) tests/cases/logic/make_tuning.py write $(TUNING_OUT)

tuning-run-%: meas layout
	$(SIGNOFF) sim signoff/crossings/tuning.toml tuning --corner $* --out $(TUNING_OUT)/$*

tuning-budget:
	$(PYTHON) tests/cases/logic/make_tuning.py budget

crossings-test:
	$(PYTHON) signoff/crossings/summary.py test
	$(PYTHON) tests/cases/logic/make_tuning.py test

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

SIGNOFF_OUT ?= build/signoff
RUN_NAME    ?=
DRAFT       ?=
PIP_INSTALL := $(PYTHON) -m pip install --quiet --root-user-action=ignore --disable-pip-version-check

# RUN_NAME is written into every table and plot title, so it may not be left out
NEED_RUN = @test -n "$(RUN_NAME)" || { echo 'name the run, e.g. RUN_NAME="clean-clone CI run of commit abc1234, 2026-12-22"' >&2; exit 1; }

.PHONY: datasheet datasheet-test plots

datasheet-test:
	$(PYTHON) doc/datasheet_tables_test.py

# The HTML is written only to check the markup of the whole datasheet
datasheet:
	$(NEED_RUN)
	$(PYTHON) doc/datasheet_tables.py --signoff $(SIGNOFF_OUT) --run "$(RUN_NAME)" --readme README.md $(if $(DRAFT),--draft)
	@$(PYTHON) -c "import docutils" 2>/dev/null || $(PIP_INSTALL) docutils
	@mkdir -p build/doc
	$(PYTHON) -m docutils --halt=warning doc/datasheet.rst build/doc/datasheet.html

plots:
	$(NEED_RUN)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PIP_INSTALL) matplotlib
	$(PYTHON) doc/plots/plots.py $(SIGNOFF_OUT)/swarq/spec doc/plots --run "$(RUN_NAME)" $(if $(DRAFT),--draft)

# ---------------------------------------------------------------------------
# Logic flow
# ---------------------------------------------------------------------------

.PHONY: flow flow-test

# Stock ORFS run of pll_ctrl under build/flow, printing its routed figures
flow:
	$(PYTHON) flow/pll_ctrl_flow.py

flow-test:
	$(PYTHON) flow/test_pll_ctrl_flow.py

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: meas model layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

ci: meas model test tables signoff

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Pump current during acquisition, outside CI
# ---------------------------------------------------------------------------
ACQUISITION_OUT ?= build/acquisition

.PHONY: acquisition

acquisition: meas layout
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim signoff/crossings/acquisition.toml acquisition --corner $$corner --out $(ACQUISITION_OUT)/$$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Makefile   SWARQ build, tests and sign-off
# ---------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
PYTHON   ?= python3
SIGNOFF  ?= signoff
KVCO     ?= 140e6
C3       ?= 0.40p

MEAS_LIB   := $(filter-out meas/main.cpp meas/test_%.cpp,$(wildcard meas/*.cpp))
MEAS_TESTS := $(wildcard meas/test_*.cpp)
MEAS_HDRS  := $(wildcard meas/*.hpp)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all meas test tables signoff ci loop-typical behavioural plots clean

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

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) benches/sizing/tables.py --out build/tables

# ---------------------------------------------------------------------------
# Development runs (not in CI)
# ---------------------------------------------------------------------------

behavioural: meas
	bash benches/behavioural/run.sh build/behavioural $(KVCO) $(C3)

# Plots for the docs from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots/plots.py build/signoff/swarq/spec doc/plots

# Transistor loop at the typical corner, printing its lock figures
loop-typical: meas
	$(SIGNOFF) sim signoff/swarq.toml loop --corner typical

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: meas
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

ci: meas test tables signoff

clean:
	rm -rf build

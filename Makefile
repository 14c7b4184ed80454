PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/una_sarcode.toml
CORNER ?= tt

# One bench a core, less one for the second run of the sine bench, which is
# the only bench that runs two simulations at once.
CORES := $(shell nproc 2>/dev/null || echo 2)
JOBS ?= $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )))

.PHONY: all venv check test signoff pending conversion sizing layout render plots powerup crossings short-cycle written-ladder flow clean

all: cosim

-include rtl/rtl.mk

# Python packages in build/venv, since the distribution's python3 takes no
# system installs; put build/venv/bin first on PATH before the targets below.
VENV := build/venv
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk klayout
	touch $@

# The project's own tests, then the whole sign-off run of each configuration,
# then what is still open.
check: cosim layout
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) signoff/comparator.toml
	signoff run -j $(JOBS) $(CONFIG)
	@$(MAKE) --no-print-directory pending

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run -j $(JOBS) signoff/comparator.toml
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Five conversions of the ladder at one corner; `time make conversion` gives its CPU time.
conversion: cosim
	signoff sim $(CONFIG) ladder --corner $(CORNER)

# The drawn comparator, for its own configuration and the rule_check bench.
# The kit's PCells need the klayout module, which $(PYTHON_EXE) has.
layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py ip/comparator.spice tools/rule_check.py
	$(PYTHON_EXE) layout/comparator.py --out $@

# The picture in doc/ is committed with this generator.
render: build/gds/comparator.gds
	$(PYTHON_EXE) layout/render.py $< doc/comparator_layout.png

# The logic through the kit's stock OpenROAD flow, judged at slow and fast,
# with its typical current from a gate-level bench (build/flow).
flow:
	$(PYTHON) flow/run_flow.py

# The datasheet's curves from the run folders of `make signoff` (needs matplotlib).
plots:
	$(PYTHON) tools/datasheet_plots.py --runs build/signoff/una_sarcode/spec --out doc

sizing:
	$(PYTHON) tools/sizing_tables.py tt slow slow_hot fast

clean:
	rm -rf build

# Outside CI: the power-up from zero at tt.
powerup: cosim
	signoff sim benches/outside_ci.toml powerup --corner tt

# Outside CI: each block's shortest bench at the crossings of the ranges.
CROSSINGS := fast_hot_low,fast_hot_high,slow_hot_bcs,fast_wcs
crossings: cosim
	signoff sim benches/outside_ci.toml clkgen_bbm sampler_ron dac_tau comparator_timing comparator_noise vcm_level refcap_q --corner $(CROSSINGS) --out build/crossings

# Outside CI: the comparator with one shortened cycle at the four corners.
# SHORT and LOW set the cycle and its CLK low time, and commas make a sweep
# (make short-cycle SHORT=1.6n,1.8n LOW=0.8n).
SHORT ?=
LOW ?=
short-cycle: layout
	signoff sim benches/outside_ci.toml comparator_short_cycle --corner tt,slow,slow_hot,fast $(if $(SHORT),--at short=$(SHORT)) $(if $(LOW),--at low=$(LOW)) --out build/short-cycle -j 2

# Outside CI: the ladder at the four corners with the set that the tester's
# procedure writes on each process at 1.08 V and 105 C (trim_capture).
written-ladder: cosim layout
	signoff sim benches/outside_ci.toml written_ladder --corner tt,slow,slow_hot,fast --out build/written-ladder -j 4

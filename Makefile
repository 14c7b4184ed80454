PYTHON ?= python3
CONFIG := signoff/una_sarcode.toml
CORNER ?= tt

.PHONY: all check test signoff pending conversion sizing powerup crossings clean

all: cosim

-include rtl/rtl.mk

# The project's own tests, then the whole sign-off run, then what is still open.
check: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Five conversions of the ladder at one corner, with the CPU time they took.
conversion: cosim
	signoff sim $(CONFIG) ladder --corner $(CORNER)

sizing:
	$(PYTHON) tools/sizing_tables.py tt slow slow_hot fast

clean:
	rm -rf build

# Outside CI: the power-up from zero at tt.
powerup: cosim
	signoff sim benches/outside_ci.toml powerup --corner tt

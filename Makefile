# lovat-tile: benches, logic, closed loop and sign-off

PYTHON := .venv/bin/python
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all venv cosim kit test unit lock full-loop bench blocks div-sweep flow signoff wireload clean

all: venv cosim kit

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

cosim: build/cosim/lovat_cosim.so

build/cosim/lovat_cosim.so: $(wildcard rtl/*.sv) rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# the kit cells as schematics, for the runner and for signoff's netlist key
kit: venv
	$(PYTHON) -m sim.spice

# every test of the project's own code, then sign-off
# The unit tests run beside sign-off, whose loop benches take most of an hour, and print when both are done.
test: venv cosim kit
	@mkdir -p build
	@$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$unit; tested=$$?; \
	echo; echo "unit tests (build/unit.log):"; cat build/unit.log; \
	[ $$tested -eq 0 ] || echo "error: the unit tests failed" >&2; \
	[ $$signed -eq 0 ] && [ $$tested -eq 0 ]

unit: venv
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh

signoff: venv cosim kit
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	signoff run signoff/lovat.toml

# the whole sign-off with every estimated wire load doubled (0.30 fF), at every corner; not in CI (doc/wire-load.md)
wireload: venv cosim kit
	signoff run signoff/lovat.toml -D wireload=wire_double

# closed loop at one corner: presets searched on transistors, then the settling run and the ten-cycle transistor run
lock: venv cosim kit
	$(PYTHON) -m bench.loop --corner $(CORNER)

# the whole loop on transistors for 250 ns at tt, about 3 CPU-hours; not in CI (doc/full-loop.md)
full-loop: venv cosim kit
	$(PYTHON) -m bench.loop --corner tt --full --out build/loop/full-tt

# the sign-off blocks bench at one corner
blocks: venv kit
	$(PYTHON) -m bench.blocks --corner $(CORNER)

# one block bench at one corner: make bench B=dco CORNER=ss
bench: venv kit
	$(PYTHON) -m sim.deck tb/$(B).sp --corner $(CORNER)

# the divider's N = 16 count at the fast-hot crossing, over the DCO's range and over the swallow band above it, about
# 1,200 CPU-s; not in CI (doc/crossings.md)
div-sweep: venv kit
	$(PYTHON) -m bench.div_sweep --crossing fast-hot --start 4 --stop 9.8 --step 1.8 --divisors 16 --out build/runs/cross/div-sweep-fast-hot
	$(PYTHON) -m bench.div_sweep --crossing fast-hot --start 11 --stop 13.2 --step 1 --divisors 16 --out build/runs/cross/div-band-fast-hot

# the logic through the OpenROAD flow to the routed layout, with its timing, its power at tt and the layout picture
# (doc/flow.md)
flow: venv
	$(PYTHON) -m flow.run --out build/flow --png doc/logic_layout.png

clean:
	rm -rf build

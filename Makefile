# lovat-tile: benches, logic, closed loop and sign-off

PYTHON := .venv/bin/python
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all venv cosim test unit lock bench blocks signoff clean

all: venv cosim

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

cosim: build/cosim/lovat_cosim.so

build/cosim/lovat_cosim.so: $(wildcard rtl/*.sv) rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# every test of the project's own code, then sign-off
test: venv cosim unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh

signoff: venv cosim
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	signoff run signoff/lovat.toml

# closed loop at one corner: tuning on transistors, then the settling run, which takes hours
lock: venv cosim
	$(PYTHON) -m sim.loop --corner $(CORNER)

# the sign-off blocks bench at one corner
blocks: venv
	$(PYTHON) -m sim.blocks --corner $(CORNER)

# one block bench at one corner: make bench B=dco CORNER=ss
bench: venv
	$(PYTHON) -m sim.deck tb/$(B).sp --corner $(CORNER)

clean:
	rm -rf build

CORNER ?= tt
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all deps build typ wake test signoff clean

all: build

include rtl/seq.mk

# SET-UP
deps:
	bash scripts/install.sh

build: seq-vvp seq-netlist

# SIMULATION
typ: deps build
	signoff sim signoff/macdor.toml macro --corner tt

wake: deps build
	signoff sim signoff/macdor.toml wake --corner $(CORNER)

# TESTS
test: deps build
	$(PYTHON) -m pytest -q tests
	$(MAKE) seq-test

# SIGN-OFF
signoff: build
	set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

clean:
	rm -rf build

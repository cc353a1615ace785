CORNER ?= tt
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := quad trim_bank ota

.PHONY: all deps build layout extract typ typ-iq wake trim-sweep iq-trim-sweep quadrature-choice model crossings seeds seeds-iip2 iip2-check tia-groups test signoff datasheet clean

all: build

include rtl/seq.mk

# SET-UP
deps:
	bash scripts/install.sh

build: seq-vvp seq-netlist layout extract

# LAYOUT
# Magic writes rppd without EXTBlock, which fix_gds.py adds to the GDS
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl
	$(PYTHON_EXE) layout/fix_gds.py build/layout/ota.gds

# Magic's netlist has one device a finger; the macro benches take the fingers merged
extract: layout
	set -e; for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell; \
	  $(PYTHON) -m macdor.fingers build/extracted/$$cell.spice build/extracted/$$cell.merged.spice; done

# SIMULATION
typ: deps build
	signoff sim signoff/macdor.toml macro --corner tt

typ-iq: deps build
	signoff sim signoff/macdor_iq.toml iq_macro --corner tt

wake: deps build
	signoff sim signoff/macdor.toml wake --corner $(CORNER)

# The code of the largest single-ended isolation at tt without mismatch, written to bench/trim_code.sp
trim-sweep: deps build
	$(PYTHON) scripts/trim_sweep.py

# The quadrature pair's IQTRIM code of least IF I/Q phase error at tt without mismatch, written to
# bench/iq_trim_code.sp; each code's deck and run folder are under build/iq_trim
iq-trim-sweep: deps build
	$(PYTHON) scripts/iq_trim_sweep.py

# Both LO networks with both LO chains as load at every corner, the coupler as topology 1 and the LC
# phase-shift pair as 2 (doc/quadrature.rst)
quadrature-choice: deps build
	mkdir -p build/quadrature_choice
	set -e; for topology in 1 2; do \
	  sed -e "s/^.param topology=1/.param topology=$$topology/" -e 's#^.include \.\./#.include ../../#' \
	    -e 's#^.include trim_code.sp#.include ../../bench/trim_code.sp#' bench/quadrature_choice.sp \
	    > build/quadrature_choice/topology_$$topology.sp; \
	  bash scripts/runs.sh bench/iq_runs.toml build/runs/quadrature_choice_$$topology.log "tt ss ff" quadrature_choice \
	    -D topology=$$topology --out build/quadrature_choice/runs_$$topology; done

# The ring model at tt from its block benches, against the core's own conversion transient
MODEL_RUN := build/signoff/macdor.sim.model_gain/spec/model_gain/tt

model: deps build
	signoff sim signoff/macdor.toml model_gain --corner tt
	$(PYTHON) -m macdor.model --dir $(MODEL_RUN) table

# RUNS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and 300 seeds of isolation
CROSSINGS := ff_hot_low ss_bcs ff_wcs ss_hot_low
CROSSING_BENCHES := startup lobias balun quad trim_step loop noise seq_cosim wake powerdown

crossings: deps build
	bash scripts/runs.sh bench/crossings.toml build/runs/crossings.log "$(CROSSINGS)" "$(CROSSING_BENCHES)"
	bash scripts/runs.sh bench/crossings.toml build/runs/supplies_apart.log supplies_apart "powerdown wake"

seeds: deps build
	bash scripts/runs.sh signoff/macdor.toml build/runs/seeds.log tt isolation --samples 300

# signoff sim exits non-zero when a seed misses the row, which this run is meant to record, so its
# status is left to iip2_seeds.py, which fails on any seed that gave no figure
seeds-iip2: deps build
	-bash scripts/runs.sh signoff/macdor.toml build/runs/seeds_iip2.log tt model_iip2 --samples 300
	$(PYTHON) scripts/iip2_seeds.py build/signoff/macdor.sim.model_iip2/spec/model_iip2 doc/iip2_seeds.csv

# The core's two-tone IIP2 in transistors at tt, once without mismatch and over ten seeds, and the
# quadrature pair's I and Q channels without mismatch. The single core's two runs share one run folder,
# so the first run's figures are kept in its log under build/runs.
# The seeds' status is left to iip2_seeds.py, which fails on any seed that gave no figure.
IIP2_CHECK_RUN := build/signoff/iip2_check.sim.iip2_check/spec/iip2_check

iip2-check: deps build
	bash scripts/runs.sh bench/iip2_check.toml build/runs/iip2_check.log tt iip2_check
	-bash scripts/runs.sh bench/iip2_check.toml build/runs/iip2_check_seeds.log tt iip2_check --samples 10
	$(PYTHON) scripts/iip2_seeds.py $(IIP2_CHECK_RUN) doc/iip2_check.csv --log post.log --target iip2-check
	bash scripts/runs.sh bench/iq_runs.toml build/runs/iip2_check_iq.log tt iip2_check_iq

# The TIA's own product at ss over ten seeds, with every device's mismatch and with one device group's at a
# time. Each group's netlists and deck are edited copies under build/tia_groups.
tia-groups: deps build
	$(PYTHON) scripts/tia_groups.py --corner ss --samples 10 --out doc/tia_groups.csv

# TESTS
test: deps build
	$(PYTHON) -m pytest -q tests
	$(MAKE) seq-test

# SIGN-OFF
signoff: build
	set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# DATASHEET
# From the last sign-off run's tables and records; a clone without one runs the sign-off first
SIGNOFF_TABLES := $(patsubst signoff/%.toml,build/signoff/%/spec/table.md,$(SIGNOFF_CONFIGS))

$(SIGNOFF_TABLES):
	$(MAKE) signoff

datasheet: $(SIGNOFF_TABLES)
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

# negpump build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CELLS := $(filter-out cells/negpump.sp,$(wildcard cells/*.sp))
BENCH ?= sequence
CORNER ?= tt

.PHONY: all test sim clean

all: build/seq.sp build/saves/negpump.save

build/lib/hd_tt.lib: $(HD_LIB)
	mkdir -p build/lib
	cp $< $@

build/seq.v: rtl/seq.sv scripts/synth.ys build/lib/hd_tt.lib
	yosys -q -l build/synth.log scripts/synth.ys

build/seq.sp: build/seq.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py build/seq.v $(HD_SPICE) $@

# inner nodes of every device for the safe-operating-area measurement
build/saves/negpump.save: cells/negpump.sp $(CELLS) build/seq.sp meas/soa.py
	mkdir -p build/saves
	$(PYTHON) meas/soa.py saves negpump xdut cells/negpump.sp $(CELLS) build/seq.sp $(HD_SPICE) > $@.tmp
	mv $@.tmp $@

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	done

sim: all
	signoff sim signoff/negpump.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# PeggedOffsetOTA
#   make          build the logic for co-simulation and run the main job: the whole circuit
#                 calibrating at typical (done time, code, offset before and after)
#   make test     the measurement tests, every configuration in signoff/ through `signoff run`,
#                 and the list of what is still open (signoff/pending)
#   make sizing   gm/ID sweeps of sg13_lv behind the sizes in spice/ (docs/design-notes.md)
#   make plots    the PNG plots in docs/ (a calibration transient, the ac Bode plot)
SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl main test pytest signoff pending sizing plots clean

all: main

rtl: build/rtl/trim_sar_cosim.vvp

# the image that ngspice's d_cosim loads (simulation="ivlng"), from source
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

main: rtl
	signoff sim signoff/pegged_ota.toml cal --corner tt
	@for d in build/signoff/pegged_ota.sim.cal/spec/cal/tt*; do \
	  echo "== $$(basename $$d):"; grep -E '^(t_done_us|code_sign|code_mag|offset_before_mv|offset_before_sign|offset_after_mv|offset_after_sign) =' $$d/post.log; done

test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items: unmet rows, parts not built yet)"
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py

plots: rtl
	$(PYTHON) docs/plots.py

clean:
	rm -rf build

# PeggedOffsetOTA
#   make          build the logic for co-simulation and run the main job: the whole circuit
#                 calibrating at typical (done time, code, offset before and after)
#   make test     the measurement tests, every configuration in signoff/ through `signoff run`,
#                 and the list of what is still open (signoff/pending)
#   make sizing   gm/ID sweeps of sg13_lv behind the sizes in spice/ (doc/design-notes.md)
#   make crossings  each block's shortest bench at the ranges' crossings, outside CI
#                 (sweeps/crossings.toml); table into doc/design-notes.md
#   make flow     trim_sar through the kit's stock OpenROAD flow (flow/run.sh; CI runs it as
#                 the command bench sar_flow); slack and routing violations
#   make sar      the calibration logic's Icarus benches (tb/run.sh: sar_tb, sar_reset; CI runs
#                 them inside `signoff run`); fails unless both figures are zero
#   make yield    the 500-draw calibration yield on the model at each corner (sweeps/yield.py),
#                 outside CI; results into doc/yield.md and build/yield/yield.json
#   make datasheet  the datasheet's tables and plots from CI's run folders (doc/datasheet.py)
#   make cal-range  calibration of +/-10.8 mV test offsets at ss_cold and ss_hot on patched
#                 copies (tests/cases/offset_skew_*.patch), outside CI; table into doc/design-notes.md
SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl main test pytest signoff pending sizing clean crossings cal-range layout layout-png flow sar yield datasheet

all: main

rtl: build/rtl/trim_sar_cosim.vvp

# the image that ngspice's d_cosim loads (simulation="ivlng"), from source
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

# the bench simulates the drawn core's extraction, so the layout is a prerequisite (fresh clone)
main: rtl layout
	signoff sim signoff/pegged_ota.toml cal --corner tt
	@for d in build/signoff/pegged_ota.sim.cal/spec/cal/tt*; do \
	  echo "== $$(basename $$d):"; grep -E '^(t_done_us|code_sign|code_mag|offset_before_mv|offset_before_sign|offset_after_mv|offset_after_sign) =' $$d/post.log; done

test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items: unmet rows, parts not built yet)"
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py

# after `make test` and `make yield`: tables between markers in README.md and doc/datasheet.md,
# and the PNG plots in doc/, all from the run folders those leave in build/
datasheet:
	$(PYTHON) doc/datasheet.py

# outside CI: 7 benches x 4 crossing corners, 3 runs at once, one ngspice thread each
crossings: rtl layout
	$(PYTHON) sweeps/crossings.py

# outside CI: 2 test offsets x 2 corners (cal and trim), on copies in build/cal-range/
cal-range: rtl
	$(PYTHON) sweeps/cal_range.py

# the drawn OTA core: Magic with the kit's generators, then EXTBlock/nSD on the resistors
MAGIC ?= magic
PYTHON_EXE ?= python3
layout: build/layout/ota_core.gds
build/layout/ota_core.gds: layout/ota_core.tcl layout/fix_gds.py
	@mkdir -p $(@D); rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^ota_core: bounding box' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $@

# the committed picture of the drawn core (doc/layout_ota_core.png)
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ota_core.gds doc/layout_ota_core.png

clean:
	rm -rf build

# the logic through the stock OpenROAD flow, on its own (CI runs it inside `signoff run`)
flow:
	sh flow/run.sh

# the calibration logic's Icarus benches; prints both figures, fails unless both are zero
sar:
	@set -e; for b in sar_tb sar_reset; do \
	  out=$$(sh tb/run.sh $$b); echo "$$out"; \
	  echo "$$out" | grep -Eq '^(failures|unknown_outputs) = 0$$'; \
	done

# outside CI: the 500-draw calibration yield on the model (runs the model bench first)
yield: layout
	$(PYTHON) sweeps/yield.py

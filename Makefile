# PeggedOffsetOTA
#   make          build the logic for co-simulation and run the main job: the whole circuit
#                 calibrating at typical (done time, code, offset before and after)
#   make test     the measurement tests, every configuration in signoff/ through `signoff run`,
#                 and the list of what is still open (signoff/pending)
#   make layout   every drawn block from its Magic script into build/layout/ (GDS and LEF)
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

# the drawn blocks: one Magic script a block (layout/CELL.tcl, sharing layout/prims.tcl), each
# writing build/layout/CELL.gds and its LEF abstract build/layout/CELL.lef; then EXTBlock/nSD on
# the resistors of the blocks that have rppd or rhigh (layout/fix_gds.py)
MAGIC ?= magic
PYTHON_EXE ?= python3
LAYOUTS := $(sort $(basename $(notdir $(filter-out layout/prims.tcl,$(wildcard layout/*.tcl)))))
RES_CELLS := ota_core trim_ref
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/prims.tcl layout/fix_gds.py
	@mkdir -p $(@D); rm -f $@ $(@:.gds=.lef)
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q '^$*: bounding box' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $(@:.gds=.lef) || { echo "layout: $* wrote no LEF"; exit 1; }
	$(if $(filter $*,$(RES_CELLS)),$(PYTHON_EXE) layout/fix_gds.py $@)

# the committed pictures of the drawn blocks (doc/layout_CELL.png)
layout-png: layout
	@set -e; for c in $(LAYOUTS); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds doc/layout_$$c.png; done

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

# PYTHON
# Every Python step runs in a virtual environment under build/, because the distribution's python3
# refuses pip installs into itself. Its bin goes first on PATH, so that signoff's benches ("python3
# benches/...") run in it too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
# The layout scripts need the klayout module, which the machine's EDA Python carries.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/dhomark.toml
CELL_CONFIG := signoff/dhomark_cell.toml
MACRO_CONFIG := signoff/dhomark_macro.toml
PERIPHERY := dh_trigdrv dh_wldrv dh_skewdrv dh_blpre dh_colsa dh_outlatch

.PHONY: all deps levels layout implants plots test signoff id check crossings macro-extracted macro128 flow clean
all: cosim levels layout

include mk/sequencer.mk

# The benches and tests import these, so the two user commands install them first.
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

levels:
	$(PYTHON) levels/make_levels.py
	git diff --exit-code -- levels/dh_array.spice levels/dh_macro.spice levels/dh_macro_sim.spice \
		levels/dh_array128.spice levels/dh_macro128.spice levels/dh_macro128_sim.spice

layout: build/gds/dh_bitcell.gds $(PERIPHERY:%=build/gds/%.gds) \
	build/gds/dh_array.gds build/gds/dh_macro.gds build/lef/dh_macro.lef build/lef/dh_macro_pins.rst \
	build/gds/dh_array128.gds build/gds/dh_macro128.gds build/lef/dh_macro128.lef build/lef/dh_macro128_pins.rst

build/gds/dh_bitcell.gds: layout/dh_bitcell.py
	$(KLAYOUT_PYTHON) layout/dh_bitcell.py $@

# The array and the macro in two variants from the same scripts: 8 logical rows of eight cells, and
# 16 in the files whose names end in 128 (the stem of the rules below).
ROWS_OF = $(if $*,16,8)

build/gds/dh_array.gds build/gds/dh_array128.gds: build/gds/dh_array%.gds: layout/dh_array.py layout/dh_bitcell.py \
		dhomark/wiring.py
	$(KLAYOUT_PYTHON) layout/dh_array.py $@ --rows $(ROWS_OF)

# The macro: the array and the periphery leaves placed by abutment, with the straps between them.
build/gds/dh_macro.gds build/gds/dh_macro128.gds: build/gds/dh_macro%.gds: layout/dh_macro.py layout/slices.py \
		layout/dh_bitcell.py dhomark/wiring.py build/gds/dh_array%.gds $(PERIPHERY:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) layout/dh_macro.py build/gds $@ --rows $(ROWS_OF)

# Its LEF, written by Magic from the GDS.
build/lef/dh_macro.lef build/lef/dh_macro128.lef: build/lef/dh_macro%.lef: build/gds/dh_macro%.gds \
		layout/dh_macro_lef.tcl
	mkdir -p build/lef
	GDS=$(abspath $<) LEF=$(abspath $@) ROWS=$(ROWS_OF) magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dh_macro_lef.tcl > $(@:.lef=.log) 2>&1
	test -s $@

# The datasheet's pin table, from the LEF; doc/ holds its copy, which signoff compares with this one.
build/lef/dh_macro_pins.rst build/lef/dh_macro128_pins.rst: build/lef/%_pins.rst: build/lef/%.lef layout/lef_pins.py
	$(PYTHON) layout/lef_pins.py $< $@

build/gds/dh_%.gds: layout/dh_%.py layout/dh_bitcell.py
	$(KLAYOUT_PYTHON) $< $@

# The kit's rules psd.5a and nsd.5a (implant enclosure of diffusion and tap), which the kit's KLayout
# deck lacks, on every drawn cell: layout/implant_enclosure.drc, which fails on any marker.
DRAWN := dh_bitcell $(PERIPHERY) dh_array dh_macro dh_array128 dh_macro128
implants: layout
	status=0; for cell in $(DRAWN); do \
		klayout -b -r layout/implant_enclosure.drc -rd input=build/gds/$$cell.gds -rd top_cell=$$cell \
			|| status=1; done; exit $$status

# The plots in doc/ are generated and committed: the layout from the GDS, the others from the last
# `make signoff` or `make check` in build/signoff/dhomark.
plots: deps layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/dh_bitcell.gds doc/dh_bitcell_layout.png --bar 2
	$(KLAYOUT_PYTHON) layout/slices.py build/gds build/gds/plots
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/plots/dh_column_slice.gds doc/dh_column_slice.png --pixels 900 --bar 2
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/plots/dh_row_slice.gds doc/dh_row_slice.png --pixels 1400 --bar 5
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/dh_macro.gds doc/dh_macro_layout.png --pixels 1000 --bar 20
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/dh_macro128.gds doc/dh_macro128_layout.png --pixels 1000 --bar 20
	cp build/lef/dh_macro_pins.rst build/lef/dh_macro128_pins.rst doc/
	$(PYTHON) doc/plots.py build/signoff/dhomark/spec doc

# dh_logic (the sequencer and the slot generator) through the stock OpenROAD flow into build/flow, with
# its timing and routing figures.
flow:
	bash flow/run.sh build/flow
	cat build/flow/flow_report.txt

test: deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails, so that one run reports them all.
SIGNOFF_ALL = status=0; for config in $(CONFIG) $(CELL_CONFIG) $(MACRO_CONFIG); do \
	signoff run $$config || status=1; done

signoff: all
	$(SIGNOFF_ALL); exit $$status

# One ID read of the macro at typical, with its figures.
id: deps all
	signoff sim $(CONFIG) macro --corner tt
	$(PYTHON) benches/show_id.py build/signoff/dhomark.sim.macro/spec/macro

check: deps all implants test
	$(SIGNOFF_ALL); echo "PENDING (signoff/pending):"; cat signoff/pending; exit $$status

# Outside CI: each block's shortest bench at the crossings of the specification's ranges. The record
# keeps every row, failed ones too; the command's own status is ignored so that a failure is recorded.
crossings: deps all
	-signoff run crossings/dhomark_crossings.toml
	$(PYTHON) crossings/record.py build/signoff/dhomark_crossings crossings/record.md

# Outside CI: the macro deck on the flat extraction of the whole drawn macro (ring, leaves, straps;
# capacitance only, see extracted/dhomark_extracted.toml) at tt and sf with two mismatch samples. One extraction of a copy of the GDS names the
# deck's probes (the deck is written from benches/macro.sp) and is the netlist that the run simulates.
# The decks' own view (dh_macro_sim) runs at the same corners beside it. The record keeps every row,
# failed ones too; the steps' own status is ignored so that a failure is recorded.
MACRO_EXTRACTED := build/macro_extracted
macro-extracted: deps all
	rm -rf $(MACRO_EXTRACTED) && mkdir -p $(MACRO_EXTRACTED)
	cp build/gds/dh_macro.gds $(MACRO_EXTRACTED)/dh_macro.gds
	-signoff extract -D netlist= --to $(MACRO_EXTRACTED) extracted/dhomark_extracted.toml dh_macro && \
		$(PYTHON) benches/macro_flat.py $(MACRO_EXTRACTED)/dh_macro.spice $(MACRO_EXTRACTED)/macro.sp \
		$(MACRO_EXTRACTED)/probes.json
	-signoff run -j 4 extracted/dhomark_extracted.toml
	-signoff sim -j 4 --corner tt,sf --samples 2 --out $(MACRO_EXTRACTED)/view $(CONFIG) macro
	$(PYTHON) extracted/record.py build/signoff/dhomark_extracted extracted/record.md --work $(MACRO_EXTRACTED)

# Outside CI: the 128-bit macro deck (an ID read) at tt and sf with two mismatch samples each; CI runs it at
# tt. The runs and their figures stay in build/macro128; a failed row is printed, not fatal, so that it
# can be recorded.
macro128: deps all
	-signoff sim -j 4 --corner tt,sf --samples 2 --out build/macro128 $(CONFIG) macro128
	grep -h "^# ID" build/macro128/spec/macro128/*/post.log

clean:
	rm -rf build

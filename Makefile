PYTHON ?= python3
# The layout scripts need the klayout module, which the machine's EDA Python carries.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/dhomark.toml
CELL_CONFIG := signoff/dhomark_cell.toml
MACRO_CONFIG := signoff/dhomark_macro.toml
PERIPHERY := dh_trigdrv dh_wldrv dh_skewdrv dh_blpre dh_colsa dh_outlatch

.PHONY: all deps levels layout plots test signoff id check crossings flow clean
all: cosim levels layout

include mk/sequencer.mk

# The benches and tests import these, so the two user commands install them first.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

levels:
	$(PYTHON) levels/make_levels.py
	git diff --exit-code -- levels/dh_array.spice levels/dh_macro.spice

layout: build/gds/dh_bitcell.gds build/gds/dh_array.gds $(PERIPHERY:%=build/gds/%.gds)

build/gds/dh_bitcell.gds: layout/dh_bitcell.py
	$(KLAYOUT_PYTHON) layout/dh_bitcell.py $@

build/gds/dh_array.gds: layout/dh_array.py layout/dh_bitcell.py
	$(KLAYOUT_PYTHON) layout/dh_array.py $@

build/gds/dh_%.gds: layout/dh_%.py layout/dh_bitcell.py
	$(KLAYOUT_PYTHON) $< $@

# The plots in doc/ are generated and committed: the layout from the GDS, the others from the last
# `make signoff` or `make check` in build/signoff/dhomark.
plots: deps layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/dh_bitcell.gds doc/dh_bitcell_layout.png --bar 2
	$(KLAYOUT_PYTHON) layout/slices.py build/gds build/gds/plots
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/plots/dh_column_slice.gds doc/dh_column_slice.png --pixels 900 --bar 2
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/plots/dh_row_slice.gds doc/dh_row_slice.png --pixels 1400 --bar 5
	$(PYTHON) doc/plots.py build/signoff/dhomark/spec doc

# The sequencer through the stock OpenROAD flow into build/flow, with its timing and routing figures.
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

check: deps all test
	$(SIGNOFF_ALL); echo "PENDING (signoff/pending):"; cat signoff/pending; exit $$status

# Outside CI: each block's shortest bench at the crossings of the specification's ranges. The record
# keeps every row, failed ones too; the command's own status is ignored so that a failure is recorded.
crossings: deps all
	-signoff run crossings/dhomark_crossings.toml
	$(PYTHON) crossings/record.py build/signoff/dhomark_crossings crossings/record.md

clean:
	rm -rf build

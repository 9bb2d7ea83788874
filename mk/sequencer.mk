# Keep the default goal of the including Makefile.
SEQUENCER_SAVED_GOAL := $(.DEFAULT_GOAL)

# One vvp for each macro: 8 rows for dh_macro, 16 for dh_macro128.
SEQUENCER_COSIM_VVP := build/cosim/dh_sequencer.vvp
SEQUENCER_COSIM_VVP16 := build/cosim/dh_sequencer16.vvp

# The wrapper goes first so that its timescale also covers the sequencer.
SEQUENCER_COSIM_SOURCES := benches/cosim/dh_sequencer_cosim.sv rtl/dh_logic.sv rtl/dh_sequencer.sv rtl/dh_slotgen.sv

# The decks' fragments are generated and committed; the build fails on one that was edited by hand.
.PHONY: cosim
cosim: $(SEQUENCER_COSIM_VVP) $(SEQUENCER_COSIM_VVP16)
	python3 benches/cosim/sequencer_io.py --check

$(SEQUENCER_COSIM_VVP): $(SEQUENCER_COSIM_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s dh_sequencer_cosim -o $@ $(SEQUENCER_COSIM_SOURCES)

$(SEQUENCER_COSIM_VVP16): $(SEQUENCER_COSIM_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s dh_sequencer_cosim -P dh_sequencer_cosim.ROWS=16 -o $@ $(SEQUENCER_COSIM_SOURCES)

.DEFAULT_GOAL := $(SEQUENCER_SAVED_GOAL)

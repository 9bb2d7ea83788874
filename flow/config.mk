# The sequencer and the slot generator beside it
export DESIGN_NAME = dh_logic
export PLATFORM    = sky130hd

# SOURCES
# run.sh passes DESIGN_CONFIG as an absolute path, so the repository is found from it.
DHOMARK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(DHOMARK_ROOT)/rtl/dh_sequencer.sv $(DHOMARK_ROOT)/rtl/dh_slotgen.sv \
                       $(DHOMARK_ROOT)/rtl/dh_logic.sv
export SDC_FILE      = $(DHOMARK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The row count of the build, 8 for dh_macro or 16 for dh_macro128, from run.sh's command line.
DHOMARK_ROWS ?= 8
export VERILOG_TOP_PARAMS = ROWS $(DHOMARK_ROWS)

# The kit's adder map turns the small counters into half adders whose SUM is left unread.
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# The grid's edge stripe and its via stacks reach past the core. With the default 1 um margin
# they sat beside a met3 pin at the die edge and left two spacing violations that routing
# never cleared.
export CORE_MARGIN = 4

# TIMING CORNERS
# The flow repairs at both ends of the macro's range, 1.62 to 1.98 V and 0 to 70 C. The slow
# Liberty lies beyond that range in supply and temperature. The kit has no fast Liberty at
# 1.98 V, so its fastest one is taken, 30 mV short of 1.98 V but 40 C colder than 0 C.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

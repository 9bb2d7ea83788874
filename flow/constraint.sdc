# CLOCK
# The 1 MHz bench clock. The tester's own logic and the macro's drivers run on the same edge.
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# The bench clock's jitter and the tree's skew between corners
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set tester_inputs [get_ports {start test vote rst_n}]
set column_inputs [get_ports {q[*]}]
set macro_outputs [get_ports {trig[*] skl_en skr_en wl_en[*] blpre_n sae}]
set tester_outputs [get_ports {sdo sdo_valid busy done}]
set radio_inputs [get_ports {sync frame}]
set radio_outputs [get_ports {slot[*] slot_valid slot_err}]

# DRIVERS AND LOADS
# The column latches, the tester and the radio are modelled by a small kit buffer, which is weaker
# than any of them, so input slews are not optimistic. Each output drives one macro driver or one
# flip-flop of the tester or the radio, and 20 fF covers that pin with its wire from the block's edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $tester_inputs $column_inputs $radio_inputs]
set_load 0.02 [concat $macro_outputs $tester_outputs $radio_outputs]

# TESTER INPUTS
# start, test, vote and rst_n come from the tester's flip-flops on the rising edge. They can move
# 1 ns after that edge at the earliest, and have settled within a fifth of the period. rst_n is
# asynchronous, so these delays set its recovery and removal checks.
set_input_delay -clock clk -max [expr {0.2 * $period}] $tester_inputs
set_input_delay -clock clk -min 1.0 $tester_inputs

# RADIO INPUTS
# SYNC and FRAME are one-clock pulses from the node's radio, whose logic runs on the same clock as
# the tester's, so they take the tester's budgets.
set_input_delay -clock clk -max [expr {0.2 * $period}] $radio_inputs
set_input_delay -clock clk -min 1.0 $radio_inputs

# COLUMN INPUTS
# q changes only after sae rises and is loaded at the next edge, so it has a whole cycle. Its
# earliest change follows sae's clock-to-output, the macro's driver and the column amplifier,
# and 1 ns is a low bound for that chain. The long-channel amplifier and the output latch take a
# few nanoseconds, well inside the tenth of the period that is budgeted.
set_input_delay -clock clk -max [expr {0.1 * $period}] $column_inputs
set_input_delay -clock clk -min 1.0 $column_inputs

# MACRO OUTPUTS
# Each step of the macro (precharge, generation, word line, sense) must finish inside the cycle
# that its control starts, so the control may take at most a tenth of the period to arrive. The
# drivers have no clock, so a change right after the edge is safe and the hold budget is 0.
set_output_delay -clock clk -max [expr {0.1 * $period}] $macro_outputs
set_output_delay -clock clk -min 0.0 $macro_outputs

# TESTER OUTPUTS
# sdo and the flags are sampled by the tester at the next rising edge. A fifth of the period is
# kept for the tester's wiring and setup, and 1 ns of hold after the edge is budgeted for its
# flip-flops.
set_output_delay -clock clk -max [expr {0.2 * $period}] $tester_outputs
set_output_delay -clock clk -min -1.0 $tester_outputs

# RADIO OUTPUTS
# SLOT, SLOT_VALID and SLOT_ERR are sampled by the radio's flip-flops at the next rising edge, with
# the tester outputs' budgets.
set_output_delay -clock clk -max [expr {0.2 * $period}] $radio_outputs
set_output_delay -clock clk -min -1.0 $radio_outputs

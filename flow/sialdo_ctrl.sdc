current_design sialdo_ctrl

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# INTERFACE
# EN and VGOOD reach only the asynchronous resets, so their delay sets recovery and removal.
set_input_delay -max 20.0 -clock clk [get_ports {en vgood}]
set_input_delay -min 0.0 -clock clk [get_ports {en vgood}]

# FAULT, PGOOD and SLEW are asynchronous and each lands on one sampling flop.
set_input_delay -max 20.0 -clock clk [get_ports {fault pgood slew}]
set_input_delay -min 0.0 -clock clk [get_ports {fault pgood slew}]

# The comparator decides within 50 ns of STROBE, which is launched one clock before cmp is sampled.
set_input_delay -max 60.0 -clock clk [get_ports cmp]
set_input_delay -min 5.0 -clock clk [get_ports cmp]

set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
# OpenSTA takes one of -early and -late at a time.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

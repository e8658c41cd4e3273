# Sequencer constraints

current_design sequencer

# clock on the comparator's output, 6.78 MHz
set period 147.49
create_clock -name cmp -period $period [get_ports cmp]

# budget a fifth of the period outside the block
set outside [expr {0.2 * $period}]

# time ports from the falling edge, which steps every register
set_input_delay -clock cmp -clock_fall -max $outside [get_ports {ncyc[*]}]
set_input_delay -clock cmp -clock_fall -min 0 [get_ports {ncyc[*]}]
set_output_delay -clock cmp -clock_fall -max $outside [get_ports arm]
set_output_delay -clock cmp -clock_fall -min 0 [get_ports arm]

# READY is asynchronous to cmp. The same budget times recovery and removal over
# the reset net inside the block, but a release that lands within that window of
# a real falling edge can still move the first count by one cycle.
set_input_delay -clock cmp -clock_fall -max $outside [get_ports ready]
set_input_delay -clock cmp -clock_fall -min 0 [get_ports ready]

# drive like the comparator's output inverter, load like the one-shot's ARM gate
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports arm]

# derate cells and nets by 5% each way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Constraints of the block frontend: one 10 ns clock.
current_design frontend

set clk_period 10.0
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# The lines and rst_n are asynchronous to clk: the first flop of each
# synchroniser, and the reset synchroniser, take them at any time, so no
# path from these ports is timed.
set async_inputs [get_ports {line[*] rst_n}]
set_false_path -from $async_inputs

set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]

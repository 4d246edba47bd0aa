current_design frontend

set clk_period 10.0
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# the lines and rst_n are asynchronous to clk and enter synchronisers, so no
# path from them is timed
set_false_path -from [get_ports {line[*] rst_n}]

set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]

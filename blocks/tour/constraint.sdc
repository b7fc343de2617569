current_design tour

set clock_period 2.0
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay [expr {$clock_period * $io_share}] -clock clk [get_ports {din rst_n}]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [get_ports dout]

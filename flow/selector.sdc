# Selector at 3.072 MHz on sky130_fd_sc_hd

set period 325.52
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {CODE[*] RST_N}]
set outputs [get_ports {POS[*] NEG[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 $outputs

# CODE and the release of RST_N come from registers on the same rising edge of CLK and may
# arrive as late as 225.5 ns after it. The earliest change is taken at the edge itself.
set_input_delay -clock clk -max 225.5 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The switch drivers follow POS and NEG while CLK is low and move the switches on its
# falling edge, so the outputs must settle 10 ns before that edge. Their latches close
# on the rising edge, so an output must not change within 0.5 ns after it.
set_output_delay -clock clk -max [expr {$period / 2 + 10.0}] $outputs
set_output_delay -clock clk -min -0.5 $outputs

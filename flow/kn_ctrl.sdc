current_design kn_ctrl

# clk: 20 MHz, p1 = clk high
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n ringdown comp}]
set_load 0.1 [all_outputs]

# rst_int, loop_en, kick: launched at clk fall, settled 5 ns before clk rises (p2 closes)
set ctrl_margin 5.0
set ctrl_hold 3.0
set_output_delay -clock clk -max $ctrl_margin [get_ports {rst_int loop_en kick}]
set_output_delay -clock clk -min [expr {-$ctrl_hold}] [get_ports {rst_int loop_en kick}]

# dout: settled by the next clk fall, held past clk rise
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports dout]
set_output_delay -clock clk -min 0.0 [get_ports dout]

# comp: the comparator decides after clk falls (strobe lag plus 5 ns)
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# ringdown: quasi-static mode pin, from a register on clk rise elsewhere
set_input_delay -clock clk -max 10.0 [get_ports ringdown]
set_input_delay -clock clk -min 0.0 [get_ports ringdown]

# rst_n: asynchronous; the synchroniser takes its release, so a bound and no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]

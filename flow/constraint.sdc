# mr_ctrl flow constraints, in ps
set clk_period 3200
set io_delay [expr {0.2 * $clk_period}]

# Clocks
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb -period $clk_period [get_ports fb]
set_clock_uncertainty -setup 100 [all_clocks]
set_clock_uncertainty -hold 50 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# Port budgets count from the mean clock arrival at the registers once the tree is built, so
# this file is sourced again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "rst_n"} {
    lappend inputs $port
  }
}
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0 $inputs
set_input_delay {*}$outside 0 [get_ports rst_n]
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is released asynchronously and has no synchroniser in the logic, so its release is
# bounded to one period and removal is not checked
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cnt comes from mr_cnt, which counts the ring, and is read two cycles after win falls, when
# the count has stopped. It is bounded to one period and its hold check is dropped.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports cnt*]
set_false_path -hold -from [get_ports cnt*]

# The lock detector resamples its window flag on fb, and reads fb_count on ref_clk more than
# three cycles after it last moved, so both crossings are bounded to one period without hold
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

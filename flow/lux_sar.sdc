# lux_sar timing constraints, in ns and pF
current_design lux_sar

# clock
# The logic works on both edges of the 10 kHz clock, so some paths have half of its 100 us period.
create_clock -name clk -period 100000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator
# The latch decides after the falling edge and holds its result until the next one. We let it take
# 40 us of the 50 us low phase, and the rising edge registers it.
set_input_delay -clock clk -clock_fall -max 40000 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# reset
# RST_N is asynchronous to the clock and the synchronizer takes care of its release, so it keeps a
# bound on its own delay and no hold check. The input delay only gives its paths a start.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# EN and START
# Both are asynchronous too and pass synchronizers of their own, which get the same bound. EN low also
# clears its synchronizer through the flip-flops' reset pins and, in reset, shuts the sequencer's clock
# gate, and it reaches the front end's outputs through both. Those paths keep the outputs' own
# constraint and their recovery checks, and like the others they have no hold check.
set modes [get_ports {en start}]
set_input_delay -clock clk 0 $modes
set_max_delay 5 -ignore_clock_latency -from $modes -to [all_registers -data_pins]
set_false_path -hold -from $modes

# ZERO and the trim codes
# The host holds them while a conversion runs and changes them only between conversions, and they pass
# through gates alone to the front end's outputs. An input delay on the rising edge gives those paths the
# outputs' budget below, and like the other host inputs they have no hold check.
set static [get_ports {zero trim_os[*] trim_g[*]}]
set_input_delay -clock clk 0 $static
set_false_path -hold -from $static

# host outputs
# The host registers D and EOC on a rising edge and needs them 1 us ahead of it.
set_output_delay -clock clk -max 1000 [get_ports {d[*] eoc}]
set_output_delay -clock clk -min 0 [get_ports {d[*] eoc}]

# analog front end
# The plate drivers and the reset switches must settle before the latch decides on the falling edge,
# and we leave them 40 us of the 50. LATCH_CLK is CLK held high by AWAKE while the front end sleeps.
# AWAKE changes on a rising edge and must reach the port while CLK is still high, or the latch would see
# a false edge, so LATCH_CLK takes the same budget as a data output.
set front_end [get_ports {dacn[*] trimn[*] gain[*] halfn sample rst_fg bias_en latch_clk}]
set_output_delay -clock clk -clock_fall -max 40000 $front_end
set_output_delay -clock clk -clock_fall -min 0 $front_end

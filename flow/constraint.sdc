# Calibration logic at 32.768 kHz
current_design lfwake_cal

set clock_period 30517.578
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# 5% derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator, EN and BIAS_OK have no phase relation to CLK. CMP enters only the first
# flop of its synchroniser and EN and BIAS_OK only the clear of the reset synchroniser, whose
# release is taken again on CLK, so a path from these pins has no cycle to meet. CAL_BYPASS
# is a strap that holds still while the logic runs. Their delays are still bounded, to a
# tenth of a cycle, so that no buffer chain is added that would delay the reset or CMP.
set asynchronous_inputs [get_ports {en bias_ok cmp cal_bypass}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
set_max_delay [expr {$clock_period / 10}] -from $asynchronous_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $asynchronous_inputs

# the outputs drive the trim DAC and analog switch gates, with no clock on the far side
set_output_delay 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

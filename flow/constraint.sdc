# Calibration logic at 32.768 kHz
current_design lfwake_cal

# the flow reads the synthesis target from the literal period
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set clock_period [get_property [get_clocks clk] period]

# 5% derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN, BIAS_OK and CMP have no phase relation to CLK. EN and BIAS_OK only clear the reset
# synchroniser, whose release is taken again on CLK, and CMP only enters the first flop of
# its synchroniser, which has a whole cycle to settle before the search register takes it.
# No hold check on them means anything, so hold is cut. Their delay is bounded to a tenth
# of a cycle instead of a whole one, so that a slow or badly buffered route still shows.
# CAL_BYPASS is a strap that holds still while the logic runs, and is treated alike.
set asynchronous_inputs [get_ports {en bias_ok cmp cal_bypass}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
set_max_delay [expr {$clock_period / 10}] -from $asynchronous_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $asynchronous_inputs

# the outputs drive the trim DAC and analog switch gates, with no clock on the far side
set_output_delay 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

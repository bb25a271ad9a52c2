# joitrim_ctrl constraints: 1 MHz calibration clock

set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
# The condition flags and cmp arrive through level_down buffers, which we model as a
# buf_2. run and cmp_clk leave into level_up and code_dac into code_driver. We time
# the 1.2 V logic ports (rst_n, code, cal_done, cal_fail, trim) as if they faced
# registers on clk.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# Port budgets
# cmp is taken one period after the edge that raises cmp_clk, and the analog side
# answers within about 60 ns (level_up under 4 ns, the comparator's decision under 50 ns,
# level_down a few ns). We budget a tenth of the period outside each port, and take the
# least outside delay as zero for hold.
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

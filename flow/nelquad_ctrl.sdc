# nelquad controller constraints

# clocks
# fb2 is the VCO divided by 64. It is constrained at 6.5 GHz, above band 0's
# 6.37 GHz at ff and 0.85 V, so that a vctrl beyond the window is covered.
set clk90_period 11.111
set fb2_period   9.846
create_clock -name clk90 -period $clk90_period [get_ports clk90]
create_clock -name fb2 -period $fb2_period [get_ports fb2]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate every cell and net delay by 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Each enable drives only the input of its enbuf cell in the analog top, 5.7 fF
# from the charge over the swing at ss, 1.08 V and 125 C, in a short ngspice run.
set_load 0.006 [get_ports {core_en full_en half_en}]

# register port, from clk90 logic outside
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk90 -max [expr 0.2 * $clk90_period] $register_inputs
set_input_delay -clock clk90 -min 0.0 $register_inputs

# The window comparators decide on the falling edges of ref, which fall a quarter
# and three quarters of a clk90 cycle after each clk90 edge, and are taken as
# settled 2 ns later.
set window_inputs [get_ports {vwin_lo vwin_hi}]
set_input_delay -clock clk90 -max [expr 0.75 * $clk90_period + 2.0] $window_inputs
set_input_delay -clock clk90 -min [expr 0.25 * $clk90_period] $window_inputs

# outputs to the analog blocks and the register port
set_output_delay -clock clk90 -max [expr 0.2 * $clk90_period] [all_outputs]
set_output_delay -clock clk90 -min 0.0 [all_outputs]

# asynchronous inputs
set_input_delay -clock clk90 0.0 [get_ports {rst_n seq}]

# Reset is asserted asynchronously and released through a two-flop synchroniser in
# each clock domain, so its port has no timed path.
set_false_path -from [get_ports rst_n]

# The sequence flop toggles independently of clk90 and is read through a two-flop
# synchroniser. Its wire is bounded to one clk90 cycle, and hold does not apply.
set_max_delay -ignore_clock_latency $clk90_period -from [get_ports seq]
set_false_path -hold -from [get_ports seq]

# Every clk90 to fb2 crossing ends on the first stage of a two-flop synchroniser
# (counter gates, watchdog toggle and acknowledge), and every fb2 to clk90 crossing
# is a Gray-coded count or the watchdog flag, also synchronised. The Gray count
# changes once an fb2 cycle, so its bits must arrive within one fb2 period of each
# other. The watchdog flag also gates locked, hold and cp_en at the outputs
# directly, because it acts while clk90 is stopped. Hold does not apply across the
# crossings.
set_max_delay -ignore_clock_latency $fb2_period -from [get_clocks clk90] -to [get_clocks fb2]
set_max_delay -ignore_clock_latency $fb2_period -from [get_clocks fb2] -to [get_clocks clk90]
set_false_path -hold -from [get_clocks clk90] -to [get_clocks fb2]
set_false_path -hold -from [get_clocks fb2] -to [get_clocks clk90]

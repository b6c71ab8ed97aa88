current_design phase_decoder

# STROBE
set period 20.0
create_clock -name strobe -period $period [get_ports STROBE]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# STATE
# STATE is valid from 2 ns before to 2 ns after the rising edge of STROBE.
set window 2.0
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {STATE* STROBE RST_N}]
set_input_delay -clock strobe -max [expr {$period - $window}] [get_ports STATE*]
set_input_delay -clock strobe -min $window [get_ports STATE*]

# RST_N
# RST_N is asynchronous to STROBE and must rise 1.5 ns ahead of an edge that loads. Its path to the
# clears, recovery included, is bounded to that and has no removal check.
set_max_delay 1.5 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# OUTPUTS
# Each output drives one level_shift input, whose gates in circuit/level_shift.sp are
# 0.13 um2 of lv PMOS, 0.065 um2 of lv NMOS and 1.8 um2 of hv NMOS. At the kit's oxide
# thicknesses (1.97, 2.24 and 7.43 nm) that is 2.3 + 1.0 + 8.4 = 11.7 fF. With the overlap
# capacitance and the 35 fF wire load of circuit/phaseshifter_top.sp it comes to 50 fF.
set_load 0.050 [all_outputs]

# The DACs take a new code within 5 ns of the STROBE edge, a fifth of the 25 ns that a state settles in.
set_output_delay -clock strobe -max [expr {$period - 5.0}] [all_outputs]

# ---------------------------------------------------------------------------
# constraint.sdc  clock, ports and derate of the calibration logic
# ---------------------------------------------------------------------------
current_design ratcol_cal_gated

# Clock
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]

# Ports
# A decision reaches Q about 2.6 ns after the rising edge at the slow corner,
# as a read does, so Q is given 3 ns and the vote adders get the rest of the
# high phase before the falling edge samples them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {RST_N Q[*]}]
set_input_delay  3.0 -clock CLK [get_ports {Q[*]}]
set_input_delay  2.0 -clock CLK [get_ports RST_N]
set_output_delay 2.0 -clock CLK [all_outputs]
set_load         0.005 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

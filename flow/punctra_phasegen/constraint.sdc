# Phase generator at the top of its range, clk4 at 20 MHz (f0 = 5 MHz)

current_design punctra_phasegen

create_clock -name clk4 -period 50.0 [get_ports clk4]

# Sign-off derates, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reset and enable come from outside on a buffer, and their edges are timed
# against clk4
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay 10.0 -clock clk4 [get_ports {rst_n en}]

# Each phase drives one PREDRV: its first inverter (0.9 fF at typical) and
# 10 fF allowed for the route to it in the macro
set_load 0.011 [all_outputs]
set_output_delay 0.0 -clock clk4 [all_outputs]

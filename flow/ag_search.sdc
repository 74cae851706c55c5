# ag_search constraints

current_design ag_search

# Count clock, 4 MHz from outside
set clk_period 250.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Ports
set async_inputs [get_ports {TRIG PD DUMP RST_N}]
set outputs [get_ports {C_EN[*] F_SEL[*] BUSY}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# TRIG, PD, DUMP and RST_N change with no relation to CLK, and each meets a two-stage
# synchroniser first. Their wire to that stage is bounded and has no hold check.
set_input_delay 0.0 -clock CLK $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The analog core takes C_EN on its own ph2 and F_SEL and BUSY as levels, so the outputs
# only need to settle well inside a period. A fifth of it is left to the core.
set_output_delay [expr {0.2 * $clk_period}] -clock CLK -max $outputs
set_output_delay 0.0 -clock CLK -min $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

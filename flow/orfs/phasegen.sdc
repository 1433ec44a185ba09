# Phase generator constraints, for both corners of the flow
current_design phasegen

# 8 MHz
create_clock -name CLK -period 125.0 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# The bench clock has 1 ns edges
set_input_transition 1.0 [get_ports CLK]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {EN TEST NARROW TBUF TSEL[*]}]
set outputs [get_ports {ROT[*] PA PB PRE NAR TBEN SEL[*]}]

# Inputs come from the receiver's control registers on this clock, through a
# small buffer, and may arrive up to a fifth of the period late. EN, TEST and
# NARROW are synchronised inside, so the bound on them is only conservative.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock CLK -max 25.0 $inputs
set_input_delay -clock CLK -min 0.0 $inputs

# Outputs drive the break-before-make driver and the test buffer's mux on VDDA:
# a few small gates and an 8 to 10 fF route, taken as 30 fF. The driver's own
# gap and the rotor's settling take the first fifth of each phase.
set_load 0.03 $outputs
set_output_delay -clock CLK -max 25.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

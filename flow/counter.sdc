# counter timing at 32 MHz
current_design counter

set period 31.25
create_clock -name clk32 -period $period [get_ports clk32]
set_clock_uncertainty 0.25 [get_clocks clk32]

# 5 % on every cell and wire delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester pins are timed against clk32. rst_n's release is checked for
# recovery and removal at the flops.
set_input_delay [expr {0.2 * $period}] -clock clk32 [get_ports rst_n]
set_output_delay [expr {0.2 * $period}] -clock clk32 [get_ports {code[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# test_en and clk_osc have no phase relation to clk32, so an arrival at any
# time is as good as any other. They get an input delay so that every path
# from them is timed, and only the wire into the first synchroniser flop is
# excepted. A new path from either pin is then timed and shows up.
set async_inputs [get_ports {test_en clk_osc}]
set_input_delay 0 -clock clk32 $async_inputs
set first_stage [get_pins {enable_sync[0]*/D osc_sync[0]*/D}]
if {[llength $first_stage] != 2} {
    error "expected two synchroniser first stages, found [llength $first_stage]"
}
set_false_path -from $async_inputs -to $first_stage

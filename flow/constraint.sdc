current_design march_c

set period 6.0
create_clock -name clk -period $period [get_ports CLK]

# macro inputs: the worst setup of the input timing table, and the 0.1 ns hold that every corner meets
set macro_inputs [get_ports {A[*] D[*] WEN CEN}]
set_output_delay -clock clk -max 0.27 $macro_inputs
set_output_delay -clock clk -min -0.1 $macro_inputs

# Q is compared at the clock after the read. It settles by the macro bench's worst access (2.74 ns at ss)
# with some room, and changes no sooner than its fastest (1.30 ns at ff).
set_input_delay -clock clk -max 3.0 [get_ports {Q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {Q[*]}]

# tester pins
set tester_budget [expr {0.2 * $period}]
set_input_delay -clock clk $tester_budget [get_ports {RST_N BIST}]
set_output_delay -clock clk $tester_budget [get_ports {DONE FAIL FAILCOUNT[*] FAILBITS[*] FAILA[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

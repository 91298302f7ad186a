# dabtag_ctrl: every register changes on the falling edge of clk

set period 10.0
create_clock -name clk -period $period [get_ports clk]

set host_inputs [get_ports {req_valid req_op[*] req_row[*] req_data[*] speed[*]}]
set host_outputs [get_ports {match[*] hit match_valid ready speed_word[*] fail_word[*] test_done}]
set macro_answers [get_ports {mn[*] mt[*]}]
set macro_controls [get_ports {se we test k[*] d[*] wsel[*]}]

# macro answers
# MN and MT settle at the strobes, 0.7 to 2.7 ns after the rising edge, and are
# taken at the falling edge half a cycle later. 3.2 ns leaves 0.5 ns for the
# wires from the amplifiers' latches.
set_input_delay -max 3.2 -clock clk $macro_answers
set_input_delay -min 0.7 -clock clk $macro_answers

# host side, launched and captured on the falling edge
set_input_delay -max 2.0 -clock clk -clock_fall $host_inputs
set_input_delay -min 0.0 -clock clk -clock_fall $host_inputs
set_output_delay -max 2.0 -clock clk -clock_fall $host_outputs
set_output_delay -min 0.0 -clock clk -clock_fall $host_outputs

# Reset is deasserted by the host in step with the falling edge. It reaches
# the asynchronous clear of every register, so it is timed as a synchronous
# input: recovery at the next falling edge and removal at the same one.
set_input_delay -max 2.0 -clock clk -clock_fall [get_ports rst_n]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports rst_n]

# macro controls
# They must settle 1 ns before the rising edge starts the evaluate phase, and
# must not move before the falling edge ends it at the macro.
set_output_delay -max 1.0 -clock clk $macro_controls
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $macro_controls

# drive and load estimates
set_input_transition 0.2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

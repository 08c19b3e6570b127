current_design sar_ctrl

create_clock -name clk -period 20 [get_ports clk]

# port drivers, and a buf_2 input (1.7 fF) with its wire at each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {row cmp rst_n}]
set_load 0.005 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built, because
# latch and every switch line are launched by those registers and cmp returns to them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comparator loop
# latch rises from a register on the falling edge and falls from one on the rising edge, so each
# transition gets its own budget. It must rise within 1.5 ns of the falling edge, and buf_2 and the
# bench bridges take 0.5 ns, together the 2 ns bridge of the fine decision. The comparator then
# takes 6 ns, so cmp is valid 8 ns after the falling edge and has 2 ns to reach the registers. cmp
# can move as soon as latch rises and is given no hold credit. The comparator's reset at the rising
# edge keeps its 3 ns.
set_output_delay {*}$outside -clock_fall -rise -max 18.5 [get_ports latch]
set_output_delay {*}$outside -clock_fall -rise -min 0 [get_ports latch]
set_output_delay {*}$outside -fall -max 17 [get_ports latch] -add_delay
set_output_delay {*}$outside -fall -min 0 [get_ports latch] -add_delay
set_input_delay {*}$outside -clock_fall -max 8 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# latch is the AND of the two registers, and they are high together for only the last half cycle
# of a decision. latch therefore rises only when latch_fall rises, and falls only when latch_rise
# falls, and the other two transitions never reach the port.
set_false_path -from [get_cells {latch_rise*}] -rise_to [get_ports latch]
set_false_path -from [get_cells {latch_fall*}] -fall_to [get_ports latch]

# other inputs
# The bench switches row at the falling edge, and a source on the rising edge is allowed for hold.
# rst_n gets the same budget, so that its release is timed for recovery and removal like a row start.
# latch_fall copies latch_rise on the falling edge, at the instant rst_n may be released, and its
# input is low after reset, so its recovery from rst_n is not timed.
set_input_delay {*}$outside -max 10 [get_ports {row rst_n}]
set_input_delay {*}$outside -min 0 [get_ports {row rst_n}]
set_false_path -from [get_ports rst_n] -to [get_cells {latch_fall*}]

# outputs
set control [get_ports {samp conv dl[*] th[*] tl[*] rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs}]
set results [get_ports {code[*] valid branch}]

# A new trial (dl, th, tl, or rh and conv for the first) is judged when latch rises 50 ns later in
# a fine decision. The driver's 3 ns, the DAC's 12 ns and the preamps' 30 ns leave 5 of them, so the
# switch lines must leave within 2 ns and give buf_2 the next one. The other switches share it.
set_output_delay {*}$outside -max 18 $control

# half the cycle is left to the readout
set_output_delay {*}$outside -max 10 $results

set_output_delay {*}$outside -min 0 [concat $control $results]

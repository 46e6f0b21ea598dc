# olodac_ctrl constraints

# Clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# Each output is loaded as one pre-driver or level shifter of the analog side with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Code inputs
# The code source gets half the period.
set code_ports [get_ports {code[*]}]
set_input_delay {*}$outside -max 25.0 $code_ports
set_input_delay {*}$outside -min 0.0 $code_ports

# Drive lines and refresh
# The logic must deliver within 10 ns of the edge, so the arrays keep 190 ns of their 200 ns slot.
set line_ports [get_ports {drive_p[*] drive_n[*] refresh}]
set_output_delay {*}$outside -max 40.0 $line_ports
set_output_delay {*}$outside -min 0.0 $line_ports

# fb_reset and pin_hold
# Both are launched from both edges (switch_close and hold_window on the rising one, switch_open
# and hold_early on the falling one), so they are budgeted against both. Each edge then leaves
# them the same 10 ns.
set reset_port [get_ports {fb_reset pin_hold}]
set_output_delay {*}$outside -max 15.0 $reset_port
set_output_delay {*}$outside -min 0.0 $reset_port
set_output_delay {*}$outside -clock_fall -add_delay -max 15.0 $reset_port
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $reset_port

# Asynchronous inputs
# rst_n and ready change at any time, and the static mode pins hold and slew whenever the user
# sets them. rst_n clears the registers directly, and the logic acts on its release, on ready and
# on the mode pins only after two synchroniser flops each, so their hold and removal checks are
# dropped. Their delay to the registers stays bounded at 10 ns.
set async_ports [get_ports {rst_n ready hold slew[*]}]
set_input_delay {*}$outside 0.0 $async_ports
set_max_delay -ignore_clock_latency 10.0 -from $async_ports
set_false_path -hold -from $async_ports

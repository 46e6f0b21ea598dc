# Timing of the routed olodac_ctrl at one corner

set results $::env(OLODAC_RESULTS)
puts "timing: corner $::env(OLODAC_CORNER), $::env(OLODAC_LIBERTY)"

# Load the routed layout with this corner's Liberty alone
read_liberty $::env(OLODAC_LIBERTY)
read_db $results/6_final.odb

# Annotate the flow's extraction around the constraints
# The SPEF is read again after the SDC because a load set later is timed wrongly until then.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(OLODAC_SDC)
read_spef $results/6_final.spef

# Apply the derates and propagated clocks of sign-off
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
set_propagated_clock [all_clocks]

# Check the annotation and the constraints
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical -filter "direction == output" *] {
    if {[$pin net] eq "NULL"} {
        puts "unconnected driver [get_full_name $pin]"
    }
}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst paths and slacks
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the latest arrival of each drive line from the clock's rising edge
puts "drive arrivals begin"
set clock [get_clocks clk]
foreach side {p n} {
    for {set bit 0} {$bit < 21} {incr bit} {
        set name "drive_${side}\[$bit\]"
        set line "drive arrival $name"
        foreach edge {rise fall} {
            set ends [find_timing_paths -rise_from $clock -${edge}_to [get_ports $name] -path_delay max]
            if {[llength $ends] == 1} {
                append line " $edge [sta::format_time [[lindex $ends 0] data_arrival_time] 5]"
            } else {
                append line " $edge none"
            }
        }
        puts $line
    }
}
puts "drive arrivals end"

# Drive registers of olodac_ctrl

# Map the registers of drive_p and drive_n onto sg13g2_sdfbbp_1 ahead of synthesis. The flow's
# own mapping gives a bit that resets high a flop with reset and an inverter, and so a later Q.
set drive_lines {w:drive_p w:drive_n %u}

# Take the hold out of the next-state logic as an enable
opt_clean
opt_dff -nosdff {*}[concat $drive_lines {%ci*:+$aldff,$mux[Q,Y,D,A,B]}]
set drive_registers [concat $drive_lines {%ci1:+$adffe[Q]} {t:$adffe} %i]
select -assert-count 2 {*}$drive_registers

# Map them
techmap -map $::env(OLODAC_FLOW_DIR)/drive_flops.v {*}$drive_registers
opt_clean

# Name each flop after its line. rename and cd are Tcl commands too, so they go through yosys.
yosys cd $::env(DESIGN_NAME)
foreach side {drive_p drive_n} {
    set cells [tee -q -s result.string select -list {*}[concat w:$side {%ci1:+sg13g2_sdfbbp_1[Q]} {t:sg13g2_sdfbbp_1} %i]]
    foreach cell [split [string trim $cells] "\n"] {
        if {![regexp {^[^/]+/(.*\.line\[(\d+)\]\.flop)$} $cell -> name index]} {
            error "drive registers: unexpected cell $cell"
        }
        yosys rename $name "${side}_flop\[$index\]"
    }
}
yosys cd ..

# Stop unless every drive line leaves a flop of its own
select -assert-none {*}$drive_registers
select -assert-count 42 t:sg13g2_sdfbbp_1
select -assert-count 42 {*}[concat $drive_lines {%ci1:+sg13g2_sdfbbp_1[Q]} {t:sg13g2_sdfbbp_1} %i]

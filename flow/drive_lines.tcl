# Drive pins and flops of olodac_ctrl

# drive_p leaves on the west edge and drive_n on the east edge, one bit a row from bit 0 at the
# bottom, in the middle rows of the core. Each bit's flop sits at the end of its row with Q
# toward the pin, so every line has the same short wire and load.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set bits 21
set track_pitch [expr {round(0.42 * $dbu)}]

set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
if {[llength $rows] < $bits} {
    error "drive lines: [llength $rows] rows for $bits bits"
}
set first [expr {([llength $rows] - $bits) / 2}]

# Orientation that puts Q at the given end of a row, for each row orientation
set facing {west,R0 MY west,MX R180 east,R0 R0 east,MX MX}

proc drive_flop {block name} {
    set bterm [$block findBTerm $name]
    if {$bterm eq "NULL"} {
        error "drive lines: no port $name"
    }
    set drivers {}
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers $iterm
        }
    }
    if {[llength $drivers] != 1} {
        error "drive lines: $name has [llength $drivers] drivers"
    }
    set iterm [lindex $drivers 0]
    set master [[[$iterm getInst] getMaster] getName]
    if {$master ne "sg13g2_sdfbbp_1" || [[$iterm getMTerm] getName] ne "Q"} {
        error "drive lines: $name is driven by $master/[[$iterm getMTerm] getName], not by a flop's Q"
    }
    return $iterm
}

foreach {side edge} {p west n east} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set name "drive_${side}\[$bit\]"
        set iterm [drive_flop $block $name]
        set flop [$iterm getInst]
        set row [lindex $rows [expr {$first + $bit}] 1]

        # Place the flop at the end of its row
        set width [[$flop getMaster] getWidth]
        lassign [$row getOrigin] row_x row_y
        set row_end [expr {$row_x + [$row getSiteCount] * [$row getSpacing]}]
        set x [expr {$edge eq "west" ? $row_x : $row_end - $width}]
        $flop setOrient [dict get $facing $edge,[$row getOrient]]
        $flop setLocation $x $row_y
        $flop setPlacementStatus FIRM

        # Put the pin on the Metal3 track nearest the middle of Q
        set q [$iterm getBBox]
        set y [expr {round(([$q yMin] + [$q yMax]) / 2.0 / $track_pitch) * $track_pitch}]
        set pin_x [expr {$edge eq "west" ? [$die xMin] : [$die xMax]}]
        place_pin -pin_name $name -layer Metal3 -location [list [expr {$pin_x / double($dbu)}] [expr {$y / double($dbu)}]] \
            -force_to_die_boundary

        # Keep repair buffers off the line
        [$iterm getNet] setDoNotTouch 1
        puts "drive lines: $name flop [$flop getName] at ([expr {$x / double($dbu)}], [expr {$row_y / double($dbu)}]) [$flop getOrient], pin at y = [expr {$y / double($dbu)}]"
    }
}

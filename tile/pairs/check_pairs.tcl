# ============================================================================
# check_pairs.tcl : abutment, phase, stripe gap and nets of pair groups
# ============================================================================

# Run as: PAIRS_ODB=<odb> [PAIRS_INSTANCES=<file>] openroad -no_init -exit check_pairs.tcl
# The table goes to stdout. PAIRS_INSTANCES, when set, receives the box and
# the signal pins of every instance for the route report.

source [file join [file dirname [info script]] groups.tcl]

read_db $::env(PAIRS_ODB)
set block [ord::get_db_block]
set units [expr { double([$block getDefUnits]) }]

proc microns { value } {
    return [format "%.3f" [expr { $value / $::units }]]
}

# ----------------------------------------------------------------------------
# TopMetal1 stripes
# ----------------------------------------------------------------------------

# Vertical TopMetal1 supply wires as {xMin xMax yMin yMax}; the ring sides are
# among them but lie outside the core.
set stripes {}
foreach net [$block getNets] {
    if { [$net getSigType] ni {POWER GROUND} } {
        continue
    }
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if { [$wire isVia] || [[$wire getTechLayer] getName] != "TopMetal1" } {
                continue
            }
            if { [$wire getDY] > [$wire getDX] } {
                lappend stripes [list [$wire xMin] [$wire xMax] [$wire yMin] [$wire yMax]]
            }
        }
    }
}

proc stripe_gap { left right bottom top } {
    set gap ""
    foreach stripe $::stripes {
        lassign $stripe x_min x_max y_min y_max
        if { $y_max <= $bottom || $y_min >= $top } {
            continue
        }
        set distance [expr { max($x_min - $right, $left - $x_max, 0) }]
        if { $gap == "" || $distance < $gap } {
            set gap $distance
        }
    }
    return $gap
}

# ----------------------------------------------------------------------------
# abutments
# ----------------------------------------------------------------------------

set failures 0
set format   "%-16s %-22s %-22s %-15s %-11s %9s %9s %6s %7s  %s"
puts [format $format group left right cells orientation "edge x" "row y" phase "TM1 gap" abutted]

foreach {group row_index site orientations phases} $pair_groups {
    set instances [group_instances $group [llength $orientations]]
    set first     [[$block findInst [lindex $instances 0]] getBBox]
    set last      [[$block findInst [lindex $instances end]] getBBox]
    set gap       [stripe_gap [$first xMin] [$last xMax] [$first yMin] [$first yMax]]
    set crowded   [expr { $gap != "" && $gap < round($stripe_clearance * $units) }]
    if { $gap != "" } {
        set gap [format "%.2f" [expr { $gap / $units }]]
    } else {
        set gap none
    }

    for { set index 0 } { $index < [llength $instances] - 1 } { incr index } {
        set left_name  [lindex $instances $index]
        set right_name [lindex $instances [expr { $index + 1 }]]
        set left       [$block findInst $left_name]
        set right      [$block findInst $right_name]
        set wanted     [lrange $orientations $index [expr { $index + 1 }]]

        set problems {}
        foreach inst [list $left $right] orientation $wanted {
            if { [$inst getOrient] != $orientation } {
                lappend problems "[$inst getName] is [$inst getOrient]"
            }
            if { [$inst getPlacementStatus] ni {LOCKED FIRM} } {
                lappend problems "[$inst getName] is [$inst getPlacementStatus]"
            }
        }
        set left_box  [$left getBBox]
        set right_box [$right getBBox]
        if { [$left_box xMax] != [$right_box xMin] } {
            lappend problems "gap [microns [expr { [$right_box xMin] - [$left_box xMax] }]] um"
        }
        if { [$left_box yMin] != [$right_box yMin] } {
            lappend problems "rows differ"
        }
        if { $crowded } {
            lappend problems "TopMetal1 within $stripe_clearance um"
        }

        set phase  [track_phase $block [$left_box xMax]]
        set cells  "[[$left getMaster] getName]/[[$right getMaster] getName]"
        set cells  [string map {CFGLATCH_X1 latch CFGDFF_X1 dff MUX4C_X1 mux TBUFC_X2 tbuf sg13g2_ ""} $cells]
        set actual "[$left getOrient] [$right getOrient]"
        if { [llength $problems] == 0 } {
            set verdict yes
        } else {
            set verdict "no ([join $problems {, }])"
            incr failures
        }
        puts [format $format $group $left_name $right_name $cells $actual \
            [microns [$left_box xMax]] [microns [$left_box yMin]] \
            [format "%.2f" [expr { $phase / $units }]] $gap $verdict]
    }
}

if { $failures == 0 } {
    puts "every abutment holds"
} else {
    puts "$failures abutments broken"
}

# ----------------------------------------------------------------------------
# nets
# ----------------------------------------------------------------------------

set lonely {}
foreach {group row_index site orientations phases} $pair_groups {
    foreach name [group_instances $group [llength $orientations]] {
        foreach iterm [[$block findInst $name] getITerms] {
            if { [[$iterm getMTerm] getSigType] in {POWER GROUND} } {
                continue
            }
            set net [$iterm getNet]
            if { $net == "NULL" } {
                lappend lonely "$name/[[$iterm getMTerm] getName] unconnected"
            } elseif { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
                lappend lonely "$name/[[$iterm getMTerm] getName] alone on [$net getName]"
            }
        }
    }
}
if { [llength $lonely] == 0 } {
    puts "every group pin is on a net with two or more terminals"
} else {
    puts "[llength $lonely] group pins on a net with fewer than two terminals: [join $lonely {, }]"
}

# ----------------------------------------------------------------------------
# instance boxes
# ----------------------------------------------------------------------------

if { [info exists ::env(PAIRS_INSTANCES)] && $::env(PAIRS_INSTANCES) != "" } {
    set stream [open $::env(PAIRS_INSTANCES) w]
    foreach inst [$block getInsts] {
        set box    [$inst getBBox]
        set fields [list [$inst getName] [[$inst getMaster] getName] \
            [microns [$box xMin]] [microns [$box yMin]] \
            [microns [$box xMax]] [microns [$box yMax]]]
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
                lappend fields "[[$iterm getMTerm] getName]=[$net getName]"
            }
        }
        puts $stream [join $fields]
    }
    close $stream
}

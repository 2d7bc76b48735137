# ============================================================================
# place_pairs.tcl : lock the pair groups at their abutted sites
# ============================================================================

source [file join [file dirname [info script]] groups.tcl]

set block [ord::get_db_block]
set units [$block getDefUnits]
set rows  [rows_by_height $block]

# ----------------------------------------------------------------------------
# supply pins
# ----------------------------------------------------------------------------

# Global connection passes over do-not-touch instances, so the supply pins are
# joined here, before the groups are locked.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------

foreach {group row_index site orientations phases} $pair_groups {
    if { $row_index >= [llength $rows] } {
        error "$group: row $row_index is beyond the core ([llength $rows] rows)."
    }
    set row       [lindex $rows $row_index]
    set row_x     [lindex [$row getOrigin] 0]
    set row_y     [lindex [$row getOrigin] 1]
    set row_flip  [expr { [$row getOrient] == "MX" }]
    set x         [expr { $row_x + $site * [[$row getSite] getWidth] }]
    set instances [group_instances $group [llength $orientations]]
    set edges     {}

    if { [llength $phases] != [llength $instances] - 1 } {
        error "$group: give one phase per shared edge."
    }
    foreach name $instances orientation $orientations {
        # An MX cell needs an MX row and an R0 or MY cell an R0 row, or the
        # rails would not meet.
        if { ($orientation == "MX") != $row_flip } {
            error "$name: $orientation does not fit row $row_index ([$row getOrient])."
        }
        set inst [$block findInst $name]
        if { $inst == "NULL" } {
            error "$name is not in the netlist."
        }

        place_inst -name $name \
            -location    [list [expr { double($x) / $units }] [expr { double($row_y) / $units }]] \
            -orientation $orientation \
            -status      LOCKED
        set_dont_touch [get_cells $name]

        if { $name != [lindex $instances 0] } {
            lappend edges $x
        }
        set x [expr { $x + [[$inst getMaster] getWidth] }]
    }
    if { $x > $row_x + [$row getSiteCount] * [[$row getSite] getWidth] } {
        error "$group runs past the end of row $row_index."
    }

    # shared edges against the Metal2 tracks
    set found {}
    foreach edge $edges wanted $phases {
        set phase [track_phase $block $edge]
        if { $phase != round($wanted * $units) } {
            error "$group: shared edge at [expr { double($edge) / $units }] um has phase\
                [format %.2f [expr { double($phase) / $units }]] um, the table gives {$phases}."
        }
        lappend found [format "%.2f" [expr { double($phase) / $units }]]
    }
    puts [format "pairs: %-16s row %2d site %3d  %-9s  phase %s" \
        $group $row_index $site $orientations $found]
}

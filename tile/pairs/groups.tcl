# ============================================================================
# groups.tcl : rows, sites and track phases of the pair groups
# ============================================================================

# Instances are named <group>_left, <group>_middle and <group>_right and are
# abutted left to right from the given site. Row 0 is R0 and the rows then
# alternate, so a flipped group sits on an odd row. The self-pairs are
# named by their orientations: same (R0 R0), flipped (MX MX), facing (R0 MY)
# and away (MY R0, the two cells turned back to back). The other groups put
# one library cell between two kit cells.
#
# The Metal2 tracks lie every 0.42 um from the die origin and the sites every
# 0.48 um from the core origin, which is on a track. A shared edge k sites
# from the core origin therefore lies (k * 0.48) mod 0.42 um past a track,
# one of seven phases from 0.00 to 0.36 um in steps of 0.06 um. The number
# that ends a group name is the phase of its first shared edge in those
# steps, and place_pairs.tcl stops if the phases column disagrees with the
# track grid.
#
# Every group lies within sites 35-101, 113-180 or 192-262, at least 1.7 um
# clear of the TopMetal1 stripes at x = 32.66, 70.46 and 108.26 um and of the
# ring, whose via stacks reach down to the Metal1 rails; check_pairs.tcl fails
# a group that comes closer. netlist.py stops if two groups in a row touch,
# so every shared edge in the block is one that the table lists.

set stripe_clearance 1.7

# ----------------------------------------------------------------------------
# group table
# ----------------------------------------------------------------------------

#   group              row  site  orientations  phases (um)
set pair_groups {
    latch_same_0        16    38  {R0 R0}       0.00
    latch_same_1         0    39  {R0 R0}       0.06
    latch_same_2        16   117  {R0 R0}       0.12
    latch_same_3        16   146  {R0 R0}       0.18
    latch_same_4        16   196  {R0 R0}       0.24
    latch_same_5        16   225  {R0 R0}       0.30
    latch_same_6        18    37  {R0 R0}       0.36

    latch_flipped_0     17   115  {MX MX}       0.00
    latch_flipped_1     17   144  {MX MX}       0.06
    latch_flipped_2     17   194  {MX MX}       0.12
    latch_flipped_3     17   223  {MX MX}       0.18
    latch_flipped_4     23    42  {MX MX}       0.24
    latch_flipped_5     23    71  {MX MX}       0.30
    latch_flipped_6     23   121  {MX MX}       0.36

    latch_facing_0      18    66  {R0 MY}       0.00
    latch_facing_1      18   116  {R0 MY}       0.06
    latch_facing_2      18   145  {R0 MY}       0.12
    latch_facing_3      18   195  {R0 MY}       0.18
    latch_facing_4      18   224  {R0 MY}       0.24
    latch_facing_5      20    43  {R0 MY}       0.30
    latch_facing_6      20    72  {R0 MY}       0.36

    latch_away_0        20   115  {MY R0}       0.00
    latch_away_1        20   144  {MY R0}       0.06
    latch_away_2        20   194  {MY R0}       0.12
    latch_away_3        20   223  {MY R0}       0.18
    latch_away_4        26   231  {MY R0}       0.24
    latch_away_5        28    71  {MY R0}       0.30
    latch_away_6        30   198  {MY R0}       0.36

    latch_mux4_0        22   196  {R0 R0 R0}    {0.00 0.24}
    latch_mux4_3        24   192  {R0 R0 R0}    {0.18 0.00}

    latch_dlhq_1        22   117  {R0 R0 R0}    {0.06 0.30}
    latch_dlhq_5        24   114  {R0 R0 R0}    {0.30 0.12}

    latch_and2_2        28   116  {R0 R0 R0}    {0.12 0.36}
    latch_and2_5        28   196  {R0 R0 R0}    {0.30 0.12}

    mux_same_0           2    42  {R0 R0}       0.00
    mux_same_1           4    43  {R0 R0}       0.06
    mux_same_2           6    44  {R0 R0}       0.12
    mux_same_3           8    45  {R0 R0}       0.18
    mux_same_4          10    39  {R0 R0}       0.24
    mux_same_5          12    40  {R0 R0}       0.30
    mux_same_6          14    41  {R0 R0}       0.36

    mux_flipped_0        5    42  {MX MX}       0.00
    mux_flipped_1        5   120  {MX MX}       0.06
    mux_flipped_2        5   198  {MX MX}       0.12
    mux_flipped_3       11    45  {MX MX}       0.18
    mux_flipped_4       11   123  {MX MX}       0.24
    mux_flipped_5       11   201  {MX MX}       0.30
    mux_flipped_6       17    41  {MX MX}       0.36

    mux_facing_0         2   119  {R0 MY}       0.00
    mux_facing_1         4   120  {R0 MY}       0.06
    mux_facing_2         6   121  {R0 MY}       0.12
    mux_facing_3         8   122  {R0 MY}       0.18
    mux_facing_4        10   123  {R0 MY}       0.24
    mux_facing_5        12   117  {R0 MY}       0.30
    mux_facing_6        14   118  {R0 MY}       0.36

    mux_away_0           2   196  {MY R0}       0.00
    mux_away_1           4   197  {MY R0}       0.06
    mux_away_2           6   198  {MY R0}       0.12
    mux_away_3           8   199  {MY R0}       0.18
    mux_away_4          10   200  {MY R0}       0.24
    mux_away_5          12   201  {MY R0}       0.30
    mux_away_6          14   202  {MY R0}       0.36

    mux_mux4_0          22    35  {R0 R0 R0}    {0.00 0.00}
    mux_mux4_2          24    37  {R0 R0 R0}    {0.12 0.12}

    mux_dlhq_4          26    36  {R0 R0 R0}    {0.24 0.24}
    mux_dlhq_6          26   115  {R0 R0 R0}    {0.36 0.36}

    mux_and2_3          34   229  {R0 R0 R0}    {0.18 0.18}
    mux_and2_6          28    36  {R0 R0 R0}    {0.36 0.36}

    dff_same_0           0   192  {R0 R0}       0.00
    dff_same_1          30    53  {R0 R0}       0.06
    dff_same_2          28   222  {R0 R0}       0.12
    dff_same_3          16    62  {R0 R0}       0.18
    dff_same_4           0    63  {R0 R0}       0.24
    dff_same_5          30   127  {R0 R0}       0.30
    dff_same_6           0   114  {R0 R0}       0.36

    dff_flipped_0       31    52  {MX MX}       0.00
    dff_flipped_1       31   207  {MX MX}       0.06
    dff_flipped_2       33   131  {MX MX}       0.12
    dff_flipped_3       35    48  {MX MX}       0.18
    dff_flipped_4       35   210  {MX MX}       0.24
    dff_flipped_5       37   127  {MX MX}       0.30
    dff_flipped_6       39   212  {MX MX}       0.36

    dff_facing_0        26   192  {R0 MY}       0.00
    dff_facing_1        32    53  {R0 MY}       0.06
    dff_facing_2        32   131  {R0 MY}       0.12
    dff_facing_3        32   209  {R0 MY}       0.18
    dff_facing_4        34    49  {R0 MY}       0.24
    dff_facing_5        34   127  {R0 MY}       0.30
    dff_facing_6        28   142  {R0 MY}       0.36

    dff_away_0          34   192  {MY R0}       0.00
    dff_away_1          36    53  {MY R0}       0.06
    dff_away_2          36   131  {MY R0}       0.12
    dff_away_3          36   209  {MY R0}       0.18
    dff_away_4          38   210  {MY R0}       0.24
    dff_away_5          40   211  {MY R0}       0.30
    dff_away_6          30   226  {MY R0}       0.36

    dff_mux4_0          38    35  {R0 R0 R0}    {0.00 0.24}
    dff_mux4_4          40    39  {R0 R0 R0}    {0.24 0.06}

    dff_dlhq_1          38   117  {R0 R0 R0}    {0.06 0.30}
    dff_dlhq_5          40   121  {R0 R0 R0}    {0.30 0.12}

    dff_and2_2           0   151  {R0 R0 R0}    {0.12 0.36}
    dff_and2_6           0   232  {R0 R0 R0}    {0.36 0.18}

    tbuf_same_0          4   242  {R0 R0}       0.00
    tbuf_same_1         44   117  {R0 R0}       0.06
    tbuf_same_2         42   160  {R0 R0}       0.12
    tbuf_same_3         46    35  {R0 R0}       0.18
    tbuf_same_4         46   113  {R0 R0}       0.24
    tbuf_same_5         44   198  {R0 R0}       0.30
    tbuf_same_6         46   192  {R0 R0}       0.36

    tbuf_flipped_0      43   137  {MX MX}       0.00
    tbuf_flipped_1      43   159  {MX MX}       0.06
    tbuf_flipped_2      45   195  {MX MX}       0.12
    tbuf_flipped_3      41    35  {MX MX}       0.18
    tbuf_flipped_4      41    57  {MX MX}       0.24
    tbuf_flipped_5      41    79  {MX MX}       0.30
    tbuf_flipped_6      43   115  {MX MX}       0.36

    tbuf_facing_0        6   242  {R0 MY}       0.00
    tbuf_facing_1       44   138  {R0 MY}       0.06
    tbuf_facing_2       42   237  {R0 MY}       0.12
    tbuf_facing_3       46    56  {R0 MY}       0.18
    tbuf_facing_4       46   134  {R0 MY}       0.24
    tbuf_facing_5       44   219  {R0 MY}       0.30
    tbuf_facing_6       46   213  {R0 MY}       0.36

    tbuf_away_0          8   242  {MY R0}       0.00
    tbuf_away_1         44   159  {MY R0}       0.06
    tbuf_away_2         24   160  {MY R0}       0.12
    tbuf_away_3         46    77  {MY R0}       0.18
    tbuf_away_4         46   155  {MY R0}       0.24
    tbuf_away_5         44   240  {MY R0}       0.30
    tbuf_away_6         46   234  {MY R0}       0.36

    tbuf_mux4_0         42    35  {R0 R0 R0}    {0.00 0.18}
    tbuf_mux4_3         44    38  {R0 R0 R0}    {0.18 0.36}

    tbuf_dlhq_5         42   114  {R0 R0 R0}    {0.30 0.06}
    tbuf_dlhq_6         42   192  {R0 R0 R0}    {0.36 0.12}

    tbuf_and2_1          2   241  {R0 R0 R0}    {0.06 0.24}
    tbuf_and2_4         12   160  {R0 R0 R0}    {0.24 0.00}
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

proc group_instances { group count } {
    if { $count == 2 } {
        return [list ${group}_left ${group}_right]
    }
    return [list ${group}_left ${group}_middle ${group}_right]
}

# Rows in order of height, so the index matches the table.
proc rows_by_height { block } {
    set rows {}
    foreach row [$block getRows] {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
    set ordered {}
    foreach entry [lsort -integer -index 0 $rows] {
        lappend ordered [lindex $entry 1]
    }
    return $ordered
}

# Distance of x past the Metal2 track at or left of it, in database units.
proc track_phase { block x } {
    set grid [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
    if { $grid == "NULL" || [$grid getNumGridPatternsX] != 1 } {
        error "Metal2 needs exactly one vertical track pattern."
    }
    lassign [$grid getGridPatternX 0] origin count step
    return [expr { ($x - $origin) % $step }]
}

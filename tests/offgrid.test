source [file join [file dirname [file normalize [info script]]] common.tcl]

# Off-grid check: interpolation, judgement, reading back, refinement

# A made-up table whose four corners and every other value differ
set offgrid_index_1 {1 2 4}
set offgrid_index_2 {10 20 40}
set offgrid_values {{1.0 2.0 4.0} {3.0 5.0 9.0} {7.0 11.0 20.0}}

proc offgrid_at {x_1 x_2} {
    ::lagchar::offgrid::interpolate $::offgrid_index_1 $::offgrid_index_2 $::offgrid_values $x_1 $x_2
}

# Interpolation

test offgrid-interpolate-1 {last interval of both axes, halfway: a quarter of 5, 9, 11 and 20} -body {
    offgrid_at 3 30
} -result 11.25

test offgrid-interpolate-2 {first slew interval, last load interval} -body {
    # 0.5*0.25*2 + 0.5*0.75*4 + 0.5*0.25*5 + 0.5*0.75*9
    offgrid_at 1.5 35
} -result 5.75

test offgrid-interpolate-3 {last slew interval, first load interval} -body {
    # 0.25*0.8*3 + 0.25*0.2*5 + 0.75*0.8*7 + 0.75*0.2*11
    format %.10g [offgrid_at 3.5 12]
} -result 6.7

test offgrid-interpolate-4 {the last grid point is the table's own value} -body {
    offgrid_at 4 40
} -result 20.0

test offgrid-interpolate-5 {a point past the grid stops} -body {
    error_of {offgrid_at 5 20}
} -result {offgrid: index_1 5 lies outside 1 to 4}

test offgrid-interpolate-6 {a table with a short row stops} -body {
    error_of {::lagchar::offgrid::interpolate {1 2} {10 20} {{1 2} {3}} 1.5 15}
} -result {offgrid: table row has 1 values for 2 index_2 points}

test offgrid-interpolate-7 {a value that is not a number stops} -body {
    error_of {::lagchar::offgrid::interpolate {1 2} {10 20} {{1 2} {3 x}} 1.5 15}
} -result {offgrid: table value "x" is not a number}

test offgrid-midpoints-1 {log midpoints of every interval, the last included} -body {
    lmap value [::lagchar::offgrid::midpoints {1 4 16 100}] {format %.6g $value}
} -result {2 8 40}

test offgrid-midpoints-2 {an index that does not increase stops} -body {
    error_of {::lagchar::offgrid::midpoints {1 4 4}}
} -result {offgrid: index {1 4 4} is not positive and increasing}

# Judgement

proc offgrid_verdict {direct table} {
    set point [::lagchar::offgrid::judge $direct $table]
    list [dict get $point pass] [format %.2f [dict get $point allowed_ps]]
}

test offgrid-judge-1 {just past 5% above fails, just inside passes} -body {
    list [offgrid_verdict 100.0 105.01] [offgrid_verdict 100.0 104.99]
} -result {{0 5.00} {1 5.00}}

test offgrid-judge-2 {just past 5% below fails, just inside passes} -body {
    list [offgrid_verdict 100.0 94.99] [offgrid_verdict 100.0 95.01]
} -result {{0 5.00} {1 5.00}}

test offgrid-judge-3 {below 40 ps the bound is 2 ps: just past fails, just inside passes} -body {
    list [offgrid_verdict 20.0 22.01] [offgrid_verdict 20.0 21.99] [offgrid_verdict 20.0 17.99]
} -result {{0 2.00} {1 2.00} {0 2.00}}

test offgrid-judge-4 {error and percent are the table's against ngspice} -body {
    set point [::lagchar::offgrid::judge 80.0 84.0]
    list [dict get $point error_ps] [dict get $point error_pct] [dict get $point ratio]
} -result {4.0 5.0 1.0}

test offgrid-judge-5 {a garbled direct value stops} -body {
    error_of {::lagchar::offgrid::judge nan 10}
} -result {offgrid: direct value "nan" is not a number}

test offgrid-worst-1 {the worst point is found in either order} -body {
    set small [dict create name small ratio 0.3]
    set large [dict create name large ratio 0.7]
    list [dict get [::lagchar::offgrid::worst [list $small $large]] name] \
        [dict get [::lagchar::offgrid::worst [list $large $small]] name]
} -result {large large}

test offgrid-worst-2 {no points is no verdict} -body {
    error_of {::lagchar::offgrid::worst {}}
} -result {offgrid: no points to judge}

# Reading back and judging a written table

proc offgrid_template {} {
    return [::lagchar::template::read [file join $::cases_dir template_good.lib] {tiny__inv_1}]
}

# A written inverter whose tables are a plane in slew and load, and direct
# runs at the midpoints that follow the plane except where told
proc offgrid_library {} {
    set slews {0.01 0.1 1.5}
    set loads {0.0005 0.005 0.05}
    set group [dict create output Y related A sense negative_unate timing_type combinational \
        when "" sdf_cond "" kind single]
    set tables {}
    set grids {}
    set offset 0.0
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                lappend row [expr {$offset + 0.2 * $slew + 4.0 * $load}]
            }
            lappend rows $row
        }
        dict set tables $kind $rows
        dict set grids $kind [dict create template del_1_3_3 index_1 $slews index_2 $loads]
        set offset [expr {$offset + 0.01}]
    }
    dict set group tables $tables
    dict set group grid $grids
    set path [file join [::tcltest::temporaryDirectory] offgrid_written.lib]
    ::lagchar::liberty::write $path [offgrid_template] \
        [dict create name tt_025C_1v80 temp 25 vdd 1.8 vpb 1.8 vnb 0] \
        [dict create tiny__inv_1 [dict create pins {A {rise 0.0021 fall 0.0022}} groups [list $group]]]
    return $path
}

proc offgrid_plan {} {
    set grid {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.005 0.05}}
    set middle [dict create index_1 [::lagchar::offgrid::midpoints [dict get $grid index_1]] \
        index_2 [::lagchar::offgrid::midpoints [dict get $grid index_2]]]
    set arc [dict create cell tiny__inv_1 output Y related A sense negative_unate \
        timing_type combinational id Y_A when "" sdf_cond ""]
    return [dict create arcs [dict create Y_A [dict create arc $arc job direct grid $grid middle $middle]] \
        groups [list [dict create output Y related A sense negative_unate timing_type combinational \
            kind single arc_ids Y_A when "" sdf_cond ""]]]
}

# Direct values in seconds on the plane, with extra nanoseconds at chosen
# points of the rise delay, keyed row,column
proc offgrid_results {extra} {
    set plan [offgrid_plan]
    set middle [dict get $plan arcs Y_A middle]
    set values {}
    set row 0
    foreach slew [dict get $middle index_1] {
        set column 0
        foreach load [dict get $middle index_2] {
            set offset 0.0
            foreach {quantity edge} {delay rise slew rise delay fall slew fall} {
                set value [expr {$offset + 0.2 * $slew + 4.0 * $load}]
                if {$quantity eq "delay" && $edge eq "rise" && [dict exists $extra $row,$column]} {
                    set value [expr {$value + [dict get $extra $row,$column]}]
                }
                dict set values p${row}_${column}_${quantity}_$edge [expr {$value * 1e-9}]
                set offset [expr {$offset + 0.01}]
            }
            incr column
        }
        incr row
    }
    return [dict create direct [dict create status ok values $values]]
}

proc offgrid_judged {extra} {
    set path [offgrid_library]
    set points [::lagchar::offgrid::judge_cell [offgrid_template] tiny__inv_1 [offgrid_plan] \
        [offgrid_results $extra] [::lagchar::offgrid::written_groups $path tiny__inv_1]]
    file delete $path
    return $points
}

test offgrid-read-1 {the written tables read back with their indices and values} -body {
    set path [offgrid_library]
    set group [lindex [::lagchar::offgrid::written_groups $path tiny__inv_1] 0]
    file delete $path
    set table [dict get $group tables fall_transition]
    list [dict get $group related_pin] [dict get $group timing_sense] [dict get $table index_1] \
        [lindex [dict get $table values] 2 1]
} -result {A negative_unate {0.01 0.1 1.5} 0.350000}

test offgrid-cell-1 {a plane interpolates exactly, so every midpoint passes} -body {
    set points [offgrid_judged {}]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point pass}]]
} -result {16 1}

# At the last midpoint of both axes the table gives the plane's 140.7 ps,
# so a direct value 8 ps below is 6.0% off. At the first midpoint the plane
# is 12.6 ps, where 1 ps is half of the 2 ps bound and 3 ps misses it.
test offgrid-cell-2 {8 ps at the last midpoint of both axes is the worst point and fails} -body {
    set worst [::lagchar::offgrid::worst [offgrid_judged {1,1 -0.008 0,0 0.001}]]
    list [dict get $worst kind] [dict get $worst row] [dict get $worst column] \
        [format %.3f [dict get $worst error_ps]] [format %.2f [dict get $worst error_pct]] [dict get $worst pass]
} -result {cell_rise 1 1 8.000 6.03 0}

test offgrid-cell-3 {3 ps at the first midpoint and 1 ps at the last: the first is the worst} -body {
    set worst [::lagchar::offgrid::worst [offgrid_judged {1,1 0.001 0,0 -0.003}]]
    list [dict get $worst row] [dict get $worst column] [format %.3f [dict get $worst error_ps]] [dict get $worst pass]
} -result {0 0 3.000 0}

test offgrid-cell-4 {a missing direct run stops} -body {
    set path [offgrid_library]
    set message [error_of {::lagchar::offgrid::judge_cell [offgrid_template] tiny__inv_1 [offgrid_plan] \
        {} [::lagchar::offgrid::written_groups $path tiny__inv_1]}]
    file delete $path
    set message
} -result {offgrid: no direct run direct}

test offgrid-cell-5 {a failed direct run stops} -body {
    set path [offgrid_library]
    set message [error_of {::lagchar::offgrid::judge_cell [offgrid_template] tiny__inv_1 [offgrid_plan] \
        {direct {status failed reason {point 0,0: no delay for the output rise}}} \
        [::lagchar::offgrid::written_groups $path tiny__inv_1]}]
    file delete $path
    set message
} -result {offgrid: direct run direct failed: point 0,0: no delay for the output rise}

test offgrid-cell-6 {a garbled value in the written library stops} -body {
    set path [offgrid_library]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{values ("0.004000,} {values ("0.0x1,}} $text]
    close $channel
    set message [error_of {::lagchar::offgrid::written_groups $path tiny__inv_1}]
    file delete $path
    set message
} -result {offgrid: tiny__inv_1 Y from A cell_rise values holds "0.0x1"}

test offgrid-cell-7 {a written index that is not the characterised grid stops} -body {
    set path [offgrid_library]
    set plan [offgrid_plan]
    dict set plan arcs Y_A grid index_2 {0.0005 0.006 0.05}
    set message [error_of {::lagchar::offgrid::judge_cell [offgrid_template] tiny__inv_1 $plan \
        [offgrid_results {}] [::lagchar::offgrid::written_groups $path tiny__inv_1]}]
    file delete $path
    set message
} -result {offgrid: tiny__inv_1 Y from A cell_rise index_2 {0.0005 0.005 0.05} is not the characterised grid}

# A three-state output: an enable group whose rise and fall come from two
# side states, and a disable group whose transitions are written as scalars

proc offgrid_plane {offset slews loads} {
    lmap slew $slews {lmap load $loads {expr {$offset + 0.2 * $slew + 4.0 * $load}}}
}

proc offgrid_three_state_library {} {
    set slews {0.01 0.1 1.5}
    set loads {0.0005 0.005 0.05}
    set grid [dict create template del_1_3_3 index_1 $slews index_2 $loads]
    set groups {}
    foreach timing_type {three_state_enable three_state_disable} kinds {
        {cell_rise rise_transition cell_fall fall_transition} {cell_rise cell_fall}
    } {
        set group [dict create output Y related A sense negative_unate timing_type $timing_type \
            when "" sdf_cond "" kind edges]
        set offset 0.0
        foreach kind $kinds {
            dict set group tables $kind [offgrid_plane $offset $slews $loads]
            dict set group grid $kind $grid
            set offset [expr {$offset + 0.01}]
        }
        lappend groups $group
    }
    set path [file join [::tcltest::temporaryDirectory] offgrid_three_state.lib]
    ::lagchar::liberty::write $path [offgrid_template] \
        [dict create name tt_025C_1v80 temp 25 vdd 1.8 vpb 1.8 vnb 0] \
        [dict create tiny__inv_1 [dict create pins {A {rise 0.0021 fall 0.0022}} groups $groups]]
    return $path
}

# Enable and disable arcs of one edge each, with direct runs on the planes
# of the written tables, the enable fall 6 ps late at its last midpoint
proc offgrid_three_state_plan {} {
    set grid {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.005 0.05}}
    set middle [dict create index_1 [::lagchar::offgrid::midpoints [dict get $grid index_1]] \
        index_2 [::lagchar::offgrid::midpoints [dict get $grid index_2]]]
    set arcs {}
    set results {}
    foreach {id timing_type edge quantities} {
        Y_A_enable_1 three_state_enable rise {delay 0.0 slew 0.01}
        Y_A_enable_0 three_state_enable fall {delay 0.02 slew 0.03}
        Y_A_disable_0 three_state_disable rise {delay 0.0}
        Y_A_disable_1 three_state_disable fall {delay 0.01}
    } {
        set arc [dict create cell tiny__inv_1 output Y related A sense negative_unate \
            timing_type $timing_type id $id edge $edge when "" sdf_cond ""]
        dict set arcs $id [dict create arc $arc job $id grid $grid middle $middle]
        set values {}
        dict for {quantity offset} $quantities {
            set row 0
            foreach row_values [offgrid_plane $offset [dict get $middle index_1] [dict get $middle index_2]] {
                set column 0
                foreach value $row_values {
                    if {$id eq "Y_A_enable_0" && $quantity eq "delay" && $row == 1 && $column == 1} {
                        set value [expr {$value - 0.006}]
                    }
                    dict set values p${row}_${column}_${quantity}_$edge [expr {$value * 1e-9}]
                    incr column
                }
                incr row
            }
        }
        dict set results $id [dict create status ok values $values]
    }
    set groups {}
    foreach timing_type {three_state_enable three_state_disable} ids {{Y_A_enable_1 Y_A_enable_0} {Y_A_disable_0 Y_A_disable_1}} {
        lappend groups [dict create output Y related A sense negative_unate timing_type $timing_type \
            kind edges arc_ids $ids when "" sdf_cond ""]
    }
    return [list [dict create arcs $arcs groups $groups] $results]
}

test offgrid-three-state-1 {a scalar transition is not read back, a table beside it is} -body {
    set path [offgrid_three_state_library]
    set groups [::lagchar::offgrid::written_groups $path tiny__inv_1]
    file delete $path
    lmap group $groups {list [dict get $group timing_type] [dict keys [dict get $group tables]]}
} -result {{three_state_enable {cell_rise rise_transition cell_fall fall_transition}} {three_state_disable {cell_rise cell_fall}}}

# At the last midpoint the enable fall plane reads 140.7 + 20 ps, so the
# direct run 6 ps lower misses by 3.9% of 154.7 ps against its 7.7 ps bound
# and passes; the other 23 values sit on their planes.
test offgrid-three-state-2 {enable rise and fall come from their own arcs, disable delays alone are judged} -body {
    set path [offgrid_three_state_library]
    lassign [offgrid_three_state_plan] plan results
    set points [::lagchar::offgrid::judge_cell [offgrid_template] tiny__inv_1 $plan $results \
        [::lagchar::offgrid::written_groups $path tiny__inv_1]]
    file delete $path
    set worst [::lagchar::offgrid::worst $points]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point pass}]] [dict get $worst group] \
        [dict get $worst kind] [format %.3f [dict get $worst error_ps]]
} -result {24 1 {tiny__inv_1 Y from A three_state_enable} cell_fall 6.000}

test offgrid-corner-1 {judged cells that are neither all nor the list stop} -body {
    error_of {::lagchar::offgrid::corner [dict create corners {c {cells {} rbb 0 vdd 1.8}} sizing {}] c /tmp/none some}
} -result {offgrid: judged cells "some" are neither all nor list}

# Single points of the fixed cases, on the kit grids of tt_025C_1v80

set offgrid_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set offgrid_corner [::lagchar::characterise::corner_settings $offgrid_config tt_025C_1v80 /tmp/offgrid_none]
dict set offgrid_corner cells {sky130_fd_sc_hd__mux2i_1}
set offgrid_kit [::lagchar::characterise::template $offgrid_corner]

proc offgrid_point {cell side slew load} {
    error_of {::lagchar::offgrid::point_job $::offgrid_kit $::offgrid_corner [dict get $::offgrid_config sizing] \
        $cell Y A1 combinational $side $slew $load case}
}

test offgrid-point-1 {a side state that no arc has, or half of one, stops} -body {
    list [offgrid_point sky130_fd_sc_hd__mux2i_1 {A0 1 S 0} 1.075 0.001858] \
        [offgrid_point sky130_fd_sc_hd__mux2i_1 {S 1} 1.075 0.001858]
} -result {{offgrid: sky130_fd_sc_hd__mux2i_1 Y from A1 (combinational) has 0 arcs with side state {A0 1 S 0}} {offgrid: sky130_fd_sc_hd__mux2i_1 Y from A1 (combinational) has 0 arcs with side state {S 1}}}

test offgrid-point-2 {a point just past the grid on either axis stops} -body {
    list [offgrid_point sky130_fd_sc_hd__mux2i_1 {A0 1 S 1} 1.5001 0.001858] \
        [offgrid_point sky130_fd_sc_hd__mux2i_1 {A0 1 S 1} 1.075 0.00049]
} -match glob -result {{offgrid: index_1 1.5001 lies outside 0.01* to 1.5*} {offgrid: index_2 0.00049 lies outside 0.0005* to *}}

test offgrid-point-3 {a cell outside the template stops} -body {
    offgrid_point sky130_fd_sc_hd__nor2_1 {A0 1 S 1} 1.075 0.001858
} -result {offgrid: sky130_fd_sc_hd__nor2_1 is not in the template}

# Refinement

proc offgrid_miss {pair slew load ratio} {
    return [dict create pair $pair cell [lindex $pair 0] group g kind cell_fall slew $slew load $load \
        ratio $ratio pass [expr {$ratio <= 1}] error_ps 9 error_pct 9 direct_ps 100 table_ps 109 allowed_ps 5]
}

set offgrid_pair {cell Y B}

test offgrid-add-1 {misses along one slew add that row} -body {
    set points [list [offgrid_miss $offgrid_pair 0.98 0.0008 1.2] [offgrid_miss $offgrid_pair 0.98 0.0018 1.1] \
        [offgrid_miss $offgrid_pair 0.98 0.0040 1.05] [offgrid_miss $offgrid_pair 0.43 0.0008 1.5]]
    ::lagchar::offgrid::additions $points {}
} -result {{{cell Y B index_1 0.9800000000}} {}}

test offgrid-add-2 {misses along one load add that column, in either order} -body {
    set points [list [offgrid_miss $offgrid_pair 0.43 0.0018 1.2] [offgrid_miss $offgrid_pair 0.98 0.0018 1.1]]
    list [::lagchar::offgrid::additions $points {}] [::lagchar::offgrid::additions [lreverse $points] {}]
} -result {{{{cell Y B index_2 0.0018000000}} {}} {{{cell Y B index_2 0.0018000000}} {}}}

test offgrid-add-3 {one miss goes to the slew, two equal counts to the larger ratio} -body {
    set one [list [offgrid_miss $offgrid_pair 0.43 0.0018 1.2]]
    set two [list [offgrid_miss $offgrid_pair 0.43 0.0008 1.2] [offgrid_miss $offgrid_pair 0.98 0.0018 1.4]]
    list [::lagchar::offgrid::additions $one {}] [::lagchar::offgrid::additions $two {}] \
        [::lagchar::offgrid::additions [lreverse $two] {}]
} -result {{{{cell Y B index_1 0.4300000000}} {}} {{{cell Y B index_1 0.9800000000}} {}} {{{cell Y B index_1 0.9800000000}} {}}}

test offgrid-add-4 {with two slews added already the load axis takes it} -body {
    set points [list [offgrid_miss $offgrid_pair 0.98 0.0008 1.2] [offgrid_miss $offgrid_pair 0.98 0.0018 1.1]]
    ::lagchar::offgrid::additions $points [dict create $offgrid_pair {index_1 {0.43 1.2}}]
} -result {{{cell Y B index_2 0.0008000000}} {}}

test offgrid-add-5 {with two points added on both axes the cell is left out with its worst point} -body {
    set points [list [offgrid_miss $offgrid_pair 0.98 0.0008 1.2] [offgrid_miss $offgrid_pair 0.43 0.0018 1.7]]
    lassign [::lagchar::offgrid::additions $points \
        [dict create $offgrid_pair {index_1 {0.43 1.2} index_2 {0.001 0.002}}]] added left_out
    list $added [dict keys $left_out] [dict get $left_out cell ratio]
} -result {{} cell 1.7}

test offgrid-add-6 {passing points add nothing} -body {
    ::lagchar::offgrid::additions [list [offgrid_miss $offgrid_pair 0.98 0.0008 0.5]] {}
} -result {{} {}}

cleanupTests

# Ratios between grid points

test offgrid-worst-ratio-1 {the ratio furthest from its interpolation is the worst, in both orders and either sign} -body {
    set small [dict create error 0.004 cell a]
    set large [dict create error -0.012 cell b]
    list [dict get [::lagchar::offgrid::worst_ratio [list $small $large]] cell] \
        [dict get [::lagchar::offgrid::worst_ratio [list $large $small]] cell] \
        [error_of {::lagchar::offgrid::worst_ratio {}}]
} -result {b b {offgrid: no ratio points to judge}}

test offgrid-shown-ratio-1 {a ratio point as one line} -body {
    ::lagchar::offgrid::shown_ratio [dict create group "nor2_1 Y from B" kind cell_fall slew 1.217 load 0.002244 \
        direct 0.9044 interpolated 0.8761 error -0.0283 base_ps 55.91 corner_ps 50.57]
} -result {nor2_1 Y from B cell_fall at 1.217 ns and 0.002244 pF: ratio 0.9044 against 0.8761 interpolated (-0.0283; base 55.91 ps, corner 50.57 ps)}

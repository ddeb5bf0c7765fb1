source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Enable gate: every written enable table within 10% or 4 ps of direct runs
# from the bus turnaround and from the DC state, at the log midpoints of its
# grid and at its corners, or its group left out and on the pending list

set enable_build $::env(LAGCHAR_BUILD)
set enable_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]

proc enable_cells {template cells} {
    set found {}
    foreach cell $cells {
        foreach arc [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]] {
            if {[dict get $arc timing_type] eq "three_state_enable"} {
                lappend found $cell
                break
            }
        }
    }
    return $found
}

dict for {name corner} [dict get $enable_config corners] {
    if {[dict exists $corner left_out]} {
        continue
    }
    test enable-gate-$name "$name: every written enable group within 10% or 4 ps of both starts, or left out and listed" -body {
        set summary [::lagchar::read_text [file join $enable_build report $name.summary]]
        set record [::lagchar::read_record [::lagchar::enable::record_path $enable_build $name] {groups left_out starts}]
        set template [::lagchar::characterise::template [::lagchar::characterise::corner_settings \
            $enable_config $name $enable_build]]
        set expected [enable_cells $template [dict get $summary cells_written]]
        set wrong {}
        set judged {}
        dict for {label facts} [dict get $record groups] {
            lappend judged [dict get $facts cell]
            foreach {start point} [dict get $facts worst] {
                puts "enable $name: [dict get $facts points] values, worst [::lagchar::enable::shown_point $point]"
            }
            if {![dict get $facts misses]} {
                continue
            }
            set cell [dict get $facts cell]
            set key "left_out:$name/$cell/[dict get $facts output]_[dict get $facts related]_three_state_enable"
            set written [::lagchar::enable::written_group \
                [::lagchar::offgrid::written_groups [dict get $summary library] $cell] $cell \
                [dict create output [dict get $facts output] related [dict get $facts related]]]
            puts "enable $name: $label left out, $key [expr {$key in [pending_keys] ? "listed" : "not listed"}]"
            if {$written ne "" || $key ni [pending_keys]} {
                lappend wrong $label
            }
        }
        foreach cell $expected {
            if {$cell ni $judged} {
                lappend wrong "$cell not judged"
            }
        }
        list [dict get $record starts] $wrong
    } -result {{bus idle} {}}
}

# A group that the gate left out at a corner stands on the pending list,
# and a row of a group that is written again is taken off
test enable-pending-rows {every enable row of the pending list names a group that its corner left out} -body {
    set left_out {}
    foreach path [glob -nocomplain -directory [file join $enable_build enable] *.tcl] {
        set record [::lagchar::read_record $path {corner left_out}]
        foreach group [dict get $record left_out] {
            lassign $group cell output related timing_type
            lappend left_out "left_out:[dict get $record corner]/$cell/${output}_${related}_$timing_type"
        }
    }
    lmap key [pending_keys] {
        expr {[string match *_three_state_enable $key] && $key ni $left_out ? $key : [continue]}
    }
} -result {}

# The written table at one grid point is the mean of two single-point runs,
# one from each start: ebufn_2 Z rise at tt, the slowest slew and smallest
# load, where the starts differ most
test enable-mean-1 {the written enable rise at a grid point against the mean of a run from each start} -body {
    set name tt_025C_1v80
    set cell sky130_fd_sc_hd__ebufn_2
    set summary [::lagchar::read_text [file join $enable_build report $name.summary]]
    lassign [::lagchar::characterise::prepare $enable_config $name $enable_build \
        [::lagchar::offgrid::recorded $enable_build $name]] corner template
    set written [::lagchar::enable::written_group [::lagchar::offgrid::written_groups [dict get $summary library] $cell] \
        $cell {output Z related TE_B}]
    if {$written eq ""} {
        error "$cell has no written enable group at $name"
    }
    set table [dict get $written tables cell_rise]
    set slew [lindex [dict get $table index_1] end]
    set load [lindex [dict get $table index_2] 0]
    set plan [::lagchar::offgrid::point_job $template $corner [dict get $enable_config sizing] $cell Z TE_B \
        three_state_enable {A 1} $slew $load enable_mean/$name]
    set results [::lagchar::pool::run [dict get $plan jobs] -build $enable_build]
    set picoseconds [expr {[::lagchar::deck::time_scale $template] * 1e12}]
    set starts {}
    foreach {start job} [dict get $plan runs] {
        set tables [::lagchar::characterise::arc_tables $results [list $start $job] 1 1 \
            [::lagchar::deck::time_scale $template] [dict get $template slew_derate_from_library]]
        lappend starts $start [expr {[lindex [dict get $tables cell_rise] 0 0] * $picoseconds}]
    }
    set mean [expr {([dict get $starts bus] + [dict get $starts idle]) / 2.0}]
    set value [expr {[lindex [dict get $table values] end 0] * $picoseconds}]
    puts [format "enable mean: %s Z rise at %.4g ns and %.4g pF: bus %.2f ps, DC state %.2f ps, mean %.2f ps, table %.2f ps" \
        $cell $slew $load [dict get $starts bus] [dict get $starts idle] $mean $value]
    list [dict keys $starts] [expr {abs($value - $mean) <= 0.005 * $mean}] \
        [expr {[dict get $starts idle] - [dict get $starts bus] > 0.02 * $mean}]
} -result {{bus idle} 1 1}

cleanupTests

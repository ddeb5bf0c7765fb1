source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The instrumented netlists leave the fresh tables where the plain extracted
# netlists put them: one arc of every cell at four grid points, tt and ss
set bound 0.01e-12

proc instrument_points {grid} {
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    return [dict create \
        index_1 [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]]] \
        index_2 [list [lindex $loads 0] [lindex $loads end]]]
}

foreach corner_name {tt_025C_1v80 ss_100C_1v60} {
    set flow [flow_corner $corner_name]
    set template [dict get $flow template]
    set corner [dict get $flow corner]
    set build [dict get $flow build]
    set plain [dict replace $corner netlist_dir [file normalize [file join $build netlists]]]

    set jobs {}
    set checks {}
    foreach cell [dict get $corner cells] {
        set chosen ""
        dict for {id arc_plan} [dict get $flow plan $cell arcs] {
            if {[dict get $arc_plan arc timing_type] eq "combinational"} {
                set chosen $id
                break
            }
        }
        if {$chosen eq ""} {
            error "$cell has no combinational arc"
        }
        set arc [dict get $flow plan $cell arcs $chosen arc]
        set grid [instrument_points [::lagchar::characterise::arc_grid $template $corner $arc]]
        set sizing [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] [list $arc]]
        set spec [::lagchar::measure::deck_spec $arc]
        set parse [list ::lagchar::measure::deck_values 2 2 $spec [dict get $corner vdd] \
            [::lagchar::measure::limits $sizing]]
        foreach {label settings} [list instrumented $corner plain $plain] {
            lappend jobs [dict create name $corner_name/$cell/$chosen/$label parse $parse \
                deck [::lagchar::characterise::arc_deck $template $settings $arc $grid $sizing]]
        }
        lappend checks $cell $chosen
    }
    set results [::lagchar::pool::run $jobs -build $build]

    foreach {cell id} $checks {
        test instrument-$corner_name-$cell "$cell $id at $corner_name: instrumented against plain netlist" -body {
            set pair {}
            foreach label {instrumented plain} {
                set result [dict get $results $corner_name/$cell/$id/$label]
                if {[dict get $result status] ne "ok"} {
                    error "$label deck failed: [dict get $result reason]"
                }
                lappend pair [dict get $result values]
            }
            lassign $pair instrumented plain
            set compared 0
            set worst 0.0
            dict for {key value} $plain {
                if {![regexp {_(delay|slew)_(rise|fall)$} $key]} {
                    continue
                }
                if {![dict exists $instrumented $key]} {
                    error "the instrumented deck has no $key"
                }
                set worst [expr {max($worst, abs([dict get $instrumented $key] - $value))}]
                incr compared
            }
            puts [format "instrument %s %s %s: %d values, largest difference %.4f ps" \
                $corner_name $cell $id $compared [expr {$worst * 1e12}]]
            list [expr {$compared >= 12}] [expr {$worst <= $bound}]
        } -result {1 1}
    }
}

cleanupTests

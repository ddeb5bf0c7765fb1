source [file join [file dirname [file normalize [info script]]] .. common.tcl]

set flow [flow_corner tt_025C_1v80]
set template [dict get $flow template]
set corner [dict get $flow corner]

# Single-point deck of one built arc with the step rule of the build, or
# with the sizing changed as given
proc point_job {flow cell id row column name changes} {
    set arc [dict get $flow plan $cell arcs $id arc]
    set template [dict get $flow template]
    set corner [dict get $flow corner]
    set grid [::lagchar::characterise::arc_grid $template $corner $arc]
    set point [dict create index_1 [lrange [dict get $grid index_1] $row $row] \
        index_2 [lrange [dict get $grid index_2] $column $column]]
    set sizing [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] [list $arc]]
    set sizing [dict merge $sizing {enable_start bus} $changes]
    set deck [::lagchar::characterise::arc_deck $template $corner $arc $point $sizing]
    return [dict create name $name deck $deck \
        parse [list ::lagchar::measure::deck_values 1 1 [::lagchar::measure::deck_spec $arc] \
            [dict get $corner vdd] [::lagchar::measure::limits $sizing]]]
}

proc built_point {flow cell id row column quantity edge} {
    set result [dict get $flow results [dict get $flow plan $cell arcs $id job]]
    if {[dict get $result status] ne "ok"} {
        error "built deck failed: [dict get $result reason]"
    }
    return [dict get $result values p${row}_${column}_${quantity}_$edge]
}

# Fastest point of every arc

# The delay of the built table must lie within 0.05 ps of a run whose
# largest step is 0.5 ps.
set fine_jobs {}
set fastest {}
dict for {cell cell_plan} [dict get $flow plan] {
    dict for {id arc_plan} [dict get $cell_plan arcs] {
        set arc [dict get $arc_plan arc]
        set name "$cell/$id/fine"
        lappend fine_jobs [point_job $flow $cell $id 0 0 $name {step_override 0.5e-12}]
        foreach {edge quantities} [::lagchar::measure::deck_spec $arc] {
            lappend fastest $cell $id $edge $name
        }
    }
}
set fine_results [::lagchar::pool::run $fine_jobs -build [dict get $flow build]]

foreach {cell id edge fine} $fastest {
    test convergence-$cell-$id-$edge "$cell $id output $edge at the fastest point against a 0.5 ps step" -body {
        set refined [dict get $fine_results $fine]
        if {[dict get $refined status] ne "ok"} {
            error "fine run failed: [dict get $refined reason]"
        }
        set difference [expr {abs([built_point $flow $cell $id 0 0 delay $edge] \
            - [dict get $refined values p0_0_delay_$edge])}]
        puts [format "convergence %s %s %s: %.4f ps" $cell $id $edge [expr {$difference * 1e12}]]
        expr {$difference <= 0.05e-12 ? "within" : "off by [expr {$difference * 1e12}] ps"}
    } -result within
}

# Fixed points against a reference run

# The fastest and slowest grid corners of one arc of every cell, the points
# where a single 2 kOhm edge bound missed the reference, the ebufn_2
# disable at the middle slew and 128 fF from both levels, and one enable. The reference has a
# 0.1 ps step and tight simulator tolerances, and delay and slew must agree
# with the built table within 0.05 ps or 0.1%. The other two corners and the
# middle point of each arc were dropped from the list to keep CI within its
# hour (README, signoff/pending).
set reference {step_override 0.1e-12 simulator_options {reltol 1e-5 abstol 1e-14 vntol 1e-8 trtol 1}}
set one_arc {
    sky130_fd_sc_hd__nor2_1  Y_A_B0
    sky130_fd_sc_hd__a21oi_2 Y_A1_A21_B10
    sky130_fd_sc_hd__mux2i_1 Y_A0_A10_S0
    sky130_fd_sc_hd__fa_1    SUM_A_B0_CIN0
    sky130_fd_sc_hd__ebufn_2 Z_A_TE_B0
    sky130_fd_sc_hd__clkinv_8 Y_A
}
set points {}
foreach {cell id} $one_arc {
    set rows [dict get $flow plan $cell arcs $id rows]
    set columns [dict get $flow plan $cell arcs $id columns]
    foreach {row column} [list 0 0 end end] {
        set row [expr {$row eq "end" ? $rows - 1 : $row}]
        set column [expr {$column eq "end" ? $columns - 1 : $column}]
        lappend points $cell $id $row $column
    }
}
# Row and column of a kit grid point in an arc's grid, which added points
# may have moved along
proc grid_place {flow cell id slew load} {
    set grid [::lagchar::characterise::arc_grid [dict get $flow template] [dict get $flow corner] \
        [dict get $flow plan $cell arcs $id arc]]
    set place {}
    foreach axis {index_1 index_2} value [list $slew $load] {
        set found [lsearch -exact [lmap point [dict get $grid $axis] {expr {abs($point - $value) <= 1e-4 * $value}}] 1]
        if {$found < 0} {
            error "$cell $id has no $axis point $value"
        }
        lappend place $found
    }
    return $place
}

# The kit's third and fourth slews (0.0531 and 0.1225 ns) and fourth and
# fifth loads. The enable rise at the slowest slew and the smallest load is
# where the bus start moves the table most.
foreach {cell id slew load} {
    sky130_fd_sc_hd__clkinv_8 Y_A 0.0531329 0.0262825
    sky130_fd_sc_hd__nor2_1 Y_A_B0 0.1224745 0.0154724
    sky130_fd_sc_hd__nor2_1 Y_B_A0 0.1224745 0.0154724
    sky130_fd_sc_hd__nor2_1 Y_A_B0 0.0531329 0.0154724
    sky130_fd_sc_hd__ebufn_2 Z_TE_B_disable_A0 0.1224745 0.1281910
    sky130_fd_sc_hd__ebufn_2 Z_TE_B_disable_A1 0.1224745 0.1281910
    sky130_fd_sc_hd__ebufn_2 Z_TE_B_enable_A1 1.5 0.0032537
} {
    lappend points $cell $id {*}[grid_place $flow $cell $id $slew $load]
}

set reference_jobs {}
set listed {}
foreach {cell id row column} $points {
    set name "$cell/$id/$row/$column/reference"
    if {[dict exists $listed $name]} {
        continue
    }
    dict set listed $name [list $cell $id $row $column]
    lappend reference_jobs [point_job $flow $cell $id $row $column $name $reference]
}
set reference_results [::lagchar::pool::run $reference_jobs -build [dict get $flow build]]

test convergence-list-count {the fixed list holds 19 distinct points} -body {
    dict size $listed
} -result 19

dict for {name place} $listed {
    lassign $place cell id row column
    set arc [dict get $flow plan $cell arcs $id arc]
    foreach {edge quantities} [::lagchar::measure::deck_spec $arc] {
        foreach quantity $quantities {
            if {$quantity ni {delay slew}} {
                continue
            }
            test convergence-reference-$cell-$id-$row-$column-$quantity-$edge \
                "$cell $id point $row,$column output $edge $quantity against the reference" -body {
                set result [dict get $reference_results $name]
                if {[dict get $result status] ne "ok"} {
                    error "reference run failed: [dict get $result reason]"
                }
                set built [built_point $flow $cell $id $row $column $quantity $edge]
                set other [dict get $result values p0_0_${quantity}_$edge]
                set difference [expr {abs($built - $other)}]
                set allowed [expr {max(0.05e-12, 1e-3 * abs($other))}]
                puts [format "reference %s %s %d,%d %s %s: %.4f ps built, %.4f ps reference, %.4f ps apart" \
                    $cell $id $row $column $edge $quantity [expr {$built * 1e12}] [expr {$other * 1e12}] \
                    [expr {$difference * 1e12}]]
                expr {$difference <= $allowed ? "within" : "off by [expr {$difference * 1e12}] ps"}
            } -result within
        }
    }
}

# A stop at the input's trigger against a stop at the end of the ramp

# The same single-point deck with each stop moved back to the end of its
# input ramp must give every delay and slew to the last printed digit: the
# slowest slew and the smallest load of a negative nor2_1 B fall, of the
# a21oi_2 B1 arc and of the ebufn_2 enable rise.
set late_jobs {}
set late_pairs {}
foreach {cell id} {
    sky130_fd_sc_hd__nor2_1 Y_B_A0
    sky130_fd_sc_hd__a21oi_2 Y_B1_A10_A20
    sky130_fd_sc_hd__ebufn_2 Z_TE_B_enable_A1
} {
    set rows [dict get $flow plan $cell arcs $id rows]
    set early [point_job $flow $cell $id [expr {$rows - 1}] 0 "$cell/$id/stop_early" {}]
    set late $early
    dict set late name "$cell/$id/stop_late"
    dict set late deck [string map [list \
        [::lagchar::deck::trigger_passed $template rise [dict get $corner vdd]] [::lagchar::deck::ramp_done rise [dict get $corner vdd]] \
        [::lagchar::deck::trigger_passed $template fall [dict get $corner vdd]] [::lagchar::deck::ramp_done fall [dict get $corner vdd]]] \
        [dict get $early deck]]
    lappend late_jobs $early $late
    lappend late_pairs $cell $id
}
set late_results [::lagchar::pool::run $late_jobs -build [dict get $flow build]]

foreach {cell id} $late_pairs {
    test convergence-stop-early-$cell-$id "$cell $id at the slowest slew: a stop at the trigger moves no value" -body {
        set early [dict get $late_results "$cell/$id/stop_early"]
        set late [dict get $late_results "$cell/$id/stop_late"]
        if {[dict get $early status] ne "ok" || [dict get $late status] ne "ok"} {
            error "runs failed: [dict get $early reason] [dict get $late reason]"
        }
        set moved {}
        dict for {name value} [dict get $late values] {
            if {[regexp {_(delay|slew)_} $name] && [dict get $early values $name] != $value} {
                lappend moved "$name [dict get $early values $name] against $value"
            }
        }
        puts "stop early $cell $id: [dict get $late values] (late)"
        list [llength [dict keys [dict get $late values] *_delay_*]] $moved
    } -match glob -result {[12] {}}
}

cleanupTests

source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# At the fastest grid point of every arc, the delay of the built table must
# lie within 0.05 ps of a run whose largest step is 0.5 ps.
set flow [flow_corner tt_025C_1v80]
set fine_sizing [dict get $flow sizing]
dict set fine_sizing step_override 0.5e-12

set fine_jobs {}
set checks {}
dict for {cell cell_plan} [dict get $flow plan] {
    dict for {id arc_plan} [dict get $cell_plan arcs] {
        set arc [dict get $arc_plan arc]
        set grid [::lagchar::characterise::arc_grid [dict get $flow template] [dict get $flow corner] $arc]
        set fastest [dict create index_1 [lrange [dict get $grid index_1] 0 0] \
            index_2 [lrange [dict get $grid index_2] 0 0]]
        set deck [::lagchar::characterise::arc_deck [dict get $flow template] [dict get $flow corner] $arc \
            $fastest $fine_sizing]
        set name "$cell/$id/fine"
        set spec [::lagchar::measure::deck_spec $arc]
        lappend fine_jobs [dict create name $name deck $deck \
            parse [list ::lagchar::measure::deck_values 1 1 $spec [dict get $flow corner vdd] \
                [dict get $fine_sizing disable_minimum_current]]]
        foreach {edge quantities} $spec {
            lappend checks $cell $id $edge [dict get $arc_plan job] $name
        }
    }
}
set fine_results [::lagchar::pool::run $fine_jobs -build [dict get $flow build]]

foreach {cell id edge job fine} $checks {
    test convergence-$cell-$id-$edge "$cell $id output $edge at the fastest point against a 0.5 ps step" -body {
        set built [dict get $flow results $job]
        set refined [dict get $fine_results $fine]
        if {[dict get $refined status] ne "ok"} {
            error "fine run failed: [dict get $refined reason]"
        }
        set difference [expr {abs([dict get $built values p0_0_delay_$edge] \
            - [dict get $refined values p0_0_delay_$edge])}]
        puts [format "convergence %s %s %s: %.4f ps" $cell $id $edge [expr {$difference * 1e12}]]
        expr {$difference <= 0.05e-12 ? "within" : "off by [expr {$difference * 1e12}] ps"}
    } -result within
}

cleanupTests

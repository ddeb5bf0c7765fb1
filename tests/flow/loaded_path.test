source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The loaded and the light eight-stage paths at transistor level against
# OpenSTA on the corner's library, each input edge at each slew held to
# 10%, and every stage inside its tables

set loaded_build $::env(LAGCHAR_BUILD)
set loaded_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
# Every corner written to build/lib that builds the path's cells. The
# loaded path runs its fast input slew alone to keep CI within its hour
# (plan:budget:loaded_path_points in signoff/pending).
set loaded_slews [dict create loaded 0.05 light $::lagchar::loaded::slews_ns]
set loaded_corners {}
dict for {loaded_corner settings} [dict get $loaded_config corners] {
    if {![dict exists $settings left_out]
            && ![llength [lmap cell [::lagchar::loaded::cells] {expr {$cell in [dict get $settings cells] ? [continue] : $cell}}]]} {
        lappend loaded_corners $loaded_corner
    }
}

# The decks of every corner and case go to the pool at once, so that both
# workers stay busy, and each run below takes them from the cache
set loaded_jobs {}
foreach loaded_corner $loaded_corners {
    lassign [::lagchar::characterise::prepare $loaded_config $loaded_corner $loaded_build \
        [::lagchar::offgrid::recorded $loaded_build $loaded_corner]] corner template
    dict for {loaded_case slews} $loaded_slews {
        lappend loaded_jobs {*}[::lagchar::loaded::jobs $loaded_case $corner $template $slews]
    }
}
::lagchar::pool::run $loaded_jobs -build $loaded_build

set loaded_records {}
dict for {loaded_case slews} $loaded_slews {
    foreach loaded_corner $loaded_corners {
        test $loaded_case-path-run-$loaded_corner "$loaded_corner: the $loaded_case path runs at transistor level and in OpenSTA" -body {
            lappend loaded_records {*}[::lagchar::loaded::run $loaded_case $loaded_config $loaded_corner $loaded_build $slews]
            return ran
        } -result ran
    }
}

test loaded-path-corners {both paths are timed at every written corner with the six cells} -body {
    lmap loaded_case [dict keys $loaded_slews] {
        lsort -unique [lmap record $loaded_records {
            expr {[dict get $record case] eq $loaded_case ? [dict get $record corner] : [continue]}
        }]
    }
} -result [lrepeat 2 [lsort {tt_025C_1v80 tt_025C_1v80_nbti10y ss_100C_1v60_nbti10y tt_025C_1v80_rbb0v30
    tt_025C_1v80_rbb0v60 tt_025C_rbb0v60_cs}]]

proc loaded_case {record} {
    format "%s %s ns %s" [dict get $record corner] [dict get $record slew_ns] [dict get $record edge]
}

proc loaded_stage_line {stage} {
    set sta [dict get $stage sta_delay]
    set spice [dict get $stage spice_delay]
    format "  stage %d %s %s to %s %s to %s: OpenSTA %.1f ps, transistor level %.1f ps (%+.2f%%), input slew %.1f ps,\
        output slew %.1f ps (transistor level %.1f ps), load %.2f fF" \
        [dict get $stage index] [string map {sky130_fd_sc_hd__ ""} [dict get $stage cell]] [dict get $stage from] \
        [dict get $stage to] [dict get $stage from_edge] [dict get $stage to_edge] $sta $spice \
        [expr {100.0 * ($sta - $spice) / $spice}] [dict get $stage input_slew] [dict get $stage output_slew] \
        [dict get $stage spice_output_slew] [dict get $stage load]
}

foreach record $loaded_records {
    test "[dict get $record case]-path-[string map {" " -} [loaded_case $record]]" \
            "[dict get $record case] path [loaded_case $record]: OpenSTA's arrival within 10% of the transistor-level one" -body {
        puts [format "%s path %s: transistor level %.1f ps, OpenSTA %.1f ps (%+.2f%%)" [dict get $record case] \
            [loaded_case $record] [dict get $record spice_ps] [dict get $record sta_ps] [dict get $record error_pct]]
        foreach stage [dict get $record stages] {
            puts [loaded_stage_line $stage]
        }
        dict get $record pass
    } -result 1
}

foreach loaded_case [dict keys $loaded_slews] {
    test $loaded_case-path-tables "every stage's input slew and load on the $loaded_case path lie inside the tables of its driving groups" -body {
        set outside {}
        set slowest {}
        set largest {}
        foreach record $loaded_records {
            if {[dict get $record case] ne $loaded_case} {
                continue
            }
            foreach stage [dict get $record stages] {
                set where "[loaded_case $record] stage [dict get $stage index]"
                if {$slowest eq "" || [dict get $stage input_slew] > [lindex $slowest 0]} {
                    set slowest [list [dict get $stage input_slew] [dict get $stage slew_limit_ps] $where]
                }
                if {$largest eq "" || [dict get $stage load] > [lindex $largest 0]} {
                    set largest [list [dict get $stage load] [dict get $stage load_limit_ff] $where]
                }
                if {![dict get $stage inside]} {
                    lappend outside [format "%s: input slew %.1f ps against %.1f ps, load %.2f fF against %.2f fF" $where \
                        [dict get $stage input_slew] [dict get $stage slew_limit_ps] [dict get $stage load] \
                        [dict get $stage load_limit_ff]]
                }
            }
        }
        puts [format "%s path tables: slowest input slew %.1f ps (tables to %.1f ps) at %s, largest load %.2f fF\
            (tables to %.2f fF) at %s" $loaded_case {*}$slowest {*}$largest]
        set outside
    } -result {}
}

cleanupTests

source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Ratio and derate files of every aged and biased corner: the ratios of the
# judged cells between grid points, the late and early path checks, OpenSTA
# sourcing, the pending rows of every cell left out, and two hand checks

set derate_build $::env(LAGCHAR_BUILD)
set derate_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set derate_fields {cells ratio_cells ratio_points ratio_misses ratio_unjudged ratio_worst left_out ratio_left_out
    factors_all factors paths path_failures path_rounds warnings_469 sourced_469}

proc derate_record {name} {
    return [::lagchar::read_record [file join $::derate_build derate record $name.tcl] \
        [concat {corner base left_out_file} $::derate_fields]]
}

# Cells and factors of a written derate file, from its set_timing_derate lines
proc derate_file_factors {path} {
    set factors {}
    foreach line [split [::lagchar::read_text $path] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^set_timing_derate -cell_delay -(late|early) -(rise|fall) ([0-9.]+) \[get_lib_cells \*/(\S+)\]$} \
                $line -> bound edge factor cell]} {
            error "unparsed line in $path: $line"
        }
        dict set factors $cell $edge $bound $factor
    }
    return $factors
}

dict for {name corner} [dict get $derate_config corners] {
    if {![dict exists $corner ratio_check]} {
        continue
    }
    set base [dict get $corner base]
    if {[dict exists $derate_config corners $base left_out] || [dict exists $corner left_out]} {
        test derate-follows-base-$name "$name: the derate files follow a corner left out and stand on the pending list" -body {
            set record [derate_record $name]
            list [expr {[dict get $record left_out_file] ne ""}] \
                [llength [glob -nocomplain -directory [file join $derate_build derate] $name.*]] \
                [expr {"left_out:derate/$name" in [pending_keys]}]
        } -result {1 0 1}
        continue
    }

    test derate-files-$name "$name: the ratio, derate and cells files hold the cells the stage kept" -body {
        set record [derate_record $name]
        set folder [file join $derate_build derate]
        set rows [::lagchar::derate::read_arcs [file join $folder $name.arcs.csv]]
        set row_cells [lsort -unique [lmap row $rows {dict get $row cell}]]
        set file_factors [derate_file_factors [file join $folder $name.tcl]]
        set cells_file [::lagchar::derate::read_cells [file join $folder $name.cells.csv]]
        set kept [lsort [dict keys [dict get $record factors]]]
        set wrong {}
        dict for {cell edges} $file_factors {
            foreach edge {rise fall} {
                foreach bound {late early} {
                    if {![dict exists $edges $edge $bound]
                            || abs([dict get $edges $edge $bound] - [dict get $record factors $cell $edge $bound]) > 1e-9} {
                        lappend wrong "$cell $edge $bound"
                    }
                }
            }
        }
        list [expr {$row_cells eq [lsort [dict get $record cells]]}] [expr {[lsort [dict keys $file_factors]] eq $kept}] \
            [expr {[lsort [dict keys $cells_file]] eq $kept}] $wrong \
            [expr {[lsort [concat $kept [dict keys [dict get $record left_out]]]] eq [lsort [dict get $record cells]]}]
    } -result {1 1 1 {} 1}

    test derate-ratio-$name "$name: every judged cell in the derate file has its ratios within 0.01 between grid points" -body {
        set record [derate_record $name]
        set missed {}
        dict for {cell point} [dict get $record ratio_worst] {
            puts "derate $name: $cell worst [::lagchar::offgrid::shown_ratio $point]"
            if {[dict exists $record factors $cell] && ![dict get $point pass]} {
                lappend missed $cell
            }
            if {![dict get $point pass] && ![dict exists $record left_out $cell]} {
                lappend missed $cell
            }
        }
        puts "derate $name: [dict get $record ratio_misses] misses of [dict get $record ratio_points] midpoints,\
            [dict get $record ratio_unjudged] with a grid point below the floor not judged"
        list [lsort [dict get $record ratio_cells]] $missed
    } -result [list [lsort [dict get $corner ratio_check]] {}]

    test derate-paths-$name "$name: every listed path, late derated never shorter and early never longer than the corner's" -body {
        set record [derate_record $name]
        set summary [::lagchar::derate::path_summary [dict get $record paths]]
        dict for {design range} [dict get $summary designs] {
            puts [format "derate %s: %s late pessimism %.1f%% to %.1f%%" $name $design \
                [expr {100 * [lindex $range 0]}] [expr {100 * [lindex $range 1]}]]
        }
        list [dict get $summary broken] [dict get $summary unchecked] [dict get $record path_failures]
    } -result {{} {} {}}

    test derate-left-out-$name "$name: every cell left out of the derate file stands on the pending list, and no other" -body {
        set record [derate_record $name]
        set listed {}
        foreach key [pending_keys] {
            if {[regexp "^left_out:derate/$name/(\\S+)$" $key -> cell]} {
                lappend listed $cell
            }
        }
        set left_out [lsort [dict keys [dict get $record left_out]]]
        list $left_out [expr {[lsort $listed] eq $left_out}]
    } -result [list [expr {[file exists [file join $derate_build derate record $name.tcl]]
        ? [lsort [dict keys [dict get [derate_record $name] left_out]]] : "no record"}] 1]

    test derate-sourcing-$name "$name: OpenSTA sources the file after both libraries, one Warning 469 per factor above 2" -body {
        set record [derate_record $name]
        set above 0
        dict for {cell edges} [derate_file_factors [file join $derate_build derate $name.tcl]] {
            dict for {edge bounds} $edges {
                dict for {bound factor} $bounds {
                    incr above [expr {$factor > 2.0}]
                }
            }
        }
        set warned {}
        dict for {library lines} [dict get $record sourced_469] {
            lappend warned $library [expr {[llength $lines] == $above ? "one per factor" : "[llength $lines] warnings"}]
            foreach line $lines {
                puts "derate $name: finding after the $library library: $line"
            }
        }
        set warned
    } -result {lagchar {one per factor} kit {one per factor}}
}

# Hand checks at tt_025C_1v80_nbti10y

test derate-hand-ratio {a ratio of the file against direct base and corner runs at one grid point} -body {
    set name tt_025C_1v80_nbti10y
    set base tt_025C_1v80
    set cell sky130_fd_sc_hd__nor2_1
    set rows [::lagchar::derate::read_arcs [file join $derate_build derate $name.arcs.csv]]
    set found {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row related_pin] eq "A" && [dict get $row table] eq "cell_rise"} {
            lappend found $row
        }
    }
    set row [lindex $found 24]
    set values {}
    foreach which [list $base $name] {
        lassign [::lagchar::characterise::prepare $derate_config $which $derate_build \
            [::lagchar::offgrid::recorded $derate_build $which]] corner template
        set plan [::lagchar::offgrid::point_job $template $corner [dict get $derate_config sizing] $cell Y A \
            combinational {B 0} [dict get $row slew] [dict get $row load] hand/$which]
        set results [::lagchar::pool::run [dict get $plan jobs] -build $derate_build]
        set tables [::lagchar::offgrid::direct_tables $template [dict create job hand/$which \
            middle [dict get $plan middle]] $results]
        lappend values [expr {[lindex [dict get $tables cell_rise] 0 0] * [::lagchar::deck::time_scale $template] * 1e12}]
    }
    lassign $values base_ps corner_ps
    set ratio [expr {$corner_ps / $base_ps}]
    puts [format "derate hand: nor2_1 A rise at %.4g ns, %.4g pF: %.3f ps and %.3f ps, ratio %.5f against %.5f in the file" \
        [dict get $row slew] [dict get $row load] $base_ps $corner_ps $ratio [dict get $row ratio]]
    list [expr {[dict get $row ratio] ne ""}] [expr {abs($ratio - [dict get $row ratio]) < 1e-3}]
} -result {1 1}

test derate-hand-path {a derated path against its stage delays on the base library times the factors} -body {
    set name tt_025C_1v80_nbti10y
    set record [derate_record $name]
    set work [file join $derate_build derate work $name]
    set base_lib [file join $derate_build lib tt_025C_1v80.lib]
    set plain [::lagchar::paths::run [list $base_lib] "" [::lagchar::paths::chain_bus_netlist] chain_bus \
        [::lagchar::paths::path_list chain_bus] [file join $derate_build test derate_hand_path]]
    set derated [::lagchar::paths::run [list $base_lib] [file join $work derate.tcl] [::lagchar::paths::chain_bus_netlist] \
        chain_bus [::lagchar::paths::path_list chain_bus] [file join $derate_build test derate_hand_path_derated]]
    # The path checks' own file holds every cell that no path check left out
    set factors {}
    dict for {cell facts} [dict get $record factors_all] {
        if {[dict exists $record left_out $cell] && $cell ni [dict get $record ratio_left_out]} {
            continue
        }
        dict set factors $cell [dict create rise [dict get $facts rise late] fall [dict get $facts fall late]]
    }
    set stages [dict get $plain paths carry_ripple rise late stages]
    set hand [::lagchar::paths::hand_delay $stages $factors]
    set arrival [dict get $derated paths carry_ripple rise late arrival]
    puts [format "derate hand: chain_bus carry_ripple rise late %.3f ps as the sum of %d stage delays times their factors, %.3f ps from OpenSTA" \
        $hand [llength $stages] $arrival]
    expr {abs($hand - $arrival) < 0.01}
} -result 1

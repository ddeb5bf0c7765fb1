# one corner from netlists to a Liberty file

namespace eval ::lagchar::characterise {}

proc ::lagchar::characterise::load_config {path} {
    if {![file exists $path]} {
        ::lagchar::fail "config: $path is missing"
    }
    set scope [interp create -safe]
    try {
        $scope invokehidden source $path
        set corners [$scope eval {set corners}]
        set sizing [$scope eval {set sizing}]
    } on error message {
        ::lagchar::fail "config: $path: $message"
    } finally {
        interp delete $scope
    }
    return [dict create corners $corners sizing $sizing]
}

# Corner settings with the derived values every stage needs
proc ::lagchar::characterise::corner_settings {config name build} {
    if {![dict exists $config corners $name]} {
        ::lagchar::fail "config: no corner $name"
    }
    set corner [dict get $config corners $name]
    dict set corner name $name
    set rbb [dict get $corner rbb]
    dict set corner vpb [expr {[dict get $corner vdd] + $rbb}]
    dict set corner vnb [expr {0.0 - $rbb}]
    if {![dict exists $corner refine]} {
        dict set corner refine {}
    }
    dict set corner netlist_dir [file normalize [file join $build netlists $name]]
    return $corner
}

# Kit template of the corner's base, checked against the corner
proc ::lagchar::characterise::template {corner} {
    set base [dict get $corner base]
    set template [::lagchar::template::read [::lagchar::kit_file liberty $base] [dict get $corner cells]]
    set conditions [dict get $template operating_conditions]
    foreach {field key} {voltage vdd temperature temp} {
        if {abs([dict get $conditions $field] - [dict get $corner $key]) > 1e-9} {
            ::lagchar::fail "corner [dict get $corner name]: kit $base $field [dict get $conditions $field]\
                differs from the corner's [dict get $corner $key]"
        }
    }
    return $template
}

# Per-corner netlists are the extracted cells, self-contained
proc ::lagchar::characterise::netlists {corner build} {
    set directory [dict get $corner netlist_dir]
    file mkdir $directory
    foreach cell [dict get $corner cells] {
        set source [file join $build netlists $cell.spice]
        if {![file exists $source]} {
            ::lagchar::fail "netlist: $source is missing (run the extraction first)"
        }
        set text [::lagchar::read_text $source]
        set target [file join $directory $cell.spice]
        if {![file exists $target] || [::lagchar::read_text $target] ne $text} {
            ::lagchar::write_atomic $target $text
        }
    }
}

# Kit grid entry of one table kind of an arc. Where the kit has two groups
# for one pin pair (a non-unate pair), the template keys them by sense.
proc ::lagchar::characterise::grid_entry {template arc kind} {
    set key [list [dict get $arc output] [dict get $arc related] [dict get $arc timing_type] $kind]
    set grids [dict get $template cells [dict get $arc cell] grids]
    foreach candidate [list $key [list {*}$key [dict get $arc sense]]] {
        if {[dict exists $grids $candidate]} {
            return [dict get $grids $candidate]
        }
    }
    ::lagchar::fail "grid: [dict get $arc cell] has no $kind table for [dict get $arc output]\
        from [dict get $arc related] ([dict get $arc timing_type], [dict get $arc sense])"
}

# Kit grids of an arc with the corner's added points merged in
proc ::lagchar::characterise::grid_by_kind {template corner arc} {
    set result {}
    foreach kind $::lagchar::liberty::kinds {
        set entry [grid_entry $template $arc $kind]
        foreach refinement [dict get $corner refine] {
            lassign $refinement cell output related axis values
            if {$cell eq [dict get $arc cell] && $output eq [dict get $arc output]
                    && $related eq [dict get $arc related]} {
                dict set entry $axis [merge_axis [dict get $entry $axis] $values]
            }
        }
        dict set result $kind $entry
    }
    return $result
}

proc ::lagchar::characterise::merge_axis {kit added} {
    set merged $kit
    foreach value $added {
        if {![::lagchar::finite $value] || $value <= 0} {
            ::lagchar::fail "config: added grid point \"$value\" is not a positive number"
        }
        lappend merged [format %.10f $value]
    }
    set merged [lsort -real -unique $merged]
    if {[llength $merged] != [llength $kit] + [llength $added]} {
        ::lagchar::fail "config: added grid points [list $added] repeat a point of [list $kit]"
    }
    return $merged
}

# The grid of one arc. Both edges run in one deck, so all four table kinds
# of the group must share it.
proc ::lagchar::characterise::arc_grid {template corner arc} {
    set grid ""
    dict for {kind entry} [grid_by_kind $template $corner $arc] {
        if {$grid eq ""} {
            set grid $entry
        } elseif {[dict get $grid index_1] ne [dict get $entry index_1]
                || [dict get $grid index_2] ne [dict get $entry index_2]} {
            ::lagchar::fail "grid: [dict get $arc cell] [dict get $arc output] [dict get $arc related]:\
                $kind has its own grid"
        }
    }
    return $grid
}

# Input pins with the side state of their first arc, so the output switches
# while the pin is measured
proc ::lagchar::characterise::pincap_states {arcs} {
    set states {}
    foreach arc $arcs {
        set pin [dict get $arc related]
        if {![dict exists $states $pin]} {
            dict set states $pin [dict get $arc side]
        }
    }
    return $states
}

# Decks of one corner: a delay deck per arc and a pin capacitance deck per cell
proc ::lagchar::characterise::jobs {template corner sizing} {
    set time_scale [::lagchar::deck::time_scale $template]
    set capacitance_scale [::lagchar::deck::capacitance_scale $template]
    set jobs {}
    set plan {}
    foreach cell [dict get $corner cells] {
        set pins [dict get $template cells $cell pins]
        set arcs [::lagchar::arcs::enumerate $cell $pins]
        set loads {}
        foreach arc $arcs {
            set grid [arc_grid $template $corner $arc]
            set deck [::lagchar::deck::delay $template $corner $arc $grid $sizing]
            set rows [llength [dict get $grid index_1]]
            set columns [llength [dict get $grid index_2]]
            set name "$cell/[dict get $arc id]"
            lappend jobs [dict create name $name deck $deck \
                parse [list ::lagchar::measure::delay_deck $rows $columns [dict get $arc sense] [dict get $corner vdd]]]
            dict set plan $cell arcs [dict get $arc id] [dict create arc $arc job $name rows $rows columns $columns]
            lappend loads [expr {[lindex [dict get $grid index_2] 0] * $capacitance_scale}]
        }
        set states [pincap_states $arcs]
        set outputs {}
        dict for {pin facts} $pins {
            if {[dict get $facts direction] eq "output"} {
                lappend outputs $pin
            }
        }
        set deck [::lagchar::deck::pincap $template $corner $cell $states $outputs \
            [tcl::mathfunc::min {*}$loads] [dict get $sizing pincap_slew] $sizing]
        set name "$cell/pin_capacitance"
        lappend jobs [dict create name $name deck $deck \
            parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]
        dict set plan $cell pincap [dict create job $name pins [dict keys $states]]
        dict set plan $cell groups [::lagchar::arcs::groups $arcs]
    }
    return [list $jobs $plan]
}

# Tables of every cell whose decks all passed. A cell with a failed deck is
# left out, and the deck and reason are returned with it.
proc ::lagchar::characterise::assemble {template corner plan results} {
    set time_scale [::lagchar::deck::time_scale $template]
    set capacitance_scale [::lagchar::deck::capacitance_scale $template]
    set derate [dict get $template slew_derate_from_library]
    set cells {}
    set left_out {}
    dict for {cell cell_plan} $plan {
        set failures {}
        set jobs [list [dict get $cell_plan pincap job]]
        dict for {id arc_plan} [dict get $cell_plan arcs] {
            lappend jobs [dict get $arc_plan job]
        }
        foreach job $jobs {
            set result [dict get $results $job]
            if {[dict get $result status] ne "ok"} {
                lappend failures "$job: [dict get $result reason]"
            }
        }
        if {[llength $failures]} {
            dict set left_out $cell $failures
            continue
        }

        set tables {}
        dict for {id arc_plan} [dict get $cell_plan arcs] {
            dict set tables $id [::lagchar::measure::delay_tables \
                [dict get $results [dict get $arc_plan job] values] \
                [dict get $arc_plan rows] [dict get $arc_plan columns] $time_scale $derate]
        }
        set groups {}
        foreach group [dict get $cell_plan groups] {
            set ids [dict get $group arc_ids]
            if {[dict get $group kind] eq "default"} {
                set merged {}
                foreach id $ids {
                    lappend merged [dict get $tables $id]
                }
                dict set group tables [::lagchar::arcs::merge_default $merged]
            } else {
                dict set group tables [dict get $tables [lindex $ids 0]]
            }
            set first_arc [dict get $cell_plan arcs [lindex $ids 0] arc]
            dict set group grid [grid_by_kind $template $corner $first_arc]
            lappend groups $group
        }
        set pincap [dict get $cell_plan pincap]
        set pins [::lagchar::measure::pin_capacitances [dict get $results [dict get $pincap job] values] \
            [dict get $pincap pins] [dict get $corner vdd] $capacitance_scale]
        dict set cells $cell [dict create pins $pins groups $groups]
    }
    return [list $cells $left_out]
}

# Whole corner. Returns a summary dict for the run report.
proc ::lagchar::characterise::corner {config name build} {
    set started [clock milliseconds]
    set corner [corner_settings $config $name $build]
    set sizing [dict get $config sizing]
    set template [template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    netlists $corner $build

    lassign [jobs $template $corner $sizing] jobs plan
    set results [::lagchar::pool::run $jobs -build $build]
    lassign [assemble $template $corner $plan $results] cells left_out

    set library [file join $build lib $name.lib]
    if {[dict size $cells]} {
        ::lagchar::liberty::write $library $template $corner $cells
    } else {
        file delete $library
    }

    set cpu {}
    set decks_per_cell {}
    set cached 0
    foreach job $jobs {
        set name_here [dict get $job name]
        set cell [lindex [split $name_here /] 0]
        set result [dict get $results $name_here]
        dict set cpu $cell [expr {([dict exists $cpu $cell] ? [dict get $cpu $cell] : 0) \
            + [dict get $result cpu_seconds]}]
        dict incr decks_per_cell $cell
        incr cached [dict get $result cached]
    }
    set summary [dict create corner $name library $library \
        cells_written [dict keys $cells] left_out $left_out \
        decks [llength $jobs] cache_hits $cached cache_misses [expr {[llength $jobs] - $cached}] \
        cache_garbled [dict get $::lagchar::cache::counts garbled] \
        decks_per_cell $decks_per_cell cpu_seconds $cpu wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::lagchar::write_atomic [file join $build report $name.summary] $summary
    return $summary
}

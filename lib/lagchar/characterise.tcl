# one corner from netlists to a Liberty file

namespace eval ::lagchar::characterise {
    # Corner plans that the prefetch of this run made, each taken once by
    # the corner's stage, by plan_key
    variable prefetched {}
}

proc ::lagchar::characterise::load_config {path} {
    if {![file exists $path]} {
        ::lagchar::fail "config: $path is missing"
    }
    if {[catch {::lagchar::file_variables $path {corners sizing}} values]} {
        ::lagchar::fail "config: $path: $values"
    }
    lassign $values corners sizing

    # Shape of the tables
    foreach {name value} [list sizing $sizing corners $corners] {
        if {[catch {dict size $value}]} {
            ::lagchar::fail "config: $path: $name is not a dict"
        }
    }
    dict for {name corner} $corners {
        if {![dict exists $corner cells] || [catch {llength [dict get $corner cells]}]} {
            ::lagchar::fail "config: $path: corner $name has no cells list"
        }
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

    # A constant-speed corner runs at the supply that its ring bisection
    # found, recorded by prepare; before that record exists it has its
    # nominal supply
    if {[dict exists $corner constant_speed]} {
        dict set corner nominal_vdd [dict get $corner vdd]
        set record [file join $build constant_speed $name.tcl]
        if {[file exists $record]} {
            dict set corner vdd [dict get [::lagchar::read_record $record supply] supply]
        }
    }
    set rbb [dict get $corner rbb]
    dict set corner vpb [expr {[dict get $corner vdd] + $rbb}]
    dict set corner vnb [expr {0.0 - $rbb}]
    if {![dict exists $corner refine]} {
        dict set corner refine {}
    }
    # Decks of every corner include the same instrumented netlists, with
    # their shifts on the X line. Signoff simulates the corner's own copies,
    # whose parameter defaults are the corner's shifts.
    dict set corner netlist_dir [file normalize [file join $build netlists instrumented]]
    dict set corner signoff_netlist_dir [file normalize [file join $build netlists $name]]
    if {![dict exists $corner shifts]} {
        dict set corner shifts {}
    }
    return $corner
}

# Shifts of an aged corner from its stress profile, one record per cell
proc ::lagchar::characterise::stress {corner template build} {
    if {![dict exists $corner stress]} {
        return $corner
    }
    set path [dict get $corner stress]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $::lagchar::root $path]
    }
    set profile [::lagchar::stress::load_profile $path]

    # A corner may hold its cells in a state of its own, as the stopped ring
    # holds nor2_1
    if {[dict exists $corner stress_state]} {
        set state [dict get $corner stress_state]
        ::lagchar::stress::check_state_form $state "corner [dict get $corner name]"
        dict set profile state $state
    }
    set records [::lagchar::stress::records $corner $profile $template $build]
    set shifts {}
    dict for {cell record} $records {
        dict set shifts $cell [::lagchar::stress::shifts $record]
    }
    dict set corner shifts $shifts
    netlists $corner $build
    return $corner
}

# Kit template of the corner's base, checked against the corner
proc ::lagchar::characterise::template {corner} {
    set base [dict get $corner base]
    set template [::lagchar::template::read [::lagchar::kit_file liberty $base] [dict get $corner cells]]
    check_conditions $corner $template
    return $template
}

# The corner's supply and temperature against its base's kit template. A
# constant-speed corner is held to its nominal supply.
proc ::lagchar::characterise::check_conditions {corner template} {
    set base [dict get $corner base]
    set conditions [dict get $template operating_conditions]
    set compared {voltage vdd temperature temp}
    if {[dict exists $corner nominal_vdd]} {
        set compared {voltage nominal_vdd temperature temp}
    }
    foreach {field key} $compared {
        if {abs([dict get $conditions $field] - [dict get $corner $key]) > 1e-9} {
            ::lagchar::fail "corner [dict get $corner name]: kit $base $field [dict get $conditions $field]\
                differs from the corner's [dict get $corner $key]"
        }
    }
}

# Per-corner netlists are the extracted cells, instrumented with a gate
# source per device and self-contained. The corner's shifts, where it has
# any, are the parameter defaults, so a plain .include gives the aged cell.
# An aged corner's signoff netlists wait for its shifts, so that none is
# ever written without them while signoff may be reading it.
proc ::lagchar::characterise::netlists {corner build} {
    set targets [list netlist_dir]
    if {![dict exists $corner stress] || [dict exists $corner shifts]} {
        lappend targets signoff_netlist_dir
    }
    foreach cell [dict get $corner cells] {
        set source [file join $build netlists $cell.spice]
        if {![file exists $source]} {
            ::lagchar::fail "netlist: $source is missing (run the extraction first)"
        }
        set plain [::lagchar::read_text $source]
        set shifts [expr {[dict exists $corner shifts $cell] ? [dict get $corner shifts $cell] : {}}]
        foreach {key values} [list netlist_dir {} signoff_netlist_dir $shifts] {
            if {$key ni $targets} {
                continue
            }
            set directory [dict get $corner $key]
            ::lagchar::make_folder $directory
            set text [::lagchar::netlist::instrument $plain $cell $values]
            set target [file join $directory $cell.spice]
            if {![file exists $target] || [::lagchar::read_text $target] ne $text} {
                ::lagchar::write_atomic $target $text
            }
        }
    }
}

# Table kinds that one arc's deck fills
proc ::lagchar::characterise::arc_kinds {arc} {
    set edge [expr {[dict exists $arc edge] ? [dict get $arc edge] : "both"}]
    switch -- [dict get $arc timing_type] {
        combinational       { return $::lagchar::liberty::kinds }
        three_state_enable  { return [list cell_$edge ${edge}_transition] }
        three_state_disable { return [list cell_$edge] }
    }
    ::lagchar::fail "grid: timing type [dict get $arc timing_type] is not built"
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
    foreach kind [arc_kinds $arc] {
        set entry [grid_entry $template $arc $kind]
        foreach refinement [dict get $corner refine] {
            lassign $refinement cell output related axis values reason kept
            if {$cell eq [dict get $arc cell] && $output eq [dict get $arc output]
                    && $related eq [dict get $arc related]} {
                # Points of an off-grid record may be on the grid already,
                # once the corner's own list has taken them.
                if {$kept eq "recorded"} {
                    set values [off_axis [dict get $entry $axis] $values]
                }
                dict set entry $axis [merge_axis [dict get $entry $axis] $values]
            }
        }
        dict set result $kind $entry
    }
    return $result
}

# Values that are not points of the axis yet, to ten decimals
proc ::lagchar::characterise::off_axis {axis values} {
    set points [lmap point $axis {format %.10f $point}]
    set result {}
    foreach value $values {
        if {[format %.10f $value] ni $points} {
            lappend result $value
        }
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

# The grid of one arc. All table kinds of one deck must share it.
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

# Every index vector of a corner that differs from its base corner's, arc by
# arc and table kind, as "corner cell arc kind axis" lines. A corner shares
# its base's grid, so that its tables pair with the base's point by point.
proc ::lagchar::characterise::base_grid_differences {config {build build}} {
    set templates {}
    set differences {}
    dict for {name facts} [dict get $config corners] {
        if {![dict exists $facts base]} {
            ::lagchar::fail "config: corner $name names no base"
        }
        set base [dict get $facts base]
        if {$base eq $name} {
            continue
        }
        set corner [corner_settings $config $name $build]
        set base_corner [corner_settings $config $base $build]
        if {![dict exists $templates $base]} {
            dict set templates $base [template $base_corner]
        }
        set template [dict get $templates $base]
        foreach cell [dict get $corner cells] {
            foreach arc [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]] {
                set own [grid_by_kind $template $corner $arc]
                set shared [grid_by_kind $template $base_corner $arc]
                dict for {kind entry} $own {
                    foreach axis {index_1 index_2} {
                        if {[dict get $entry $axis] ne [dict get $shared $kind $axis]} {
                            lappend differences "$name $cell [dict get $arc id] $kind $axis"
                        }
                    }
                }
            }
        }
    }
    return $differences
}

# Measured pins with the side state of their first arc, so that an input is
# measured while the output switches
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

# A three-state output is measured with its driver off: the side state of
# its first disable arc, with the related pin at its disabling level
proc ::lagchar::characterise::output_states {arcs} {
    set states {}
    foreach arc $arcs {
        set output [dict get $arc output]
        if {[dict get $arc timing_type] eq "three_state_disable" && ![dict exists $states $output]} {
            dict set states $output [dict merge [dict get $arc side] \
                [dict create [dict get $arc related] [dict get $arc end]]]
        }
    }
    return $states
}

# Deck sizing of some arcs of one cell: the edge resistances of the step
# rule from the devices that can drive each arc's output in its side state,
# the fastest arc's where there are several. The pfets set the rise, the
# nfets the fall, and the faster of the two serves a run that times neither.
proc ::lagchar::characterise::drive_sizing {corner sizing arcs} {
    set cells [lsort -unique [lmap arc $arcs {dict get $arc cell}]]
    if {[llength $cells] != 1} {
        ::lagchar::fail "sizing: arcs of [llength $cells] cells given, not one"
    }
    set cell [lindex $cells 0]
    set netlist [file join [dict get $corner netlist_dir] $cell.spice]
    if {![file exists $netlist]} {
        ::lagchar::fail "netlist: $netlist is missing"
    }
    set text [::lagchar::read_text $netlist]
    set resistance {rise Inf fall Inf}
    foreach arc $arcs {
        set squares [::lagchar::netlist::output_drive $text $cell [dict get $arc output] [dict get $arc side]]
        foreach kind {nfet pfet} edge {fall rise} {
            if {[dict get $squares $kind] > 0} {
                if {![dict exists $corner drive_resistance $kind]
                        || ![::lagchar::finite [dict get $corner drive_resistance $kind]]} {
                    ::lagchar::fail "config: corner [expr {[dict exists $corner name] ? [dict get $corner name] : ""}]\
                        has no drive_resistance for the ${kind}s"
                }
                set value [expr {[dict get $corner drive_resistance $kind] / [dict get $squares $kind]}]
                dict set resistance $edge [expr {min([dict get $resistance $edge], $value)}]
            }
        }
    }
    dict set sizing rise_resistance [dict get $resistance rise]
    dict set sizing fall_resistance [dict get $resistance fall]
    dict set sizing edge_resistance [expr {min([dict get $resistance rise], [dict get $resistance fall])}]
    return $sizing
}

proc ::lagchar::characterise::arc_deck {template corner arc grid sizing} {
    if {[dict get $arc timing_type] eq "combinational"} {
        return [::lagchar::deck::delay $template $corner $arc $grid $sizing]
    }
    return [::lagchar::deck::three_state $template $corner $arc $grid $sizing]
}

# Starts whose mean an enable table holds
proc ::lagchar::characterise::enable_starts {sizing} {
    if {![dict exists $sizing enable_starts]} {
        ::lagchar::fail "config: sizing has no enable_starts"
    }
    set starts [dict get $sizing enable_starts]
    if {[catch {llength $starts} count] || $count == 0 || [llength [lsort -unique $starts]] != $count} {
        ::lagchar::fail "config: enable_starts \"$starts\" is not a list of different starts"
    }
    foreach start $starts {
        if {$start ni {bus idle}} {
            ::lagchar::fail "config: enable start \"$start\" is neither bus nor idle"
        }
    }
    return $starts
}

# Decks of one arc on a grid as {start job ...}: one per start for an
# enable, and the arc's only deck, under an empty start, otherwise
proc ::lagchar::characterise::arc_jobs {template corner arc grid sizing name} {
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set parse [list ::lagchar::measure::deck_values $rows $columns [::lagchar::measure::deck_spec $arc] \
        [dict get $corner vdd] [::lagchar::measure::limits $sizing]]
    if {[dict get $arc timing_type] ne "three_state_enable"} {
        return [list "" [dict create name $name deck [arc_deck $template $corner $arc $grid $sizing] parse $parse]]
    }
    set result {}
    foreach start [enable_starts $sizing] {
        dict set sizing enable_start $start
        lappend result $start [dict create name $name/$start \
            deck [arc_deck $template $corner $arc $grid $sizing] parse $parse]
    }
    return $result
}

# Tables of one arc in library units from its decks ({start job-name ...}),
# the mean of the starts where there are several. A stage that reads the
# runs gives its own prefix and name for them in its errors.
proc ::lagchar::characterise::arc_tables {results runs rows columns time_scale derate {prefix characterise} {what run}} {
    set each {}
    foreach {start name} $runs {
        if {![dict exists $results $name]} {
            ::lagchar::fail "$prefix: no $what $name"
        }
        set result [dict get $results $name]
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "$prefix: $what $name failed: [dict get $result reason]"
        }
        lappend each [::lagchar::measure::delay_tables [dict get $result values] $rows $columns $time_scale $derate]
    }
    return [mean_tables $each]
}

# Point by point mean of tables of the same kinds and size
proc ::lagchar::characterise::mean_tables {tables} {
    if {![llength $tables]} {
        ::lagchar::fail "characterise: no tables to take the mean of"
    }
    set first [lindex $tables 0]
    set count [llength $tables]
    set result {}
    dict for {kind rows} $first {
        set sum $rows
        foreach other [lrange $tables 1 end] {
            if {![dict exists $other $kind] || [llength [dict get $other $kind]] != [llength $rows]} {
                ::lagchar::fail "characterise: the tables to take the mean of differ in $kind"
            }
            set sum [lmap row $sum other_row [dict get $other $kind] {
                if {[llength $other_row] != [llength $row]} {
                    ::lagchar::fail "characterise: the tables to take the mean of differ in $kind"
                }
                lmap value $row other_value $other_row {expr {$value + $other_value}}
            }]
        }
        dict set result $kind [lmap row $sum {lmap value $row {expr {$value / $count}}}]
    }
    foreach other [lrange $tables 1 end] {
        if {[lsort [dict keys $other]] ne [lsort [dict keys $first]]} {
            ::lagchar::fail "characterise: the tables to take the mean of hold different kinds"
        }
    }
    return $result
}

# A disable deck apart from the corner's run: some slew rows of the arc's
# grid at one load column, with Z held at the given share of the swing and
# the step divided by the given factor (1 keeps the corner's rule)
proc ::lagchar::characterise::disable_job {template corner sizing arc rows column hold divisor name} {
    if {[dict get $arc timing_type] ne "three_state_disable"} {
        ::lagchar::fail "disable: [dict get $arc cell] [dict get $arc related] to [dict get $arc output] is not a disable arc"
    }
    if {![::lagchar::finite $hold] || $hold <= 0 || $hold >= 1} {
        ::lagchar::fail "disable: hold \"$hold\" is not a share of the swing between 0 and 1"
    }
    if {![::lagchar::finite $divisor] || $divisor < 1} {
        ::lagchar::fail "disable: step divisor \"$divisor\" is not a number of at least 1"
    }
    set grid [arc_grid $template $corner $arc]
    set slews {}
    foreach row $rows {
        if {![string is integer -strict $row] || $row < 0 || $row >= [llength [dict get $grid index_1]]} {
            ::lagchar::fail "disable: slew row \"$row\" is not on the grid"
        }
        lappend slews [lindex [dict get $grid index_1] $row]
    }
    if {![string is integer -strict $column] || $column < 0 || $column >= [llength [dict get $grid index_2]]} {
        ::lagchar::fail "disable: load column \"$column\" is not on the grid"
    }
    set load [lindex [dict get $grid index_2] $column]
    if {$divisor != 1 && [llength $slews] != 1} {
        ::lagchar::fail "disable: a divided step needs one slew row, not [llength $slews]"
    }

    set sizing [drive_sizing $corner $sizing [list $arc]]
    dict set sizing disable_hold_fraction $hold
    if {$divisor != 1} {
        set timing [::lagchar::deck::point_timing \
            [expr {[lindex $slews 0] * [::lagchar::deck::time_scale $template]}] \
            [expr {$load * [::lagchar::deck::capacitance_scale $template]}] \
            $corner $sizing -step_load 0.0]
        dict set sizing step_override [expr {[dict get $timing tmax] / $divisor}]
    }
    set deck [::lagchar::deck::three_state $template $corner $arc \
        [dict create index_1 $slews index_2 [list $load]] $sizing]
    return [dict create name $name deck $deck parse [list ::lagchar::measure::deck_values \
        [llength $slews] 1 [::lagchar::measure::deck_spec $arc] [dict get $corner vdd] \
        [::lagchar::measure::limits $sizing]]]
}

# Supply and the share of the swing at which each edge of a pin reaches
# the delay threshold, for the pin capacitance decks
proc ::lagchar::characterise::pincap_timing {template corner sizing} {
    set shares {}
    foreach edge {rise fall} {
        set percent [dict get $template thresholds output_threshold_pct_$edge]
        dict set shares $edge [expr {$edge eq "rise" ? $percent / 100.0 : 1.0 - $percent / 100.0}]
    }
    return [dict create vdd [dict get $corner vdd] shares $shares]
}

# Decks of one corner: a deck per arc and side state, a pin capacitance deck
# per cell and one more per cell with three-state outputs
proc ::lagchar::characterise::jobs {template corner sizing} {
    set capacitance_scale [::lagchar::deck::capacitance_scale $template]
    set jobs {}
    set short_jobs {}
    set plan {}
    foreach cell [dict get $corner cells] {
        set pins [dict get $template cells $cell pins]
        set arcs [::lagchar::arcs::enumerate $cell $pins]
        set loads {}
        foreach arc $arcs {
            set grid [arc_grid $template $corner $arc]
            set arc_sizing [drive_sizing $corner $sizing [list $arc]]
            set runs {}
            foreach {start job} [arc_jobs $template $corner $arc $grid $arc_sizing "$cell/[dict get $arc id]"] {
                lappend jobs $job
                lappend runs $start [dict get $job name]
            }
            dict set plan $cell arcs [dict get $arc id] [dict create arc $arc job [lindex $runs 1] runs $runs \
                rows [llength [dict get $grid index_1]] columns [llength [dict get $grid index_2]]]
            lappend loads [expr {[lindex [dict get $grid index_2] 0] * $capacitance_scale}]
        }

        set inputs {}
        set outputs {}
        dict for {pin facts} $pins {
            switch -- [dict get $facts direction] {
                input  { lappend inputs $pin }
                output { lappend outputs $pin }
            }
        }
        set load [tcl::mathfunc::min {*}$loads]
        set slew [dict get $sizing pincap_slew]
        set cell_sizing [drive_sizing $corner $sizing $arcs]
        set capacitance {}
        set timing [pincap_timing $template $corner $sizing]
        set states [pincap_states $arcs]
        set name "$cell/pin_capacitance"
        lappend short_jobs [dict create name $name \
            deck [::lagchar::deck::pincap $template $corner $cell $states $inputs $outputs $load $slew $cell_sizing] \
            parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]
        lappend capacitance [dict create job $name pins [dict keys $states] timing $timing]

        set states [output_states $arcs]
        if {[dict size $states]} {
            set loaded {}
            foreach output $outputs {
                if {![dict exists $states $output]} {
                    lappend loaded $output
                }
            }
            set name "$cell/output_capacitance"
            lappend short_jobs [dict create name $name \
                deck [::lagchar::deck::pincap $template $corner $cell $states $inputs $loaded $load $slew $cell_sizing] \
                parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]
            lappend capacitance [dict create job $name pins [dict keys $states] timing $timing]
        }
        dict set plan $cell capacitance $capacitance
        dict set plan $cell groups [::lagchar::arcs::groups $arcs]
    }
    # The short capacitance decks go last, where they fill the pool's tail.
    return [list [concat $jobs $short_jobs] $plan]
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
        set jobs {}
        foreach deck [dict get $cell_plan capacitance] {
            lappend jobs [dict get $deck job]
        }
        dict for {id arc_plan} [dict get $cell_plan arcs] {
            foreach {start job} [dict get $arc_plan runs] {
                lappend jobs $job
            }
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
            dict set tables $id [arc_tables $results [dict get $arc_plan runs] \
                [dict get $arc_plan rows] [dict get $arc_plan columns] $time_scale $derate]
        }
        set groups {}
        foreach group [dict get $cell_plan groups] {
            set ids [dict get $group arc_ids]
            set grid {}
            foreach id $ids {
                set grid [dict merge $grid [grid_by_kind $template $corner [dict get $cell_plan arcs $id arc]]]
            }
            set kind [dict get $group kind]
            if {$kind eq "default"} {
                set merged {}
                foreach id $ids {
                    lappend merged [dict get $tables $id]
                }
                dict set group tables [::lagchar::arcs::merge_default $merged]
            } elseif {$kind eq "edges"} {
                set merged {}
                foreach id $ids {
                    set merged [dict merge $merged [dict get $tables $id]]
                }
                dict set group tables $merged
            } else {
                dict set group tables [dict get $tables [lindex $ids 0]]
            }
            dict set group grid $grid
            lappend groups $group
        }
        set pins {}
        foreach deck [dict get $cell_plan capacitance] {
            set pins [dict merge $pins [::lagchar::measure::pin_capacitances \
                [dict get $results [dict get $deck job] values] [dict get $deck pins] \
                [dict get $deck timing] $capacitance_scale]]
        }
        dict set cells $cell [dict create pins $pins groups $groups]
    }
    return [list $cells $left_out]
}

# Cells whose model missed one of our own checks at a corner that signoff
# does not judge, each with its reason, from the corner's cells_left_out
proc ::lagchar::characterise::cells_left_out {corner} {
    if {![dict exists $corner cells_left_out]} {
        return {}
    }
    set rules [dict get $corner cells_left_out]
    if {[catch {dict size $rules}]} {
        ::lagchar::fail "config: cells_left_out of corner [dict get $corner name] is not cell and reason pairs"
    }
    return $rules
}

# Timing groups whose model missed one of our own checks are left out of the
# written library, each with the reason the corner gives
proc ::lagchar::characterise::leave_out_groups {corner cells} {
    set rules [expr {[dict exists $corner groups_left_out] ? [dict get $corner groups_left_out] : {}}]
    set dropped {}
    dict for {cell data} $cells {
        set kept {}
        foreach group [dict get $data groups] {
            set reason ""
            foreach rule $rules {
                lassign $rule rule_cell output related timing_type why
                if {$rule_cell eq $cell && $output eq [dict get $group output]
                        && $related eq [dict get $group related] && $timing_type eq [dict get $group timing_type]} {
                    set reason $why
                }
            }
            if {$reason eq ""} {
                lappend kept $group
            } else {
                lappend dropped [list $cell [dict get $group output] [dict get $group related] \
                    [dict get $group timing_type] $reason]
            }
        }
        dict set cells $cell groups $kept
    }
    return [list $cells $dropped]
}

# Settings and kit template of a corner with the off-grid check's added
# points, its netlists and its stress records written
proc ::lagchar::characterise::prepare {config name build added} {
    set corner [corner_settings $config $name $build]
    dict set corner refine [concat [dict get $corner refine] [dict get $added refine]]
    set template [template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    netlists $corner $build
    set corner [stress $corner $template $build]
    set corner [constant_speed_supply $corner $build]
    return [list $corner $template]
}

# The supply of a constant-speed corner: the one at which the ring under the
# corner's bias runs at its fresh period at the nominal supply. The
# bisection's record is written to build/constant_speed/CORNER.tcl, and the
# corner takes its supply.
proc ::lagchar::characterise::constant_speed_supply {corner build} {
    if {![dict exists $corner constant_speed]} {
        return $corner
    }
    set nominal $corner
    dict set nominal vdd [dict get $corner nominal_vdd]
    set result [::lagchar::ring::constant_speed $nominal $build [dict get $corner rbb]]

    # The decks print a supply to 1 uV, so the corner takes it as simulated
    dict set result supply [format %.6f [dict get $result supply]]
    set name [dict get $corner name]
    set record [dict merge [dict create corner $name commit [::lagchar::commit_label]] $result]
    set path [file join $build constant_speed $name.tcl]
    ::lagchar::write_record $path "supply bisection of $name" $record
    set supply [dict get $result supply]
    dict set corner vdd $supply
    dict set corner vpb [expr {$supply + [dict get $corner rbb]}]
    return $corner
}

# What a corner builds: its settings and kit template with the points that
# the off-grid check added, the cells that our own checks left out of it
# (skipped), its decks and their plan, the enable check's decks and plan,
# and the folder of its library. The enable check's decks lead the pool
# run, long ones first, so that the short capacitance decks fill its tail.
proc ::lagchar::characterise::corner_plan {config name build added} {
    lassign [prepare $config $name $build $added] corner template
    set sizing [dict get $config sizing]

    # A cell that one of our own checks left out of this corner is not built
    set skipped {}
    set built {}
    dict for {cell reason} [cells_left_out $corner] {
        if {$cell in [dict get $corner cells]} {
            dict set skipped $cell $reason
        }
    }
    foreach cell [dict get $corner cells] {
        if {![dict exists $skipped $cell]} {
            lappend built $cell
        }
    }
    dict set corner cells $built

    lassign [jobs $template $corner $sizing] jobs plan
    set folder [expr {[dict exists $corner left_out] ? "left_out" : "lib"}]
    set enable_jobs {}
    set enable_plan {}
    if {$folder eq "lib"} {
        lassign [::lagchar::enable::jobs $template $corner $sizing $built] enable_jobs enable_plan
    }
    return [dict create corner $corner template $template skipped $skipped jobs $jobs plan $plan \
        enable_jobs $enable_jobs enable_plan $enable_plan folder $folder]
}

# What a corner's plan depends on besides the files it writes
proc ::lagchar::characterise::plan_key {config name build added} {
    return [list $name [file normalize $build] $added [dict get $config corners $name] [dict get $config sizing]]
}

# The plan of a corner that the prefetch of this run made, taken once, or
# else a new one. The prefetch has written its netlists and records then.
proc ::lagchar::characterise::prefetched_plan {config name build added} {
    variable prefetched
    set key [plan_key $config $name $build $added]
    if {[dict exists $prefetched $key]} {
        set planned [dict get $prefetched $key]
        dict unset prefetched $key
        return $planned
    }
    return [corner_plan $config $name $build $added]
}

# Whole corner. Returns a summary dict for the run report, and the corner's
# settings and kit template under "settings" and "template". Points added and cells left out by the off-grid
# check come in added, or else from its last record in the build folder.
proc ::lagchar::characterise::corner {config name build {added ""}} {
    set started [clock milliseconds]
    if {$added eq ""} {
        set added [::lagchar::offgrid::recorded $build $name]
    }
    set planned [prefetched_plan $config $name $build $added]
    dict with planned {}
    set sizing [dict get $config sizing]
    set garbled_before [dict get $::lagchar::cache::counts garbled]
    set results [::lagchar::pool::run [concat $enable_jobs $jobs] -build $build]
    set failed_decks {}
    foreach job $jobs {
        if {[dict get $results [dict get $job name] status] ne "ok"} {
            lappend failed_decks [dict get $job name]
        }
    }
    lassign [assemble $template $corner $plan $results] cells left_out
    lassign [leave_out_groups $corner $cells] cells arcs_left_out
    dict for {cell reason} $skipped {
        dict lappend left_out $cell $reason
    }
    dict for {cell reason} [dict get $added left_out] {
        if {[dict exists $cells $cell]} {
            dict unset cells $cell
            dict lappend left_out $cell $reason
        }
    }

    # A corner that missed its kit median is still built, so that its decks
    # keep running, but its library goes beside the release ones.
    set library [file join $build $folder $name.lib]
    if {[dict size $cells]} {
        ::lagchar::liberty::write $library $template $corner $cells
    } else {
        file delete $library
    }

    # An enable group that misses the enable check is left out, and the
    # library is written again without it
    set enable ""
    if {$folder eq "lib" && [dict size $cells]} {
        set enable [::lagchar::enable::corner $template $corner $sizing [dict keys $cells] $library $build \
            [dict create plan $enable_plan results $results]]
        if {[llength [dict get $enable left_out]]} {
            lassign [leave_out_groups [dict create groups_left_out [dict get $enable left_out]] $cells] \
                cells enable_left_out
            lappend arcs_left_out {*}$enable_left_out
            ::lagchar::liberty::write $library $template $corner $cells
        }
    }

    # small sample that signoff compares with its committed copy
    if {[dict exists $corner sample]} {
        set sample {}
        foreach cell [dict get $corner sample] {
            if {[dict exists $cells $cell]} {
                dict set sample $cell [dict get $cells $cell]
            }
        }
        set path [file join $build liberty $name.lib]
        if {[dict size $sample]} {
            ::lagchar::liberty::write $path $template $corner $sample
        } else {
            file delete $path
        }
    }

    set cpu {}
    set deck_wall {}
    set decks_per_cell {}
    set cached 0
    foreach job $jobs {
        set name_here [dict get $job name]
        set cell [lindex [split $name_here /] 0]
        set result [dict get $results $name_here]
        # A cached deck comes back from the pool without a CPU or wall time,
        # as it ran no ngspice, unless the prefetch of this run ran it
        set this_run [expr {[dict exists $result this_run] && [dict get $result this_run]}]
        set deck_cpu [dict get $result [expr {$this_run ? "run_cpu_seconds" : "cpu_seconds"}]]
        dict set cpu $cell [expr {([dict exists $cpu $cell] ? [dict get $cpu $cell] : 0) + $deck_cpu}]
        set wall [expr {$this_run ? [dict get $result run_wall_seconds] \
            : [dict exists $result wall_seconds] ? [dict get $result wall_seconds] : 0}]
        dict set deck_wall $cell [expr {([dict exists $deck_wall $cell] ? [dict get $deck_wall $cell] : 0) + $wall}]
        dict incr decks_per_cell $cell
        incr cached [expr {[dict get $result cached] && !$this_run}]
    }
    set summary [dict create corner $name library $library \
        corner_left_out [expr {[dict exists $corner left_out] ? [dict get $corner left_out] : ""}] \
        cells_written [dict keys $cells] left_out $left_out \
        decks [llength $jobs] cache_hits $cached cache_misses [expr {[llength $jobs] - $cached}] \
        cache_garbled [expr {[dict get $::lagchar::cache::counts garbled] - $garbled_before}] \
        failed_decks $failed_decks \
        arcs_left_out $arcs_left_out \
        enable_groups [expr {$enable eq "" ? {} : [dict get $enable groups]}] \
        decks_per_cell $decks_per_cell cpu_seconds $cpu deck_wall_seconds $deck_wall \
        wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::lagchar::write_atomic [file join $build report $name.summary] $summary
    dict set summary settings $corner
    dict set summary template $template
    return $summary
}

# Signoff configuration of a constant-speed corner from its bisection record.
# The corner is a result, so the locked limits file holds none.
proc ::lagchar::characterise::constant_speed_config {record} {
    foreach field {corner process temp rbb supply commit} {
        if {![dict exists $record $field]} {
            ::lagchar::fail "constant speed: the bisection record has no $field"
        }
    }
    set name [dict get $record corner]
    set lines [list \
        "# Generated by signoff/constant_speed.tcl from the supply bisection of $name in the run of\
            [dict get $record commit]; edit the generator, not this file" \
        "include = \"signoff/constant_speed.limits.toml\"" \
        "" \
        "\[library\]" \
        "netlist = \"build/netlists/{corner}/{cell}.spice\"" \
        "" \
        "\[\[corner\]\]" \
        "name = \"$name\"" \
        "process = \"[dict get $record process]\"" \
        "vdd = [::lagchar::liberty::plain [dict get $record supply]]" \
        "temp = [::lagchar::liberty::plain [dict get $record temp]]" \
        "params = {rbb = [::lagchar::liberty::plain [dict get $record rbb]]}" \
        "unlike_kit = \"reverse body bias of [::lagchar::liberty::plain [dict get $record rbb]] V at the supply\
            that gives the 11-stage nor2_1 ring its fresh period\"" \
        "lib = \[\"build/lib/$name.lib\"\]"]
    return "[join $lines \n]\n"
}

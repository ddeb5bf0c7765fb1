#!/usr/bin/env tclsh
# Writes reports/aged.md: delay of the NBTI-aged corners against their fresh base

namespace eval ::aged {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable first_slew 10e-12
}
lappend auto_path [file join $::aged::root lib]
package require lagchar

proc ::aged::stop {message} {
    return -code error -errorcode {AGED} $message
}

# Stress record

# Profile and devices of build/stress/CORNER/CELL.tcl, checked field by field
proc ::aged::read_record {path} {
    if {![file exists $path]} {
        stop "stress record $path is missing"
    }
    if {[catch {::lagchar::file_variables $path {profile devices}} values]} {
        stop "stress record $path: [::lagchar::stress::shown $values]"
    }
    lassign $values profile devices

    if {[catch {::lagchar::stress::check_profile $profile "stress record $path"} profile]} {
        stop $profile
    }
    if {[catch {dict size $devices} size] || $size == 0 || 2 * $size != [llength $devices]} {
        stop "stress record $path: devices is not a dict of device records"
    }
    dict for {name entry} $devices {
        set where "stress record $path: $name"
        if {[catch {dict size $entry} size] || 2 * $size != [llength $entry]} {
            stop "$where is not a dict"
        }
        foreach key {model stressed dvt} {
            if {![dict exists $entry $key]} {
                stop "$where has no $key"
            }
        }
        set stressed [dict get $entry stressed]
        set dvt [dict get $entry dvt]
        if {$stressed ni {0 1}} {
            stop "$where: stressed is [::lagchar::stress::shown $stressed], not 0 or 1"
        }
        if {![::lagchar::finite $dvt]} {
            stop "$where: dvt is not a number ([::lagchar::stress::shown $dvt])"
        }
        if {!$stressed} {
            if {$dvt != 0} {
                stop "$where is unstressed with a dvt of $dvt V"
            }
            continue
        }
        if {![string match *pfet* [dict get $entry model]]} {
            stop "$where is a stressed [dict get $entry model]"
        }
        if {$dvt <= 0} {
            stop "$where is stressed with a dvt of $dvt V"
        }
        foreach key {vgs vsb threshold} {
            if {![dict exists $entry $key] || ![::lagchar::finite [dict get $entry $key]]} {
                stop "$where has no number for $key"
            }
        }
        if {![dict exists $entry state] || [catch {dict size [dict get $entry state]} size]
                || 2 * $size != [llength [dict get $entry state]]} {
            stop "$where has no state of pin values"
        }
    }
    return [dict create profile $profile devices $devices]
}

# Stressed pfets in netlist order, and the count of pfets left unstressed
proc ::aged::stress_summary {devices} {
    set stressed {}
    set unstressed 0
    dict for {name entry} $devices {
        if {[dict get $entry stressed]} {
            lappend stressed [dict create device $name dvt [dict get $entry dvt] \
                vgs [expr {abs([dict get $entry vgs])}] threshold [dict get $entry threshold] \
                state [dict get $entry state]]
        } elseif {[string match *pfet* [dict get $entry model]]} {
            incr unstressed
        }
    }
    return [dict create stressed $stressed unstressed $unstressed]
}

# Two profiles are the same when every key holds the same value
proc ::aged::same_profile {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {key value} $first {
        set other [dict get $second $key]
        if {[::lagchar::finite $value] && [::lagchar::finite $other]} {
            if {$value != $other} {
                return 0
            }
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

# Measurement

proc ::aged::check_first_slew {index_1 time_scale what} {
    variable first_slew
    set slew [expr {[lindex $index_1 0] * $time_scale}]
    if {![::lagchar::finite $slew] || abs($slew - $first_slew) > 1e-6 * $first_slew} {
        stop "$what: the first slew is [lindex $index_1 0] in units of $time_scale s, not 0.01 ns"
    }
}

# Aged against fresh at one point, in seconds and percent of the fresh value
proc ::aged::change {fresh aged} {
    foreach value [list $fresh $aged] {
        if {![::lagchar::finite $value]} {
            stop "change: \"$value\" is not a number"
        }
    }
    if {$fresh <= 0} {
        stop "change: fresh value $fresh is not positive"
    }
    set difference [expr {$aged - $fresh}]
    return [dict create fresh $fresh aged $aged change $difference percent [expr {100.0 * $difference / $fresh}]]
}

# Delay and, where the deck measures it, slew of every output edge at one
# point of a deck's values
proc ::aged::point_values {values spec point what} {
    set result {}
    foreach {edge quantities} $spec {
        foreach quantity {delay slew} {
            if {$quantity ni $quantities} {
                continue
            }
            set key ${point}_${quantity}_$edge
            if {![dict exists $values $key]} {
                stop "$what: no $key"
            }
            dict set result $edge $quantity [dict get $values $key]
        }
    }
    return $result
}

# Plan and results of one corner through the pool. An aged corner gets its
# shifts first, so its decks carry them and match the ones the run cached.
proc ::aged::corner_run {config build name} {
    set corner [::lagchar::characterise::corner_settings $config $name $build]
    set template [::lagchar::characterise::template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    ::lagchar::characterise::netlists $corner $build
    set operating {}
    if {[dict exists $corner stress]} {
        set corner [::lagchar::characterise::stress $corner $template $build]
        # The pool keeps the counts of its last run, which was the stress decks.
        set operating $::lagchar::pool::state(counts)
    }
    lassign [::lagchar::characterise::jobs $template $corner [dict get $config sizing]] jobs plan
    set results [::lagchar::pool::run $jobs -build $build]
    set cached 0
    dict for {job result} $results {
        incr cached [dict get $result cached]
    }
    return [dict create corner $corner template $template plan $plan results $results \
        decks [llength $jobs] cached $cached operating $operating]
}

proc ::aged::job_values {run job what} {
    set result [dict get $run results $job]
    if {[dict get $result status] ne "ok"} {
        stop "$what: [dict get $result reason]"
    }
    return [dict get $result values]
}

# Every arc deck of the aged corner against the same deck of its base, at the
# first slew and the largest load
proc ::aged::compare {fresh aged} {
    set name [dict get $aged corner name]
    set base [dict get $fresh corner name]
    set rows {}
    dict for {cell cell_plan} [dict get $aged plan] {
        if {![dict exists $fresh plan $cell]} {
            stop "$name builds $cell, which $base does not"
        }
        dict for {id arc_plan} [dict get $cell_plan arcs] {
            set what "$cell $id"
            if {![dict exists $fresh plan $cell arcs $id]} {
                stop "$what: no such arc at $base"
            }
            set arc [dict get $arc_plan arc]
            set grids {}
            foreach run [list $fresh $aged] {
                set grid [::lagchar::characterise::arc_grid [dict get $run template] [dict get $run corner] $arc]
                set time_scale [::lagchar::deck::time_scale [dict get $run template]]
                check_first_slew [dict get $grid index_1] $time_scale "$what at [dict get $run corner name]"
                lappend grids $grid
            }
            if {[lindex $grids 0] ne [lindex $grids 1]} {
                stop "$what: the grids of $name and $base differ"
            }
            set load [expr {[lindex [dict get $grid index_2] end] \
                * [::lagchar::deck::capacitance_scale [dict get $aged template]]}]
            set point p0_[expr {[llength [dict get $grid index_2]] - 1}]
            set spec [::lagchar::measure::deck_spec $arc]
            set before [point_values [job_values $fresh [dict get $fresh plan $cell arcs $id job] "$what at $base"] \
                $spec $point "$what at $base"]
            set after [point_values [job_values $aged [dict get $arc_plan job] "$what at $name"] \
                $spec $point "$what at $name"]
            foreach {edge quantities} $spec {
                set row [dict create cell $cell arc $id side [dict get $arc side] output [dict get $arc output] \
                    timing_type [dict get $arc timing_type] edge $edge load $load \
                    delay [change [dict get $before $edge delay] [dict get $after $edge delay]]]
                if {[dict exists $before $edge slew]} {
                    dict set row slew [change [dict get $before $edge slew] [dict get $after $edge slew]]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# Report text

proc ::aged::picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ::aged::signed_picoseconds {seconds} {
    return [format %+.2f [expr {$seconds * 1e12}]]
}

proc ::aged::millivolts {volts} {
    return [format %.1f [expr {$volts * 1e3}]]
}

proc ::aged::pin_values {state} {
    if {![dict size $state]} {
        return "none"
    }
    set words {}
    dict for {pin value} $state {
        lappend words $pin=$value
    }
    return [join $words " "]
}

proc ::aged::count_text {count noun} {
    switch -- $count {
        0 { return "no $noun is" }
        1 { return "1 $noun is" }
    }
    return "$count ${noun}s are"
}

proc ::aged::short_cell {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

proc ::aged::profile_text {profile} {
    if {[dict exists $profile time_years]} {
        set time "[format %g [dict get $profile time_years]] years"
    } else {
        set time "[format %g [dict get $profile time_s]] s"
    }
    set n [dict get $profile n]
    set n_text [format %.4g $n]
    if {abs($n - 1.0 / 6) < 1e-12} {
        append n_text " (1/6)"
    }
    if {[dict get $profile state] eq "all"} {
        set state "every input state, each pfet taking the largest shift over the states that stress it"
    } else {
        set state "the input states [dict get $profile state]"
    }
    return "A = [dict get $profile A], gamma = [dict get $profile gamma], Ea = [dict get $profile Ea] eV,\
        n = $n_text, $time at [format %g [dict get $profile temperature_c]] C on a supply of\
        [format %g [dict get $profile vdd]] V with a body bias (rbb) of [format %g [dict get $profile rbb]] V,\
        over $state"
}

proc ::aged::cell_lines {cell summary rows} {
    set stressed [dict get $summary stressed]
    set lines [list "### $cell" ""]
    set unstressed [dict get $summary unstressed]
    lappend lines "[count_text [llength $stressed] pfet] stressed and [count_text $unstressed pfet] left unstressed." ""
    if {[llength $stressed]} {
        lappend lines "| device | dVt (mV) | \\|Vgs\\| (V) | \\|Vth\\| (V) | state of the largest shift |"
        lappend lines "|---|---|---|---|---|"
        foreach device $stressed {
            lappend lines [format "| %s | %s | %.3f | %.3f | %s |" [dict get $device device] \
                [millivolts [dict get $device dvt]] [dict get $device vgs] [dict get $device threshold] \
                [pin_values [dict get $device state]]]
        }
        lappend lines ""
    }

    set loads {}
    foreach row $rows {
        dict set loads [dict get $row output] [dict get $row load]
    }
    set load_words {}
    dict for {output load} $loads {
        lappend load_words "[format %.4g [expr {$load * 1e12}]] pF on $output"
    }
    lappend lines "Largest load [join $load_words " and "]. Delays and slews in ps." ""
    lappend lines "| arc | side | output edge | fresh delay | aged delay | change | change (%) | fresh slew | aged slew |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set delay [dict get $row delay]
        set slews {"" ""}
        if {[dict exists $row slew]} {
            set slews [list [picoseconds [dict get $row slew fresh]] [picoseconds [dict get $row slew aged]]]
        }
        lappend lines [format "| `%s` | %s | %s | %s | %s | %s | %+.2f | %s | %s |" \
            [dict get $row arc] [pin_values [dict get $row side]] [dict get $row edge] \
            [picoseconds [dict get $delay fresh]] [picoseconds [dict get $delay aged]] \
            [signed_picoseconds [dict get $delay change]] [dict get $delay percent] {*}$slews]
    }
    lappend lines ""
    return $lines
}

# Rows with the largest and smallest delay change in percent
proc ::aged::extremes {rows} {
    set sorted [lsort -real -index 1 [lmap row $rows {list $row [dict get $row delay percent]}]]
    return [list [lindex $sorted end 0] [lindex $sorted 0 0]]
}

proc ::aged::row_text {row} {
    set delay [dict get $row delay]
    return [format "%+.2f%% (%s ps, %s to %s ps) on the %s of %s \`%s\`" [dict get $delay percent] \
        [signed_picoseconds [dict get $delay change]] [picoseconds [dict get $delay fresh]] \
        [picoseconds [dict get $delay aged]] [dict get $row edge] [short_cell [dict get $row cell]] \
        [dict get $row arc]]
}

proc ::aged::cache_text {cached decks} {
    if {$cached == $decks} {
        return "The values are ngspice results that the pool served from the cache of that build, where all\
            $decks decks were found, so no deck ran for this report."
    }
    return "The values are ngspice results read through the pool. $cached of the $decks decks were found in the\
        cache of that build and the pool ran the other [expr {$decks - $cached}] for this report, so every value\
        is ngspice's either way."
}

proc ::aged::operating_text {counts} {
    set total [expr {[dict get $counts done] + [dict get $counts cached] + [dict get $counts failed]}]
    return "$total operating-point decks, [dict get $counts cached] of them from the cache"
}

proc ::aged::corner_lines {facts} {
    set name [dict get $facts name]
    set lines [list "## $name" ""]
    lappend lines "The base is [dict get $facts base]. Of its [dict get $facts fresh decks] decks\
        [dict get $facts fresh cached] came from the cache, and of the aged corner's\
        [dict get $facts aged decks] decks [dict get $facts aged cached] did. The stress records took\
        [operating_text [dict get $facts operating]]." ""
    lappend lines "| cell | stressed pfets | unstressed pfets | dVt (mV) |" "|---|---|---|---|"
    dict for {cell summary} [dict get $facts summaries] {
        set shifts [lmap device [dict get $summary stressed] {dict get $device dvt}]
        set range "none"
        if {[llength $shifts]} {
            set low [millivolts [tcl::mathfunc::min {*}$shifts]]
            set high [millivolts [tcl::mathfunc::max {*}$shifts]]
            set range [expr {$low eq $high ? $low : "$low to $high"}]
        }
        lappend lines "| [short_cell $cell] | [llength [dict get $summary stressed]] | [dict get $summary unstressed] |\
            $range |"
    }
    lappend lines ""
    dict for {cell summary} [dict get $facts summaries] {
        set cell_rows {}
        foreach row [dict get $facts rows] {
            if {[dict get $row cell] eq $cell} {
                lappend cell_rows $row
            }
        }
        lappend lines {*}[cell_lines $cell $summary $cell_rows]
    }
    return $lines
}

# One aged corner: its records, its base and both runs
proc ::aged::measure {config build name} {
    if {![dict exists $config corners $name stress]} {
        stop "corner $name has no stress profile"
    }
    set base [dict get $config corners $name base]
    if {![dict exists $config corners $base]} {
        stop "corner $name has base $base, which is not a corner of the config"
    }
    set fresh [corner_run $config $build $base]
    set aged [corner_run $config $build $name]

    set path [dict get $aged corner stress]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $::lagchar::root $path]
    }
    set profile [::lagchar::stress::load_profile $path]
    set summaries {}
    foreach cell [dict get $aged corner cells] {
        set record_path [file join $build stress $name $cell.tcl]
        set record [read_record $record_path]
        if {![same_profile [dict get $record profile] $profile]} {
            stop "stress record $record_path was written for another profile than [dict get $aged corner stress]"
        }
        set shifts [::lagchar::stress::shifts [dict get $record devices]]
        set used [expr {[dict exists $aged corner shifts $cell] ? [dict get $aged corner shifts $cell] : {}}]
        if {[lsort [dict keys $shifts]] ne [lsort [dict keys $used]]} {
            stop "stress record $record_path stresses [dict keys $shifts], the decks [dict keys $used]"
        }
        dict for {device shift} $shifts {
            if {$shift != [dict get $used $device]} {
                stop "stress record $record_path gives $device $shift V, the decks [dict get $used $device] V"
            }
        }
        dict set summaries $cell [stress_summary [dict get $record devices]]
    }

    set rows [compare $fresh $aged]
    if {![llength $rows]} {
        stop "$name has no arc decks"
    }
    return [dict create name $name base $base stress [dict get $aged corner stress] profile $profile \
        summaries $summaries rows $rows \
        fresh [dict create decks [dict get $fresh decks] cached [dict get $fresh cached]] \
        aged [dict create decks [dict get $aged decks] cached [dict get $aged cached]] \
        operating [dict get $aged operating]]
}

proc ::aged::main {arguments} {
    variable root
    set build [file join $root build]
    set output [file join $root reports aged.md]
    set corners {}
    if {[llength $arguments] % 2} {
        stop "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -build { set build [file normalize $value] }
            -output { set output [file normalize $value] }
            -corner { lappend corners $value }
            default { stop "unknown option $option" }
        }
    }
    if {![llength $corners]} {
        stop "no corner given (-corner NAME)"
    }
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]

    set commit [::lagchar::commit_label]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set measured [lmap name $corners {measure $config $build $name}]

    # one sentence per distinct profile
    set profiles {}
    foreach facts $measured {
        set key [list [dict get $facts stress] [dict get $facts profile]]
        dict lappend profiles $key [dict get $facts name]
    }
    set profile_words {}
    dict for {key names} $profiles {
        lassign $key stress profile
        lappend profile_words "The shifts of [join $names " and "] come from the profile in \`$stress\`:\
            [profile_text $profile]."
    }
    set fresh_decks 0
    set fresh_cached 0
    set aged_decks 0
    set aged_cached 0
    foreach facts $measured {
        incr fresh_decks [dict get $facts fresh decks]
        incr fresh_cached [dict get $facts fresh cached]
        incr aged_decks [dict get $facts aged decks]
        incr aged_cached [dict get $facts aged cached]
        puts "[dict get $facts name]: [dict get $facts fresh cached] of [dict get $facts fresh decks] fresh decks\
            and [dict get $facts aged cached] of [dict get $facts aged decks] aged decks cached,\
            stress decks [dict get $facts operating]"
    }

    set lines [list "# NBTI-aged delay against the fresh corners" ""]
    lappend lines "Written by \`reports/aged.tcl\` on $date from commit $commit, with the build folder\
        \`[file tail $build]\`. An aged corner runs the same decks as its fresh base, with the threshold shift\
        of every stressed pfet added on the cell's X line. [join $profile_words " "] [cache_text\
        [expr {$fresh_cached + $aged_cached}] [expr {$fresh_decks + $aged_decks}]]" ""
    lappend lines "Each arc is compared at the first slew of its grid (10 ps) and its largest load. The change is\
        the aged value less the fresh one, and the percentage is taken of the fresh delay. Capacitance decks\
        are left out, and disable decks measure no slew." ""
    foreach facts $measured {
        lappend lines {*}[corner_lines $facts]
    }

    lappend lines "## Largest and smallest change" ""
    foreach facts $measured {
        lassign [extremes [dict get $facts rows]] largest smallest
        lappend lines "At [dict get $facts name] the largest delay change is [row_text $largest] and the\
            smallest is [row_text $smallest]." ""
    }
    ::lagchar::write_atomic $output "[join [lrange $lines 0 end-1] \n]\n"
    puts "wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {::aged::main $argv} message]} {
        puts stderr "aged: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Writes reports/disable.md: the ebufn_2 disable delay against the level at which Z is held

namespace eval ::disable {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sky130_fd_sc_hd__ebufn_2
    variable holds {0.1 0.2 0.5 0.6}
    variable compared {0.5 0.6}
}
lappend auto_path [file join $::disable::root lib]
package require lagchar

proc ::disable::stop {message} {
    return -code error -errorcode {DISABLE} $message
}

proc ::disable::percent {hold} {
    return [format %.0f%% [expr {100.0 * $hold}]]
}

# Every slew row at the smallest load for each hold, run through the pool
proc ::disable::measure {config build name} {
    variable cell
    variable holds
    set corner [::lagchar::characterise::corner_settings $config $name $build]
    if {$cell ni [dict get $corner cells]} {
        stop "corner $name does not build $cell"
    }
    set template [::lagchar::characterise::template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    set sizing [dict get $config sizing]
    lassign [::lagchar::characterise::jobs $template $corner $sizing] jobs plan

    set jobs {}
    set arcs {}
    dict for {id arc_plan} [dict get $plan $cell arcs] {
        set arc [dict get $arc_plan arc]
        if {[dict get $arc timing_type] ne "three_state_disable"} {
            continue
        }
        set grid [::lagchar::characterise::arc_grid $template $corner $arc]
        set rows [lsearch -all [dict get $grid index_1] *]
        foreach hold $holds {
            lappend jobs [::lagchar::characterise::disable_job $template $corner $sizing $arc $rows 0 $hold 1 \
                $cell/$id/hold$hold]
        }
        dict set arcs $id [dict create edge [dict get $arc edge] slews [dict get $grid index_1]]
    }
    if {[dict size $arcs] != 2} {
        stop "$cell at $name has [dict size $arcs] disable arcs, not 2"
    }
    set results [::lagchar::pool::run $jobs -build $build]

    set measured {}
    dict for {id facts} $arcs {
        set edge [dict get $facts edge]
        foreach hold $holds {
            set result [dict get $results $cell/$id/hold$hold]
            if {[dict get $result status] ne "ok"} {
                stop "$id at $name held at [percent $hold]: [dict get $result reason]"
            }
            set row 0
            foreach slew [dict get $facts slews] {
                set key p${row}_0_delay_$edge
                if {![dict exists $result values $key]} {
                    stop "$id at $name held at [percent $hold]: no $key"
                }
                dict set facts delay $hold $row [dict get $result values $key]
                incr row
            }
        }
        dict set measured $id $facts
    }
    return [dict create time_unit [::lagchar::deck::time_scale $template] arcs $measured]
}

proc ::disable::corner_lines {name measured} {
    variable holds
    variable compared
    lassign $compared base other
    set unit [dict get $measured time_unit]
    set lines [list "## $name" ""]
    dict for {id facts} [dict get $measured arcs] {
        # a disable from 0 is the output's rise to Z
        set level [expr {[dict get $facts edge] eq "rise" ? 0 : 1}]
        lappend lines "Disable from $level (\`$id\`), smallest load. Delays in ps." ""
        set header "| slew (ns) |"
        set rule "|---|"
        foreach hold $holds {
            append header " [percent $hold] |"
            append rule "---|"
        }
        append header " [percent $other] against [percent $base] (ps) | (%) | within 2% or 2 ps |"
        append rule "---|---|---|"
        lappend lines $header $rule
        set row 0
        foreach slew [dict get $facts slews] {
            set line "| [format %.4g [expr {$slew * $unit * 1e9}]] |"
            foreach hold $holds {
                append line [format " %.2f |" [expr {[dict get $facts delay $hold $row] * 1e12}]]
            }
            set reference [dict get $facts delay $base $row]
            set change [expr {[dict get $facts delay $other $row] - $reference}]
            set allowed [expr {max(0.02 * abs($reference), 2e-12)}]
            append line [format " %+.2f | %+.1f | %s |" [expr {$change * 1e12}] \
                [expr {100.0 * $change / abs($reference)}] [expr {abs($change) <= $allowed ? "yes" : "no"}]]
            lappend lines $line
            incr row
        }
        lappend lines ""
    }
    return $lines
}

proc ::disable::main {arguments} {
    variable root
    set build [file join $root build]
    set output [file join $root reports disable.md]
    set corners {}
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
    set lines [list "# Disable delay against the hold level" ""]
    lappend lines "Written by \`reports/disable.tcl\` from its own ngspice runs of $date on commit $commit,\
        with the extracted netlists in \`[file tail $build]\`. Each row is one transient of the disable deck\
        with Z held at the given share of the swing from its driven rail, timed from the TE_B 50% point until\
        the current into the hold source has fallen to a tenth of its enabled value. The libraries hold Z at\
        half the swing." ""
    foreach name $corners {
        lappend lines {*}[corner_lines $name [measure $config $build $name]]
    }
    ::lagchar::write_atomic $output "[join $lines \n]\n"
    puts "wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {::disable::main $argv} message]} {
        puts stderr "disable: $message"
        exit 1
    }
}

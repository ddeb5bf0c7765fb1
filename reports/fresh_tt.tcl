#!/usr/bin/env tclsh
# Writes reports/fresh_tt.md from the results that make test leaves in build/

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set build [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build]}]
set corner tt_025C_1v80

proc read_file {path} {
    if {![file exists $path]} {
        puts stderr "fresh_tt: $path is missing (run make test first)"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set cold [read_file [file join $build test cold $corner.summary]]
set warm [read_file [file join $build report $corner.summary]]
set report [::json::json2dict [read_file [file join $build signoff lagchar report.json]]]
set signoff_log [split [string trim [read_file [file join $build test signoff.out]]] \n]
set flow [split [read_file [file join $build test flow.out]] \n]
set library [read_file [file join $build test cold lib $corner.lib]]
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
set date [clock format [file mtime [file join $build test signoff.out]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# timing groups per cell, from the written library
set groups {}
set cell ""
foreach line [split $library \n] {
    if {[regexp {^\s*cell \("([^"]+)"\)} $line -> cell]} {
        dict set groups $cell {}
    } elseif {[regexp {^\s*related_pin : "([^"]+)"} $line -> related]} {
        set current [list $related]
    } elseif {[regexp {^\s*timing_sense : "([^"]+)"} $line -> sense]} {
        lappend current $sense
    } elseif {[regexp {^\s*timing_type : "([^"]+)"} $line -> type]} {
        lappend current $type
        dict lappend groups $cell $current
    } elseif {[regexp {^\s*when : "([^"]+)"} $line -> when]} {
        set last [lindex [dict get $groups $cell] end]
        dict set groups $cell [lreplace [dict get $groups $cell] end end [list {*}$last "when $when"]]
    }
}

set lines {}
lappend lines "# Fresh tt_025C_1v80, first slice"
lappend lines ""
lappend lines "Written by \`reports/fresh_tt.tcl\` from the \`make test\` run of commit $commit on $date, on a machine with [exec nproc] cores and two ngspice workers."
lappend lines ""
lappend lines "## Cells and arcs"
lappend lines ""
lappend lines "| cell | timing groups | decks | ngspice CPU s |"
lappend lines "|---|---|---|---|"
dict for {cell cell_groups} $groups {
    set text {}
    foreach group $cell_groups {
        lappend text [join $group " "]
    }
    set cpu [dict get $cold cpu_seconds $cell]
    set decks [dict get $cold decks_per_cell $cell]
    lappend lines "| $cell | [join $text {; }] | $decks | [format %.1f $cpu] |"
}
lappend lines ""
lappend lines "Each cell has one delay deck per arc and side state and one pin capacitance deck."
lappend lines ""

lappend lines "## Run"
lappend lines ""
lappend lines "The decks of the cold run ran in its prefetch, before the corner's stage; the wall time is the stage's." ""
lappend lines "| run | decks | cache hits | cache misses | garbled entries | stage wall s |"
lappend lines "|---|---|---|---|---|---|"
foreach {name summary} [list "first, clean build/" $cold "second, warm cache" $warm] {
    lappend lines [format "| %s | %d | %d | %d | %d | %.1f |" $name [dict get $summary decks] \
        [dict get $summary cache_hits] [dict get $summary cache_misses] \
        [dict get $summary cache_garbled] [dict get $summary wall_seconds]]
}
lappend lines ""

lappend lines "## Signoff"
lappend lines ""
lappend lines "Verdict: \`[lindex $signoff_log end]\`"
lappend lines ""
lappend lines "| check | status | items |"
lappend lines "|---|---|---|"
dict for {check data} [dict get $report checks] {
    set items [expr {[dict exists $data items] ? [llength [dict get $data items]] : 0}]
    lappend lines "| $check | [dict get $data status] | $items |"
}
lappend lines ""
set median [dict get $report figures kit_median_error_${corner}_extracted_pct]
lappend lines [format "Kit median error at %s (signoff \`reference\`, extracted netlists): %.2f%%, against a limit of 10%%." \
    $corner $median]
lappend lines ""

set worst 0.0
foreach line $flow {
    if {[regexp {^convergence \S+ \S+ \S+: ([0-9.]+) ps} $line -> difference]} {
        set worst [expr {max($worst, $difference)}]
    }
}
lappend lines "## Own checks"
lappend lines ""
lappend lines [format "Convergence at the fastest grid point of every arc against a 0.5 ps step: worst difference %.4f ps (bound 0.05 ps)." $worst]
foreach line $flow {
    if {[regexp {^pin capacitance nor2_1 A (rise|fall): ([0-9.]+) pF built, ([0-9.]+) pF slow ramp, ([0-9.]+)%} \
            $line -> edge built slow error]} {
        lappend lines "" "nor2_1 A $edge capacitance: $built pF, and $slow pF with a ramp ten times slower, $error% apart (bound 2%)."
    }
}
set channel [open [file join $root reports fresh_tt.md] w]
puts $channel [join $lines \n]
close $channel

#!/usr/bin/env tclsh
# Writes reports/offgrid.md from the off-grid records of one or more build folders

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

proc point_text {point} {
    set percent [dict get $point error_pct]
    if {$percent ne ""} {
        set percent [format %+.2f $percent]
    }
    return [format "%s %s at %.4g ns, %.4g pF | %+.2f | %s | %.2f" [regsub {^\S+ } [dict get $point group] ""] \
        [dict get $point kind] [dict get $point slew] [dict get $point load] [dict get $point error_ps] \
        $percent [dict get $point allowed_ps]]
}

proc corner_lines {record} {
    set lines [list "## [dict get $record corner]" ""]
    set passes {}
    foreach pass [dict get $record passes] {
        lappend passes "[dict get $pass misses] of [dict get $pass points]"
    }
    lappend lines "[llength $passes] [expr {[llength $passes] == 1 ? "pass" : "passes"}], missed values per pass:\
        [join $passes {, }]." ""
    lappend lines "| cell | values | worst point | error (ps) | error (%) | bound (ps) | passes |" "|---|---|---|---|---|---|---|"
    foreach cell [dict get $record cells] {
        set points [lmap point [dict get $record points] {expr {[dict get $point cell] eq $cell ? $point : [continue]}}]
        if {![llength $points]} {
            lappend lines "| [::lagchar::short_name $cell] | 0 | left out | | | | no |"
            continue
        }
        set worst [::lagchar::offgrid::worst $points]
        lappend lines "| [::lagchar::short_name $cell] | [llength $points] | [point_text $worst] | [expr {[dict get $worst pass] ? "yes" : "no"}] |"
    }
    lappend lines ""
    dict for {pair axes} [dict get $record added] {
        dict for {axis values} $axes {
            lappend lines "Added to [::lagchar::short_name [lindex $pair 0]] [lindex $pair 2] to [lindex $pair 1]:\
                [expr {$axis eq "index_1" ? "slews" : "loads"}] [join [lmap value $values {format %.5g $value}] {, }]\
                [expr {$axis eq "index_1" ? "ns" : "pF"}]." ""
        }
    }
    dict for {cell point} [dict get $record left_out] {
        lappend lines "[::lagchar::short_name $cell] is left out: [::lagchar::offgrid::shown_point $point]." ""
    }
    return $lines
}

try {
    set options [::lagchar::report_options $argv [file join $root reports offgrid.md]]
    set records [::lagchar::stage_records [dict get $options builds] offgrid {corner commit cells added left_out passes points}]
} trap {LAGCHAR} {message} {
    puts stderr "offgrid report: $message"
    exit 1
}
set output [dict get $options output]

set lines [list "# Tables between their grid points" ""]
lappend lines "Written by `reports/offgrid.tcl` from the records of `bin/lagchar offgrid` at commit\
    [join [lsort -unique [lmap record $records {dict get $record commit}]] {, }]. For every arc of every cell the\
    sweep runs the arc's own deck at the log midpoint of every grid interval in both axes, the last interval\
    included, and compares each delay and slew with OpenSTA's bilinear interpolation of the written table. A point\
    passes within 5% of the direct value or 2 ps, whichever is larger. A when group is judged against its own side\
    state and a default group against the slowest side state at each point. A miss adds a row or column to its pin\
    pair's grid at the midpoint that most missed points share, at most two on each axis, and the corner is built\
    and judged again. The error is the table's value less the direct one, at each cell's point that used most of\
    its bound." ""
# Points of the shared lists, each with its reason
set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
lappend lines "## Points added to the kit grids" "" \
    "Every corner takes the list of its base from `config/corners.tcl`, so each corner on one base has the same grids." "" \
    "| base | cell | pins | axis | added | reason |" "|---|---|---|---|---|---|"
foreach base [lsort -unique [lmap corner [dict values [dict get $config corners]] {dict get $corner base}]] {
    foreach refinement [dict get $config corners $base refine] {
        lassign $refinement cell pin related axis values reason
        lappend lines "| $base | [::lagchar::short_name $cell] | $related to $pin | [expr {$axis eq "index_1" ? "slew (ns)" : "load (pF)"}] |\
            [join [lmap value $values {format %.5g $value}] {, }] | [regsub -all {\s+} $reason " "] |"
    }
}
lappend lines ""
foreach record $records {
    lappend lines {*}[corner_lines $record]
}
::lagchar::write_atomic $output [join $lines \n]
puts "offgrid report: wrote $output"

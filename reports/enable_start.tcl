#!/usr/bin/env tclsh
# Writes reports/enable_start.md from the records of bin/lagchar enable_start

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

proc picoseconds {value unit} {
    return [expr {$value * $unit * 1e12}]
}

proc table_lines {facts kind unit} {
    set loads [dict get $facts grid index_2]
    set lines [list "| slew (ns) by load (pF) | [join [lmap load $loads {format %.4g $load}] { | }] |" \
        "|---|[string repeat ---| [llength $loads]]"]
    set row 0
    foreach slew [dict get $facts grid index_1] {
        set cells {}
        foreach bus [lindex [dict get $facts bus $kind] $row] idle [lindex [dict get $facts idle $kind] $row] {
            lappend cells [format "%.1f / %+.1f" [picoseconds $bus $unit] [picoseconds [expr {$idle - $bus}] $unit]]
        }
        lappend lines "| [format %.4g $slew] | [join $cells { | }] |"
        incr row
    }
    return $lines
}

try {
    set options [::lagchar::report_options $argv [file join $root reports enable_start.md]]
    set records [::lagchar::stage_records [dict get $options builds] enable_start {corner commit time_unit arcs}]
} trap {LAGCHAR} {message} {
    puts stderr "enable start report: $message"
    exit 1
}
set output [dict get $options output]

set lines [list "# Enable from a bus turnaround and from idle" ""]
lappend lines "Written by `reports/enable_start.tcl` from the records of `bin/lagchar enable_start` at commit\
    [join [lsort -unique [lmap record $records {dict get $record commit}]] {, }]. The written enable tables start\
    after a bus turnaround, as signoff's reference does: the disabled output is pulled to the opposite rail for\
    1.5 ns, or the settle window of its load where that is longer, and released, and the enable ramp starts 40 ps\
    plus half its length later. The idle start is the DC state of a driver disabled for long, with the output held at the opposite\
    rail. Each entry gives the table value of the bus start and the idle value less it, in ps." ""
lappend lines "| corner | arc | table | largest idle less bus (ps) | (%) | at slew (ns) | load (pF) |" \
    "|---|---|---|---|---|---|---|"
foreach record $records {
    dict for {key facts} [dict get $record arcs] {
        dict for {kind point} [dict get $facts largest] {
            set share [dict get $point share]
            if {$share ne ""} {
                set share [format %+.1f [expr {100.0 * $share}]]
            }
            lappend lines [format "| %s | %s | %s | %+.2f | %s | %.4g | %.4g |" [dict get $record corner] \
                [regsub {^sky130_fd_sc_hd__} $key ""] $kind \
                [picoseconds [dict get $point difference] [dict get $record time_unit]] $share \
                [dict get $point slew] [dict get $point load]]
        }
    }
}
lappend lines ""
foreach record $records {
    lappend lines "## [dict get $record corner]" ""
    dict for {key facts} [dict get $record arcs] {
        dict for {kind table} [dict get $facts bus] {
            lappend lines "[regsub {^sky130_fd_sc_hd__} $key ""], $kind:" "" {*}[table_lines $facts $kind [dict get $record time_unit]] ""
        }
    }
}
::lagchar::write_atomic $output [join $lines \n]
puts "enable start report: wrote $output"

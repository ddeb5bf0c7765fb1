#!/usr/bin/env tclsh
# Writes reports/ring.md from the ring record of a build folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

try {
    set options [::lagchar::report_options $argv [file join $root reports ring.md]]
    set records [::lagchar::stage_records [dict get $options builds] ring {commit comparisons}]
} trap {LAGCHAR} {message} {
    puts stderr "ring report: $message"
    exit 1
}
set record [lindex $records 0]
set comparisons [dict get $record comparisons]

set lines [list "# The ring against OpenSTA" ""]
lappend lines "Written by `reports/ring.tcl` from the ring record of `bin/lagchar run` at commit [dict get $record commit].\
    The 11-stage nor2_1 ring is simulated with each corner's shifts, supply and bias (2 ps largest step, three periods\
    skipped and five averaged), and OpenSTA times the open chain of the same stages on that corner's library, B held\
    low, the last output loaded with the A pin capacitance and the first input slew iterated to the chain's own output\
    slew. The predicted period is the rising-start path plus the falling-start path. The fresh ring and the ring aged in\
    its own stopped state must lie within 10% of their prediction. The other two are reported." ""
lappend lines "| comparison | library | ring (ns) | OpenSTA (ns) | error | bound |" "|---|---|---|---|---|---|"
dict for {name comparison} $comparisons {
    set judged [dict get $comparison judged]
    lappend lines [format "| %s | %s | %.6f | %.6f | %+.2f%% | %s |" $name [file tail [dict get $comparison library]] \
        [expr {[dict get $comparison ring period] * 1e9}] [expr {[dict get $judged predicted] / 1e3}] \
        [dict get $judged error_pct] [expr {[dict get $comparison bound] ? ([dict get $judged pass] ? "met" : "missed") : "none"}]]
}
lappend lines ""

# Stages of the bounded comparisons
dict for {name comparison} $comparisons {
    if {![dict get $comparison bound]} {
        continue
    }
    set chain [dict get $comparison chain]
    lappend lines "## Stages, $name" "" \
        [format "OpenSTA settled the input slews in %d iterations and loaded the last stage with %.4f fF.\
            Delays and output slews in ps, OpenSTA against the ring waveform, for each input edge of the stage." \
            [dict get $chain iterations] [dict get $chain load]] "" \
        "| stage | delay, input rise | delay, input fall | output slew, fall | output slew, rise |" "|---|---|---|---|---|"
    set ring_stages [dict get $comparison ring stages]
    set opensta {}
    foreach start {rise fall} {
        set index 0
        foreach stage [dict get $chain paths $start stages] {
            incr index
            dict set opensta $index [dict get $stage from_edge] $stage
        }
    }
    dict for {index edges} $opensta {
        set ring_stage [dict get $ring_stages $index]
        set row "| $index |"
        foreach input {rise fall} {
            append row [format " %.2f / %.2f |" [dict get $edges $input delay] [expr {[dict get $ring_stage delay_$input] * 1e12}]]
        }
        foreach input {rise fall} output {fall rise} {
            append row [format " %.2f / %.2f |" [dict get $edges $input output_slew] \
                [expr {[dict get $ring_stage slew_$output] * 1e12}]]
        }
        lappend lines $row
    }
    lappend lines ""
}
::lagchar::write_atomic [dict get $options output] [join $lines \n]
puts "ring report: wrote [dict get $options output]"

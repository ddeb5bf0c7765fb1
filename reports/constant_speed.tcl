#!/usr/bin/env tclsh
# Writes reports/constant_speed.md from the ring study and the corner's bisection in a build folder:
# tclsh reports/constant_speed.tcl ?-build DIR? ?-output FILE?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

set base tt_025C_1v80
set corner tt_025C_rbb0v60_cs
set oxide_limit 1.95
set first_slew 0.01

proc picoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

proc report {arguments} {
    global root base corner oxide_limit first_slew
    set options [::lagchar::report_options $arguments [file join $root reports constant_speed.md]]
    set build [lindex [concat [dict get $options builds] [list [file join $root build]]] 0]
    set study [::lagchar::read_record [file join $build constant_speed study_$base.tcl] \
        {corner commit process temp vdd fresh sweep bisections runs}]
    set built [::lagchar::read_record [file join $build constant_speed $corner.tcl] \
        {corner commit rbb target supply period steps tolerance}]
    set cells [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    set cells [dict get $cells corners $corner cells]

    set lines [list "# Constant speed" "" \
        "Written by \`reports/constant_speed.tcl\` from the records of \`bin/lagchar constant_speed -corner $base\`\
        (run of [dict get $study commit]) and of the $corner build (run of [dict get $built commit]), with the\
        libraries of that build. The ring is 11 instrumented nor2_1 stages (\`decks/ring.sp\`) at\
        [dict get $study process] and [dict get $study temp] C, its period the mean of five periods after\
        three, with a largest step of [picoseconds [::lagchar::ring::setting max_step]] ps." "" \
        "## Period against reverse body bias at [dict get $study vdd] V" "" \
        "| RBB (V) | period (ns) | slower than without bias (%) |" "|---|---|---|"]
    foreach run [dict get $study sweep] {
        lappend lines [format "| %.1f | %.6f | %.3f |" [dict get $run rbb] [expr {[dict get $run period] * 1e9}] \
            [expr {100.0 * [dict get $run slowdown]}]]
    }

    lappend lines "" "## Supply for the fresh period" "" \
        "The supply in \[[dict get $study vdd], [expr {[dict get $study vdd] + [::lagchar::ring::setting span]}]\] V\
        at which the ring under bias runs at [format %.6f [expr {[dict get $study fresh] * 1e9}]] ns, to\
        [expr {100.0 * [::lagchar::ring::setting tolerance]}]% of it." "" \
        "| RBB (V) | supply (V) | steps | period (ns) | from the target (%) | VPB (V) |" "|---|---|---|---|---|---|"
    set over {}
    dict for {rbb bisection} [dict get $study bisections] {
        set supply [dict get $bisection supply]
        lappend lines [format "| %.1f | %.6f | %d | %.6f | %+.4f | %.6f |" $rbb $supply [dict get $bisection steps] \
            [expr {[dict get $bisection period] * 1e9}] \
            [expr {100.0 * ([dict get $bisection period] / [dict get $bisection target] - 1.0)}] [expr {$supply + $rbb}]]
        if {$supply > $oxide_limit} {
            lappend over [format "%.6f V at %.1f V" $supply $rbb]
        }
    }
    lappend lines "" [expr {[llength $over]
        ? "The supply passes the gate oxide's rated $oxide_limit V at [join $over {, }]."
        : "No bisected supply passes the gate oxide's rated $oxide_limit V. Between a pfet's gate at VGND and its\
            body the oxide sees VPB, which passes it at every bias shown."}] ""

    lappend lines "## The corner $corner" "" \
        [format "The build bisected %.6f V at %.1f V of bias in %d steps, where the ring runs at %.6f ns against\
            %.6f ns. Each cell's slowest arc at $base (the largest cell_rise or cell_fall at the 10 ps slew and\
            the largest load) against the same point of $corner, in ps:" [dict get $built supply] \
            [dict get $built rbb] [dict get $built steps] [expr {[dict get $built period] * 1e9}] \
            [expr {[dict get $built target] * 1e9}]] "" \
        "| cell | arc | table | load (fF) | $base | $corner | change (%) |" "|---|---|---|---|---|---|---|"
    set corner_path [file join $build lib $corner.lib]
    foreach row [::lagchar::bias::slowest_changes [file join $build lib $base.lib] [list $corner_path] $cells $first_slew] {
        set slowest [dict get $row slowest]
        set change [dict get $row changes $corner_path]
        lappend lines [format "| %s | %s | %s | %.2f | %.2f | %.2f | %+.2f |" \
            [string map {sky130_fd_sc_hd__ ""} [dict get $row cell]] [::lagchar::bias::arc_text [dict get $slowest arc]] \
            [dict get $slowest kind] [expr {[dict get $slowest load] * 1000.0}] [expr {[dict get $slowest value] * 1000.0}] \
            [expr {[dict get $change value] * 1000.0}] [dict get $change percent]]
    }
    ::lagchar::write_atomic [dict get $options output] "[join $lines \n]\n"
}

if {[catch {report $argv} message]} {
    puts stderr "constant_speed.tcl: $message"
    exit 1
}

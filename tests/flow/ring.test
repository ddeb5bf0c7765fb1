source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The ring at tt in $LAGCHAR_BUILD, whose cache holds the decks that the
# constant-speed corner has run there already
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set ring_build $::env(LAGCHAR_BUILD)
set ring_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set ring_corner [::lagchar::characterise::corner_settings $ring_config tt_025C_1v80 $ring_build]
dict set ring_corner cells [list [::lagchar::ring::setting cell]]
::lagchar::characterise::netlists $ring_corner $ring_build
set ring_vdd [dict get $ring_corner vdd]
set ring_fine 0.5e-12

# Bisection at 0.6 V of reverse bias
set ring_before $::lagchar::ring::counts
set ring_found [::lagchar::ring::constant_speed $ring_corner $ring_build 0.6]
set ring_decks [expr {[dict get $::lagchar::ring::counts decks] - [dict get $ring_before decks]}]
set ring_cached [expr {[dict get $::lagchar::ring::counts cached] - [dict get $ring_before cached]}]
set ring_cpu [expr {[dict get $::lagchar::ring::counts cpu_seconds] - [dict get $ring_before cpu_seconds]}]
puts [format "ring: target %.6f ns at %.2f V, supply %.6f V at RBB 0.6 V in %d steps (%.6f ns)" \
    [expr {[dict get $ring_found target] * 1e9}] $ring_vdd [dict get $ring_found supply] \
    [dict get $ring_found steps] [expr {[dict get $ring_found period] * 1e9}]]
puts [format "ring: %d decks at 2 ps, %d cached, %.1f CPU s%s" $ring_decks $ring_cached $ring_cpu \
    [expr {$ring_decks > $ring_cached ? [format ", %.2f s a run" [expr {$ring_cpu / ($ring_decks - $ring_cached)}]] : ""}]]

# The fresh ring at the default and the fine step, and the ring at the found
# supply at the fine step, rendered apart from the bisection's decks
set ring_jobs {}
foreach {ring_name ring_supply ring_rbb ring_step} [list \
        fresh $ring_vdd 0.0 "" \
        fresh_fine $ring_vdd 0.0 $ring_fine \
        found_fine [dict get $ring_found supply] 0.6 $ring_fine] {
    lappend ring_jobs [dict create name ring_check/$ring_name parse ::lagchar::ring::parse \
        deck [::lagchar::ring::deck $ring_corner $ring_supply $ring_rbb $ring_step]]
}
# The fresh deck run on to its stop time, without the pauses at each
# crossing of the last stage
set ring_paused [::lagchar::ring::deck $ring_corner $ring_vdd 0.0]
set ring_whole [regsub {stop when time > \S+\n(tran [^\n]+)\n.*?\nend\n} $ring_paused "\\1\n"]
lappend ring_jobs [dict create name ring_check/fresh_whole parse ::lagchar::ring::parse deck $ring_whole]
set ring_results [::lagchar::pool::run $ring_jobs -build $ring_build]

proc ring_checked {name} {
    set result [dict get $::ring_results ring_check/$name]
    if {[dict get $result status] ne "ok"} {
        error "ring deck $name failed: [dict get $result reason]"
    }
    return $result
}

proc ring_cpu_text {result} {
    if {[dict get $result cached]} {
        return cached
    }
    return [format "%.2f CPU s" [dict get $result cpu_seconds]]
}

test ring-flow-pauses {the fresh deck that stops at its last crossing reads every crossing as the one run to its stop time} -body {
    set paused [ring_checked fresh]
    set whole [ring_checked fresh_whole]
    puts [format "ring pauses: period %.6f ns paused (%s) and run whole (%s)" \
        [expr {[dict get $paused values period] * 1e9}] [ring_cpu_text $paused] [ring_cpu_text $whole]]
    list [expr {$ring_whole ne $ring_paused}] [regexp {\nresume\n|stop when} $ring_whole] \
        [expr {[dict get $paused values] eq [dict get $whole values]}]
} -result {1 0 1}

test ring-flow-step {the fresh tt period at 2 ps lies within 0.025% of the one at 0.5 ps} -body {
    set coarse [ring_checked fresh]
    set fine [ring_checked fresh_fine]
    set coarse_period [dict get $coarse values period]
    set fine_period [dict get $fine values period]
    set difference [expr {($coarse_period - $fine_period) / $fine_period}]
    puts [format "ring: fresh %.6f ns at 2 ps (%s), %.6f ns at 0.5 ps (%s), %+.4f%%" \
        [expr {$coarse_period * 1e9}] [ring_cpu_text $coarse] [expr {$fine_period * 1e9}] \
        [ring_cpu_text $fine] [expr {100 * $difference}]]
    list [expr {$coarse_period == [dict get $ring_found target]}] \
        [expr {abs($difference) <= [::lagchar::ring::setting tolerance] / 2.0}]
} -result {1 1}

test ring-flow-hand-check {the ring at the supply found for RBB 0.6 V, run at 0.5 ps, keeps the fresh period within 0.1%} -body {
    set found [dict get [ring_checked found_fine] values period]
    set target [dict get $ring_found target]
    set fresh_fine [dict get [ring_checked fresh_fine] values period]
    set off_target [expr {($found - $target) / $target}]
    set off_fine [expr {($found - $fresh_fine) / $fresh_fine}]
    puts [format "ring: %.6f ns at %.6f V and RBB 0.6 V at 0.5 ps (%s), %+.4f%% from the target, %+.4f%% from\
        the fresh ring at 0.5 ps" [expr {$found * 1e9}] [dict get $ring_found supply] \
        [ring_cpu_text [ring_checked found_fine]] [expr {100 * $off_target}] [expr {100 * $off_fine}]]
    list [expr {abs($off_target) <= 0.001}] [expr {abs($off_fine) <= 0.001}]
} -result {1 1}

cleanupTests

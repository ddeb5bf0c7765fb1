#!/usr/bin/env tclsh
# Writes reports/degradation.md from the record of bin/lagchar study

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

try {
    set options [::lagchar::report_options $argv [file join $root reports degradation.md]]
    set path [file join [lindex [dict get $options builds] 0] study full.tcl]
    set record [::lagchar::read_record $path {commit grid times biases held_out profile pfet_fit supplies series}]
} trap {LAGCHAR} {message} {
    puts stderr "degradation report: $message"
    exit 1
}
set series [dict get $record series]
set names {}
foreach mode {constant_supply constant_speed} {
    foreach definition {gate overdrive} {
        lappend names [list $mode $definition]
    }
}
proc shown {name} {
    lassign $name mode definition
    return "[string map {_ " "} $mode], vg $definition"
}

set profile [dict get $record profile]
set fit [dict get $record pfet_fit]
set lines [list "# Degradation of the ring against stress time and reverse bias" ""]
lappend lines "Written by `reports/degradation.tcl` from `build/study/full.tcl` of `bin/lagchar study` at commit\
    [dict get $record commit]. The 11-stage nor2_1 ring is aged in its stopped state (B high, every output low), in\
    which only the pfet on A is stressed, with the example law of `config/stress.tcl` (A [dict get $profile A], gamma\
    [dict get $profile gamma], Ea [dict get $profile Ea] eV, n 1/6) at [dict get $profile temperature_c] C, for\
    [llength [dict get $record times]] stress times from 1 s to 10 years and reverse bias from 0 to 1 V, and measured\
    at tt and 25 C. At constant supply the bias is on while stressed and off while measured. At constant speed it stays\
    on, at the supply that gives the ring its fresh period without bias. Under `vg gate` the stress voltage is the\
    pfet's |Vgs|, under `vg overdrive` |Vgs| less its threshold from the body-effect fit at the stress temperature\
    (Vt0 [format %.4f [dict get $fit vt0]] V, gamma_b [format %.4f [dict get $fit gamma_b]], phi_s\
    [format %.3f [dict get $fit phi_s]] V). The degradation rate is the loss of frequency against the fresh ring at\
    the same measuring conditions, in percent. CI runs the same study on the reduced grid of the README." ""

lappend lines "## Rate at 10 years (%)" "" \
    "| RBB (V) | constant-speed supply (V) | [join [lmap name $names {shown $name}] { | }] |" \
    "|---|---|[string repeat ---| [llength $names]]"
foreach rbb [dict get $record biases] {
    set row "| $rbb | [format %.6f [dict get $record supplies constant_speed $rbb]] |"
    foreach name $names {
        set points [dict get $series {*}$name biases $rbb points]
        append row [format " %.3f |" [dict get [lindex $points end] rate]]
    }
    lappend lines $row
}
lappend lines ""

lappend lines "## Log law, S (% per decade)" "" \
    "f(t) = S log10(t + 1) through the origin, by least squares with the [format %g [dict get $record held_out]] s point\
    held out and predicted. Our shift grows as t^(1/6), which is not linear in log t, so the residual is a result of\
    the law and not noise." "" \
    "| RBB (V) | [join [lmap name $names {shown $name}] { | }] |" "|---|[string repeat ---| [llength $names]]"
foreach rbb [dict get $record biases] {
    set row "| $rbb |"
    foreach name $names {
        set law [dict get $series {*}$name biases $rbb log_law]
        append row [format " %.4f (rms %.3f, held out %+.3f) |" [dict get $law S] [dict get $law rms] \
            [dict get $law prediction_error]]
    }
    lappend lines $row
}
lappend lines ""

lappend lines "## Square-root law" "" "S(RBB) = a sqrt(RBB + b) + c, b by a search of fixed steps from 0 to 4 V, a and c by\
    least squares at each step. A series whose spread is no larger than twice the uncertainty of its S values is\
    refused (`doc/method.rst`)." "" "| series | S at 0 V | S at 1 V | fit |" "|---|---|---|---|"
foreach name $names {
    set law [dict get $series {*}$name sqrt_law]
    set first [dict get $series {*}$name biases [lindex [dict get $record biases] 0] log_law S]
    set last [dict get $series {*}$name biases [lindex [dict get $record biases] end] log_law S]
    if {[dict exists $law refused]} {
        set text "refused: [regsub {^fit: refused: } [dict get $law refused] {}]"
    } else {
        set text [format "a %.5f, b %.3f V, c %.5f, rms %.2e" [dict get $law a] [dict get $law b] [dict get $law c] \
            [dict get $law rms]]
        if {[dict get $law at_bound] ne ""} {
            append text ", b at the [dict get $law at_bound] end of its search"
        }
    }
    lappend lines [format "| %s | %.4f | %.4f (%+.1f%%) | %s |" [shown $name] $first $last \
        [expr {100.0 * ($last / $first - 1.0)}] $text]
}
lappend lines ""

lappend lines "## Against the lead paper" "" \
    "The lead paper measured about 4 times more degradation at 1 V than at 0 V at constant speed, 77% less at\
    constant supply, and fitted S(RBB) = -2.47 sqrt(RBB) + 4.09 (sections 4.1 and 4.2). These are comparisons, not\
    bounds. Its ring was a 65 nm thin-BOX SOI test chip stressed at 80 C, ours is sky130 bulk with an example law whose\
    constants the kit does not give. Each Vg definition flattens one of the paper's trends by construction: under\
    `vg gate` the stressed pfet sees the full supply at every bias, so S cannot move at constant supply, and the\
    overdrive falls as the threshold rises with bias. RBB beyond 0.6 V puts more than the rated 1.95 V across a pfet's\
    gate oxide (2.8 V between gate and body at 1 V), so the points at 0.8 and 1 V lie outside the kit's rating." ""
set changes {}
foreach name $names {
    set first [dict get $series {*}$name biases [lindex [dict get $record biases] 0] log_law S]
    set last [dict get $series {*}$name biases [lindex [dict get $record biases] end] log_law S]
    lappend changes [format "%.2f times under %s" [expr {$last / $first}] [shown $name]]
}
lappend lines "From 0 to 1 V our S changes by [join $changes {, }]." ""
::lagchar::write_atomic [dict get $options output] [join $lines \n]
puts "degradation report: wrote [dict get $options output]"

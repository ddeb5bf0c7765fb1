#!/usr/bin/env tclsh
# Writes reports/shift_method.md: gate-series source against instance delvto on one pfet

namespace eval ::shift_method {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {series "series source" delvto "instance delvto"}
}
lappend auto_path [file join $::shift_method::root lib]
package require lagchar

proc ::shift_method::stop {message} {
    return -code error -errorcode {SHIFT_METHOD} $message
}

# Fixed decimals, and two digits in exponent form for a value that would
# round to zero, so that a tiny error is not shown as none
proc ::shift_method::figure {value decimals} {
    if {$value == 0} {
        return 0
    }
    set text [format "%+.${decimals}f" $value]
    if {[regexp {^[-+]0\.0*$} $text]} {
        set text [format %+.1e $value]
    }
    return $text
}

proc ::shift_method::millivolts {volts} {
    return [format %.0f [expr {1000.0 * $volts}]]
}

proc ::shift_method::result_lines {study} {
    variable names
    set plan [dict get $study plan]
    set lines [list "## Results" ""]
    lappend lines "The Id error is (Id - Id_ref) / |Id_ref| at the worst point where |Id_ref| is above\
        [format %.0f [expr {[dict get $plan floor] * 1e9}]] nA. The threshold error is the threshold move\
        less dVt, negative where the threshold moved by less than dVt." ""
    lappend lines "| method | dVt (mV) | \\|Vds\\| (V) | worst Id error (%) | at Vgs (V) | threshold error (mV) | pass |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row [dict get $study rows] {
        lappend lines [format "| %s | %s | %.2f | %s | %.3f | %s | %s |" \
            [dict get $names [dict get $row way]] [millivolts [dict get $row shift]] [dict get $row drain] \
            [figure [dict get $row current_error] 4] [dict get $row current_vgs] \
            [figure [dict get $row threshold_error] 4] [expr {[dict get $row pass] ? "yes" : "no"}]]
    }
    lappend lines ""
    return $lines
}

proc ::shift_method::choice_lines {study} {
    variable names
    set chosen [dict get $study chosen]
    set facts [dict get $study ways $chosen]
    set current [dict get $facts current_row]
    set threshold [dict get $facts threshold_row]
    set worst [format "Its worst Id error is %s%% (dVt = %s mV, |Vds| = %.2f V, Vgs = %.3f V) and its worst\
        threshold error is %s mV (dVt = %s mV, |Vds| = %.2f V)." \
        [figure [dict get $current current_error] 4] [millivolts [dict get $current shift]] \
        [dict get $current drain] [dict get $current current_vgs] \
        [figure [dict get $threshold threshold_error] 4] [millivolts [dict get $threshold shift]] \
        [dict get $threshold drain]]
    set lines [list "## Choice" ""]
    if {[dict get $study pass]} {
        lappend lines "The [dict get $names $chosen] passes at every shift and drain voltage and is the chosen\
            method. $worst"
    } else {
        lappend lines "Neither method passes. The [dict get $names $chosen] comes closer, because its worst figure\
            taken as a share of its limit is the least, and it is used as a miss. $worst"
    }
    dict for {way other} [dict get $study ways] {
        if {$way eq $chosen} {
            continue
        }
        set current [dict get $other current_row]
        set threshold [dict get $other threshold_row]
        lappend lines "" [format "With the %s the worst Id error is %s%% (dVt = %s mV, |Vds| = %.2f V) and the\
            worst threshold error is %s mV (dVt = %s mV, |Vds| = %.2f V)." \
            [dict get $names $way] [figure [dict get $current current_error] 2] \
            [millivolts [dict get $current shift]] [dict get $current drain] \
            [figure [dict get $threshold threshold_error] 2] [millivolts [dict get $threshold shift]] \
            [dict get $threshold drain]]
    }
    return $lines
}

proc ::shift_method::main {arguments} {
    variable root
    set build [file join $root build]
    set output [file join $root reports shift_method.md]
    set name tt_025C_1v80
    foreach {option value} $arguments {
        switch -- $option {
            -build { set build [file normalize $value] }
            -output { set output [file normalize $value] }
            -corner { set name $value }
            default { stop "unknown option $option" }
        }
    }
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    set corner [::lagchar::characterise::corner_settings $config $name $build]
    set study [::lagchar::shift::study $corner $build]
    set plan [dict get $study plan]

    set commit [::lagchar::commit_label]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    lassign [dict get $plan drains] low high
    set fresh {}
    foreach row [dict get $study rows] {
        dict set fresh [dict get $row drain] [dict get $row fresh_threshold]
    }
    set shifts [lmap shift [dict get $plan shifts] {millivolts $shift}]

    set lines [list "# Threshold shift method" ""]
    set run [expr {[dict get $study cached] ? "the cached result of its own ngspice run, read on" : "its own ngspice run of"}]
    lappend lines "Written by \`reports/shift_method.tcl\` from $run $date on commit $commit\
        (deck \`decks/pfet_iv.sp\`). One sky130_fd_pr__pfet_01v8_hvt with W = [dict get $plan width] um and\
        L = [dict get $plan length] um was simulated at $name ([dict get $corner process] models,\
        [dict get $corner temp] C) with source and body at 0 V. Vgs was swept from 0 to -[dict get $plan vdd] V in\
        [dict get $plan step_mv] mV steps at Vds of -$low V and -$high V, for shifts dVt of [join $shifts {, }] mV.\
        Each shift was applied in two ways. The series source sits between the gate terminal and the device and\
        raises the inner gate by dVt. The instance \`delvto\` of the BSIM4 device inside the kit's subcircuit is set\
        with \`alter @m.x0.msky130_fd_pr__pfet_01v8_hvt\[delvto\]\` to the kit's own value\
        ([format %.6g [dict get $study delvto_base]] V at this size) less dVt. A pfet's vth0 is negative, so a\
        lower delvto makes its threshold magnitude larger." ""
    lappend lines "A threshold shift of dVt is what a measurement sees as the Id(Vgs) curve moved by dVt along Vgs,\
        so each curve is compared with the fresh one moved that way, Id_ref(Vgs) = Id_fresh(Vgs + dVt). The fresh\
        curve is swept up to +[expr {[dict get $plan fresh_top_mv] / 1000.0}] V so that this reference is simulated\
        at every point. The largest shift, [millivolts [::lagchar::shift::largest_compared]] mV, is the bound of the\
        stress stage, which stops a run whose stress record shifts any device further." ""
    lappend lines "## Criterion" ""
    lappend lines [format "Id must agree with the reference within %.0f%% wherever |Id_ref| is above %.0f nA. The\
        threshold is taken at constant current, where |Id| = %.0f nA x W/L = %.0f nA, with log|Id| interpolated\
        linearly between sweep points, and it must move by dVt within %.0f mV. The fresh thresholds are %.4f V at\
        |Vds| = %.2f V and %.4f V at %.2f V." \
        [dict get $plan current_limit] [expr {[dict get $plan floor] * 1e9}] [expr {[dict get $plan criterion] * 1e9}] \
        [expr {[dict get $plan current] * 1e9}] [dict get $plan threshold_limit] \
        [dict get $fresh $low] $low [dict get $fresh $high] $high] ""
    lappend lines {*}[result_lines $study]
    lappend lines {*}[choice_lines $study]
    ::lagchar::write_atomic $output "[join $lines \n]\n"
    puts "wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {::shift_method::main $argv} message]} {
        puts stderr "shift_method: $message"
        exit 1
    }
}

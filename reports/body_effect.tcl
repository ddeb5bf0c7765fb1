#!/usr/bin/env tclsh
# Writes reports/body_effect.md: body-effect sweep, fit and the bias corners against tt

namespace eval ::body_effect {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable base tt_025C_1v80
    variable bias_corners {tt_025C_1v80_rbb0v30 tt_025C_1v80_rbb0v60}
    variable first_slew 10e-12
}
lappend auto_path [file join $::body_effect::root lib]
package require lagchar

proc ::body_effect::stop {message} {
    return -code error -errorcode {BODY_EFFECT} $message
}

# A path inside the project is shown from its root
proc ::body_effect::shown {path} {
    variable root
    set prefix "[file normalize $root]/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc ::body_effect::millivolts {volts} {
    return [format %+.3f [expr {1000.0 * $volts}]]
}

proc ::body_effect::verdict {pass} {
    return [expr {$pass ? "yes" : "no"}]
}

# Sweep and fit

proc ::body_effect::device_text {facts} {
    set device [dict get $facts device]
    return "[dict get $device model] (W = [dict get $device width] um, L = [dict get $device length] um,\
        [format %.0f [expr {[dict get $facts current] * 1e9}]] nA)"
}

proc ::body_effect::sweep_lines {study} {
    set devices [dict get $study devices]
    set names [dict keys $devices]
    set header "| \\|Vsb\\| (V) |"
    set rule "|---|"
    foreach name $names {
        append header " $name \\|Vt\\| (V) | $name residual (mV) |"
        append rule "---|---|"
    }
    set lines [list "## Sweeps" ""]
    lappend lines "The residual is the simulated threshold less the fitted relation." ""
    lappend lines $header $rule
    set vsbs [dict get [lindex [dict values $devices] 0] vsbs]
    set index 0
    foreach vsb $vsbs {
        set row [format "| %.2f |" $vsb]
        foreach name $names {
            set facts [dict get $devices $name]
            append row [format " %.4f | %s |" [lindex [dict get $facts thresholds] $index] \
                [millivolts [lindex [dict get $facts sweep_check residuals] $index]]]
        }
        lappend lines $row
        incr index
    }
    lappend lines ""
    return $lines
}

proc ::body_effect::fit_lines {study} {
    set plan [dict get $study plan]
    set lines [list "## Fit" ""]
    lappend lines "Each device's threshold magnitudes are fitted to the body-effect relation of \"Measurements\
        and Evaluations of Substrate Bias Dependence with Aging Degradation by NBTI\" (section 2.1, equation 1),\
        Vt = Vt0 + gamma_b * (sqrt(phi_s + Vsb) - sqrt(phi_s)). phi_s is searched from [dict get $plan phi_low]\
        to [dict get $plan phi_high] V in [dict get $plan phi_steps] equal steps, Vt0 and gamma_b come from\
        linear least squares at each step, and the step with the least sum of squares is kept. Every sweep\
        point must lie within [format %.0f [expr {1000.0 * [dict get $plan limit]}]] mV of the relation." ""
    lappend lines "| device | Vt0 (V) | gamma_b (V^0.5) | phi_s (V) | worst residual (mV) | at \\|Vsb\\| (V) | within\
        [format %.0f [expr {1000.0 * [dict get $plan limit]}]] mV |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {name facts} [dict get $study devices] {
        set fit [dict get $facts fit]
        set check [dict get $facts sweep_check]
        lappend lines [format "| %s | %.4f | %.4f | %.3f | %s | %.2f | %s |" $name [dict get $fit vt0] \
            [dict get $fit gamma_b] [dict get $fit phi_s] [millivolts [dict get $check worst]] \
            [dict get $check at] [verdict [dict get $check pass]]]
    }
    lappend lines ""
    dict for {name facts} [dict get $study devices] {
        set fit [dict get $facts fit]
        set check [dict get $facts sweep_check]
        if {[dict get $check pass]} {
            continue
        }
        set misses 0
        foreach residual [dict get $check residuals] {
            if {abs($residual) > [dict get $check limit]} {
                incr misses
            }
        }
        set text "The $name misses the bound at $misses of [llength [dict get $check residuals]] sweep points."
        switch -- [dict get $fit bound] {
            low {
                append text " Its phi_s sits at the low end of the search, [format %g [dict get $fit phi_s]] V,\
                    because its curve bends more sharply than the relation can with phi_s inside the search."
            }
            high {
                append text " Its phi_s sits at the high end of the search, [format %g [dict get $fit phi_s]] V,\
                    because its curve is straighter than the relation can be with phi_s inside the search."
            }
        }
        lappend lines $text ""
    }
    return $lines
}

proc ::body_effect::unseen_lines {study} {
    set lines [list "## Points the fit never saw" ""]
    set vsbs [lmap vsb [dict get $study plan unseen] {format %g $vsb}]
    lappend lines "Each device was also simulated at |Vsb| of [join $vsbs " and "] V, which the fit did not use,\
        and its threshold there is compared with the relation fitted on the sweep alone." ""
    lappend lines "| device | \\|Vsb\\| (V) | \\|Vt\\| (V) | relation (V) | residual (mV) | within the bound |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {name facts} [dict get $study devices] {
        set check [dict get $facts unseen_check]
        foreach vsb [dict get $facts unseen_vsbs] vt [dict get $facts unseen_thresholds] \
                residual [dict get $check residuals] {
            lappend lines [format "| %s | %.2f | %.4f | %.4f | %s | %s |" $name $vsb $vt \
                [::lagchar::bias::relation [dict get $facts fit] $vsb] [millivolts $residual] \
                [verdict [expr {abs($residual) <= [dict get $check limit]}]]]
        }
    }
    lappend lines ""
    return $lines
}

# Bias corners

proc ::body_effect::corner_lines {build cells} {
    variable base
    variable bias_corners
    set lines [list "## Bias corners against $base" ""]
    set missing {}
    foreach corner [concat $base $bias_corners] {
        set path [file join $build lib $corner.lib]
        if {![file exists $path]} {
            lappend missing \`[shown $path]\`
        }
    }
    if {[llength $missing]} {
        puts "the bias corner section was not written: [join $missing " and "] missing"
        lappend lines "This section was not written, because [join $missing " and "]\
            [expr {[llength $missing] == 1 ? "does" : "do"}] not exist. The comparison needs all three libraries,\
            and this report does not build them." ""
        return $lines
    }
    lappend lines "Libraries read from \`[shown [file join $build lib]]\`. A cell's slowest arc is its largest cell_rise\
        or cell_fall value at the 10 ps slew and the largest load over every timing group of the cell at $base.\
        The same group and table of each bias corner is read at the same point. Delays in ps." ""
    set header "| cell | slowest arc at $base | table | load (fF) | $base |"
    set rule "|---|---|---|---|---|"
    foreach corner $bias_corners {
        append header " $corner | change (%) |"
        append rule "---|---|"
    }
    lappend lines $header $rule
    variable first_slew
    set paths [lmap corner $bias_corners {file join $build lib $corner.lib}]
    foreach row [::lagchar::bias::slowest_changes [file join $build lib $base.lib] $paths $cells [expr {$first_slew / 1e-9}]] {
        set slowest [dict get $row slowest]
        set text [format "| %s | %s | %s | %.2f | %.2f |" [string map {sky130_fd_sc_hd__ ""} [dict get $row cell]] \
            [::lagchar::bias::arc_text [dict get $slowest arc]] [dict get $slowest kind] \
            [expr {[dict get $slowest load] * 1000.0}] [expr {[dict get $slowest value] * 1000.0}]]
        foreach corner $bias_corners path $paths {
            set change [dict get $row changes $path]
            append text [format " %.2f | %+.2f |" [expr {[dict get $change value] * 1000.0}] [dict get $change percent]]
        }
        lappend lines $text
    }
    lappend lines ""
    return $lines
}

proc ::body_effect::main {arguments} {
    variable root
    variable base
    set build [file join $root build]
    set run ""
    set output [file join $root reports body_effect.md]
    if {[llength $arguments] % 2} {
        stop "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -build { set build [file normalize $value] }
            -run { set run [file normalize $value] }
            -output { set output [file normalize $value] }
            default { stop "unknown option $option" }
        }
    }
    if {$run eq ""} {
        set run $build
    }
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    set corner [::lagchar::characterise::corner_settings $config $base $run]
    set study [::lagchar::bias::study $corner $run]
    set plan [dict get $study plan]

    set commit [::lagchar::commit_label]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set cached 0
    set devices {}
    dict for {name facts} [dict get $study devices] {
        incr cached [dict get $facts cached]
        lappend devices "one [device_text $facts]"
    }
    set count [dict size [dict get $study devices]]
    if {$cached == $count} {
        set source "the cached results of its own ngspice runs, read"
    } elseif {$cached == 0} {
        set source "its own ngspice runs"
    } else {
        set source "its own ngspice runs ($cached of $count decks from the cache)"
    }

    set lines [list "# Body effect" ""]
    lappend lines "Written by \`reports/body_effect.tcl\` from $source on $date on commit $commit (deck\
        \`decks/fet_body.sp\`, pool folder \`[shown $run]\`). [string totitle [join $devices " and "] 0 0] were\
        simulated at $base ([dict get $corner process] models, [dict get $corner temp] C), each with its\
        source at 0 V and its body moved away from the source by |Vsb| in the reverse direction (above the\
        source for the pfet, below it for the nfet). The size of each is the one that most device lines of the\
        six extracted cells carry." ""
    lappend lines [format "The threshold is taken at constant current, where |Id| reaches %.0f nA x W/L (the\
        current after each device above), at |Vds| = %.2f V. |Vgs| is swept from 0 to %.2f V in %d mV steps, and\
        log|Id| is interpolated linearly between the two points around the crossing, as in the threshold shift\
        study. Threshold magnitudes are used, so both devices take the same form of the relation." \
        [expr {[dict get $plan criterion] * 1e9}] [dict get $plan drain] [dict get $plan vdd] \
        [dict get $plan step_mv]] ""
    lappend lines {*}[fit_lines $study]
    lappend lines {*}[sweep_lines $study]
    lappend lines {*}[unseen_lines $study]
    lappend lines {*}[corner_lines $build [dict get $corner cells]]
    ::lagchar::write_atomic $output "[join [lrange $lines 0 end-1] \n]\n"
    puts "wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {::body_effect::main $argv} message]} {
        puts stderr "body_effect: $message"
        exit 1
    }
}

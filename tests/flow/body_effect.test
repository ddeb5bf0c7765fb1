source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Body-effect sweep of one pfet and one nfet at tt, in a build folder of its own
set body_build [file join $::project_root build test body_effect]
set body_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set body_corner [::lagchar::characterise::corner_settings $body_config tt_025C_1v80 $body_build]
set body_started [clock milliseconds]
set body_study [::lagchar::bias::study $body_corner $body_build]
puts [format "body effect: sweep and fits took %.1f s" [expr {([clock milliseconds] - $body_started) / 1000.0}]]

dict for {name facts} [dict get $body_study devices] {
    set fit [dict get $facts fit]
    set check [dict get $facts sweep_check]
    puts [format "%s %s W = %g um L = %g um at %.0f nA: Vt0 %.4f V, gamma_b %.4f V^0.5, phi_s %.3f V%s,\
        worst residual %+.3f mV at |Vsb| %g V, ngspice %.2f s%s" \
        $name [dict get $facts device model] [dict get $facts device width] [dict get $facts device length] \
        [expr {[dict get $facts current] * 1e9}] [dict get $fit vt0] [dict get $fit gamma_b] [dict get $fit phi_s] \
        [expr {[dict get $fit bound] eq "" ? "" : " (on the [dict get $fit bound] bound)"}] \
        [expr {1000.0 * [dict get $check worst]}] [dict get $check at] [dict get $facts cpu_seconds] \
        [expr {[dict get $facts cached] ? ", cached" : ""}]]
    foreach vsb [dict get $facts unseen_vsbs] vt [dict get $facts unseen_thresholds] \
            residual [dict get $facts unseen_check residuals] {
        puts [format "%s unseen |Vsb| %g V: threshold %.4f V, residual %+.3f mV" $name $vsb $vt \
            [expr {1000.0 * $residual}]]
    }
}

proc body_misses {check vsbs} {
    set misses {}
    foreach vsb $vsbs residual [dict get $check residuals] {
        if {abs($residual) > [dict get $check limit]} {
            lappend misses [format "%g V: %+.3f mV" $vsb [expr {1000.0 * $residual}]]
        }
    }
    return $misses
}

foreach body_name {pfet nfet} {
    set body_facts [dict get $body_study devices $body_name]

    test body_effect-$body_name-sweep "every $body_name sweep point lies within 2 mV of its fit" -body {
        body_misses [dict get $body_facts sweep_check] [dict get $body_facts vsbs]
    } -result {}

    test body_effect-$body_name-unseen "the $body_name threshold at |Vsb| 0.45 and 0.75 V lies within 2 mV of the fit" -body {
        list [dict get $body_facts unseen_vsbs] \
            [body_misses [dict get $body_facts unseen_check] [dict get $body_facts unseen_vsbs]]
    } -result {{0.45 0.75} {}}

    # Reverse bias must raise the threshold magnitude at every step
    test body_effect-$body_name-reverse "the $body_name threshold magnitude rises with reverse bias" -body {
        set falls {}
        set previous ""
        foreach vsb [dict get $body_facts vsbs] vt [dict get $body_facts thresholds] {
            if {$previous ne "" && $vt <= $previous} {
                lappend falls $vsb
            }
            set previous $vt
        }
        set falls
    } -result {}
}

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Degradation study: grids, stress voltage and the uncertainty of S

proc study_stop {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test study-grid-1 {the full and reduced grids, and no other} -body {
    list [llength [lindex [::lagchar::study::grid full] 0]] [lindex [::lagchar::study::grid full] 1] \
        [::lagchar::study::grid reduced] [study_stop {::lagchar::study::grid half}]
} -result {10 {0 0.2 0.4 0.6 0.8 1.0} {{1e3 1e6 1e8 3.15576e8} {0 0.4 0.6 1.0}} {study: grid "half" is neither full nor reduced}}

# A made-up fit: Vt0 0.7 V, gamma_b 0.4, phi_s 0.81 V, so at |Vsb| 0.19 V
# the threshold is 0.7 + 0.4 * (sqrt(1.0) - sqrt(0.81)) = 0.74 V
set study_fit {vt0 0.7 gamma_b 0.4 phi_s 0.81 sse 0 bound {}}

test study-voltage-1 {vg gate is |Vgs|, vg overdrive |Vgs| less the threshold at |Vsb|} -body {
    list [::lagchar::study::stress_voltage gate 1.8 0.19 $study_fit] \
        [format %.6f [::lagchar::study::stress_voltage overdrive 1.8 0.19 $study_fit]]
} -result {1.8 1.060000}

test study-voltage-2 {a pfet whose overdrive is not positive, or an unknown definition, stops with one line} -body {
    list [study_stop {::lagchar::study::stress_voltage overdrive 0.74 0.19 $study_fit}] \
        [study_stop {::lagchar::study::stress_voltage drain 1.8 0.19 $study_fit}]
} -result {{study: the pfet is not stressed: |Vgs| 0.7400 V at |Vsb| 0.190 V} {study: Vg definition "drain" is neither gate nor overdrive}}

# Times 9, 99 and 999 s give x = 1, 2 and 3, and with the last held out
# the sum of squares is 5. Rates rest on two periods of 0.0076% each:
# 200 * 0.000076 / sqrt(1 + 4) = 0.0152 / 2.2360680 = 0.0067976
test study-noise-1 {the uncertainty of S from the ring's precision, the held-out time left out} -body {
    format %.7f [::lagchar::study::slope_noise {9 99 999} 2]
} -result 0.0067976

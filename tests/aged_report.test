source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project_root reports aged.tcl]

set aged_scratch [file join /tmp lagchar_aged_report[pid]]
file delete -force $aged_scratch
file mkdir $aged_scratch

proc aged_record_file {name text} {
    set path [file join $::aged_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set aged_profile {A 0.0187 gamma 3 Ea 0.13 n 0.16666666666666666 time_years 10 temperature_c 100 vdd 1.8 rbb 0 state all vg gate}

# nor2_1 as the run writes it, with X2 left unstressed
set aged_devices {
    X0 {model sky130_fd_pr__pfet_01v8_hvt stressed 1 dvt 0.0499 vgs 1.8 vsb 1e-9 threshold 0.7039 state {A 0 B 1}}
    X1 {model sky130_fd_pr__nfet_01v8 stressed 0 dvt 0.0}
    X2 {model sky130_fd_pr__pfet_01v8_hvt stressed 0 dvt 0.0}
    X3 {model sky130_fd_pr__nfet_01v8 stressed 0 dvt 0.0}
}

proc aged_record_text {devices} {
    return "set profile [list $::aged_profile]\nset devices [list $devices]\n"
}

# Record reading

test aged-record-1 {a good record gives its stressed pfets and the unstressed count} -body {
    set record [::aged::read_record [aged_record_file good.tcl [aged_record_text $aged_devices]]]
    set summary [::aged::stress_summary [dict get $record devices]]
    set device [lindex [dict get $summary stressed] 0]
    list [llength [dict get $summary stressed]] [dict get $summary unstressed] [dict get $device device] \
        [::aged::millivolts [dict get $device dvt]] [dict get $device state] \
        [::aged::same_profile [dict get $record profile] [::lagchar::stress::check_profile $aged_profile]]
} -result {1 1 X0 49.9 {A 0 B 1} 1}

test aged-record-2 {a missing record fails} -body {
    error_of {::aged::read_record [file join $aged_scratch none.tcl]}
} -match glob -result {stress record */none.tcl is missing}

test aged-record-3 {a record that is not Tcl fails} -body {
    set text "set profile \{A 0.0187\nset devices \{X0"
    error_of {::aged::read_record [aged_record_file broken.tcl $text]}
} -match glob -result {stress record */broken.tcl: *}

test aged-record-4 {a stressed pfet without a number for its shift fails} -body {
    set devices [dict replace $aged_devices X0 [dict replace [dict get $aged_devices X0] dvt fifty]]
    error_of {::aged::read_record [aged_record_file dvt.tcl [aged_record_text $devices]]}
} -match glob -result {*X0: dvt is not a number (fifty)}

test aged-record-5 {a stressed pfet without its state fails} -body {
    set devices [dict replace $aged_devices X0 [dict remove [dict get $aged_devices X0] state]]
    error_of {::aged::read_record [aged_record_file state.tcl [aged_record_text $devices]]}
} -match glob -result {*X0 has no state of pin values}

test aged-record-6 {a record without devices fails} -body {
    error_of {::aged::read_record [aged_record_file short.tcl "set profile [list $aged_profile]\n"]}
} -match glob -result {stress record */short.tcl: *devices*}

test aged-record-7 {a stressed nfet fails} -body {
    set devices [dict replace $aged_devices X1 {model sky130_fd_pr__nfet_01v8 stressed 1 dvt 0.01}]
    error_of {::aged::read_record [aged_record_file nfet.tcl [aged_record_text $devices]]}
} -match glob -result {*X1 is a stressed sky130_fd_pr__nfet_01v8}

# Change at one point

# A fresh delay of 80 ps that ages to 86 ps has changed by +6 ps, which is
# 6 / 80 = +7.5% of the fresh delay. A factor of 2 would show +12 or +3 ps
# and +15 or +3.75%, a swapped sign -6 ps and -7.5%.
test aged-change-1 {a slower aged delay against the worked value} -body {
    set change [::aged::change 80e-12 86e-12]
    list [format %.3f [expr {[dict get $change change] * 1e12}]] [format %.3f [dict get $change percent]]
} -result {6.000 7.500}

test aged-change-2 {a faster aged delay gives a negative change} -body {
    set change [::aged::change 50e-12 48e-12]
    list [format %.3f [expr {[dict get $change change] * 1e12}]] [format %.3f [dict get $change percent]]
} -result {-2.000 -4.000}

test aged-change-3 {a fresh delay that is not positive fails} -body {
    error_of {::aged::change 0.0 1e-12}
} -result {change: fresh value 0.0 is not positive}

test aged-change-4 {a value that is not a number fails} -body {
    error_of {::aged::change 1e-12 nan}
} -result {change: "nan" is not a number}

# Values of one point

test aged-point-1 {a delay deck gives delay and slew of both edges} -body {
    set values {p0_6_delay_fall 1e-11 p0_6_slew_fall 2e-11 p0_6_settle_fall 0.0
        p0_6_delay_rise 3e-11 p0_6_slew_rise 4e-11 p0_6_settle_rise 1.8}
    ::aged::point_values $values {fall {delay slew settle} rise {delay slew settle}} p0_6 test
} -result {fall {delay 1e-11 slew 2e-11} rise {delay 3e-11 slew 4e-11}}

test aged-point-2 {a disable deck gives its delay only} -body {
    ::aged::point_values {p0_6_enabled 1e-4 p0_6_delay_rise 5e-11 p0_6_rest 1e-6} \
        {rise {enabled delay rest}} p0_6 test
} -result {rise {delay 5e-11}}

test aged-point-3 {a missing value fails} -body {
    error_of {::aged::point_values {p0_6_delay_fall 1e-11} {fall {delay slew settle}} p0_6 nor2}
} -result {nor2: no p0_6_slew_fall}

# First slew

test aged-slew-1 {10 ps passes in ns and in ps units} -body {
    ::aged::check_first_slew {0.0100000000 0.0230506000} 1e-9 test
    ::aged::check_first_slew {10.0 23.05} 1e-12 test
} -result {}

test aged-slew-2 {a first slew of 0.02 ns fails} -body {
    error_of {::aged::check_first_slew {0.02 0.05} 1e-9 nor2}
} -result {nor2: the first slew is 0.02 in units of 1e-9 s, not 0.01 ns}

test aged-slew-3 {0.01 read in ps units fails} -body {
    error_of {::aged::check_first_slew {0.01 0.05} 1e-12 nor2}
} -result {nor2: the first slew is 0.01 in units of 1e-12 s, not 0.01 ns}

file delete -force $aged_scratch
cleanupTests

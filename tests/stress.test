source [file join [file dirname [file normalize [info script]]] common.tcl]

set stress_scratch [file join /tmp lagchar_stress_test[pid]]
file delete -force $stress_scratch
file mkdir $stress_scratch

proc within_tenth_percent {actual expected} {
    return [expr {abs($actual - $expected) <= 1e-3 * abs($expected)}]
}

# Message of a deliberate stop, checked to be one line with the LAGCHAR code
proc stress_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    if {[llength [split $message \n]] != 1} {
        return "more than one line: $message"
    }
    return $message
}

# Example values of config/stress.tcl, written out
set stress_example {
    A 0.0187 gamma 3 Ea 0.13 n 0.16666666666666666 time_years 10
    temperature_c 100 vdd 1.8 rbb 0 state all
}

proc stress_check {args} {
    set profile $::stress_example
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset profile $key
        } else {
            dict set profile $key $value
        }
    }
    return [stress_stop {::lagchar::stress::check_profile $profile}]
}

proc stress_file {name text} {
    set path [file join $::stress_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The law

# A = 0.01, gamma = 3, Ea = 0.1 eV, n = 1/6, Vg = 2 V, T = 400 K, t = 1e6 s,
# k = 8.617333e-5 eV/K, so Vg^gamma = 8, t^n = 10 and Ea / (k T) = 2.901178:
# dVt = 0.01 * 8 * exp(-2.901178) * 10 = 0.01 * 8 * 0.054961 * 10 = 43.969 mV
set stress_worked [expr {0.01 * 8.0 * exp(-0.1 / (8.617333e-5 * 400.0)) * 10.0}]

test stress-law-1 {dVt at one point against the worked value} -body {
    set shift [::lagchar::stress::law 2.0 400.0 1e6 0.01 3 0.1 [expr {1.0 / 6}]]
    list [format %.3f [expr {$stress_worked * 1e3}]] [within_tenth_percent $shift $stress_worked]
} -result {43.969 1}

test stress-law-2 {n defaults to 1/6} -body {
    within_tenth_percent [::lagchar::stress::law 2.0 400.0 1e6 0.01 3 0.1] $stress_worked
} -result 1

test stress-law-3 {the tenth-percent comparison at 0.11% and 0.09% off, both signs} -body {
    lmap factor {1.0011 0.9989 1.0009 0.9991} {
        within_tenth_percent [expr {$stress_worked * $factor}] $stress_worked
    }
} -result {0 0 1 1}

test stress-law-4 {dVt rises with temperature for a positive Ea} -body {
    set cold [::lagchar::stress::law 1.8 300.0 1e6 0.01 3 0.1]
    set hot [::lagchar::stress::law 1.8 400.0 1e6 0.01 3 0.1]
    list [expr {$hot > $cold}] [expr {$cold > $hot}]
} -result {1 0}

test stress-law-5 {dVt rises with stress time} -body {
    set short [::lagchar::stress::law 1.8 400.0 1e3 0.01 3 0.1]
    set long [::lagchar::stress::law 1.8 400.0 1e6 0.01 3 0.1]
    list [expr {$long > $short}] [expr {$short > $long}]
} -result {1 0}

test stress-law-6 {dVt rises with Vg} -body {
    set low [::lagchar::stress::law 1.2 400.0 1e6 0.01 3 0.1]
    set high [::lagchar::stress::law 1.8 400.0 1e6 0.01 3 0.1]
    list [expr {$high > $low}] [expr {$low > $high}]
} -result {1 0}

test stress-law-7 {the law stops on inputs outside its domain} -body {
    list [stress_stop {::lagchar::stress::law -0.1 400.0 1e6 0.01 3 0.1}] \
        [stress_stop {::lagchar::stress::law 1.8 0.0 1e6 0.01 3 0.1}] \
        [stress_stop {::lagchar::stress::law 1.8 400.0 -1 0.01 3 0.1}] \
        [stress_stop {::lagchar::stress::law 1.8 400.0 1e6 0.01 three 0.1}]
} -result {{stress law: Vg is negative (-0.1 V)} {stress law: T is at or below 0 K (0.0 K)} {stress law: negative stress time (-1 s)} {stress law: gamma is not a number (three)}}

# Temperature and time of a profile

# The example at 100 C: 373 K instead of 373.15 K lowers dVt by about 81 uV
# at 50 mV, which is 0.16% and fails the tenth-percent comparison.
test stress-kelvin-1 {100 C is 373.15 K, not 373 K} -body {
    set profile [::lagchar::stress::check_profile $stress_example]
    set shift [::lagchar::stress::shift $profile 1.8]
    set at_37315 [expr {0.0187 * 1.8 ** 3 * exp(-0.13 / (8.617333e-5 * 373.15)) * 315576000.0 ** (1.0 / 6)}]
    set at_373 [expr {0.0187 * 1.8 ** 3 * exp(-0.13 / (8.617333e-5 * 373.0)) * 315576000.0 ** (1.0 / 6)}]
    list [within_tenth_percent $shift $at_37315] [within_tenth_percent $shift $at_373] \
        [format %.0f [expr {($at_37315 - $at_373) * 1e6}]]
} -result {1 0 81}

test stress-time-1 {stress time in seconds, a year being 365.25 days} -body {
    set years [::lagchar::stress::check_profile $stress_example]
    set seconds [::lagchar::stress::check_profile [dict remove [dict replace $stress_example time_s 1e6] time_years]]
    list [expr {[::lagchar::stress::seconds $years] == 10 * 365.25 * 86400}] \
        [expr {[::lagchar::stress::seconds $seconds] == 1e6}]
} -result {1 1}

# The example profile

test stress-example-1 {config/stress.tcl gives 50 mV within 2% at Vg = 1.8 V} -body {
    set profile [::lagchar::stress::load_profile [file join $::project_root config stress.tcl]]
    set shift [::lagchar::stress::shift $profile 1.8]
    list [expr {abs($shift - 0.05) <= 0.02 * 0.05}] [format %.2f [expr {$shift * 1e3}]]
} -result {1 49.93}

test stress-example-2 {config/stress.tcl holds the example values} -body {
    set profile [::lagchar::stress::load_profile [file join $::project_root config stress.tcl]]
    set same [lmap key {A gamma Ea n time_years temperature_c vdd rbb} {
        expr {[dict get $profile $key] == [dict get $stress_example $key]}
    }]
    list $same [dict get $profile state] [dict get $profile vg] [dict size $profile]
} -result {{1 1 1 1 1 1 1 1} all gate 10}

# Profiles that stop

test stress-profile-1 {missing key} -body {
    list [stress_check Ea -] [stress_check state -] [stress_check time_years -]
} -result {{stress profile: missing key Ea} {stress profile: missing key state} {stress profile: missing key time_years or time_s}}

test stress-profile-2 {unknown key} -body {
    stress_check temperature_k 373.15
} -result {stress profile: unknown key temperature_k}

test stress-profile-3 {non-number} -body {
    list [stress_check gamma three] [stress_check n 1/6] [stress_check vdd NaN] [stress_check rbb {}]
} -result {{stress profile: gamma is not a number (three)} {stress profile: n is not a number (1/6)} {stress profile: vdd is not a number (NaN)} {stress profile: rbb is not a number ()}}

test stress-profile-4 {negative time} -body {
    list [stress_check time_years -1] [stress_check time_years - time_s -0.5] [stress_check time_s 1]
} -result {{stress profile: negative stress time (time_years -1)} {stress profile: negative stress time (time_s -0.5)} {stress profile: both time_s and time_years are given}}

test stress-profile-5 {temperature at or below absolute zero} -body {
    list [stress_check temperature_c -273.15] [stress_check temperature_c -300] \
        [stress_check temperature_c -273.1]
} -result {{stress profile: temperature_c -273.15 is at or below 0 K} {stress profile: temperature_c -300 is at or below 0 K} {no error}}

test stress-profile-6 {state of an unknown form} -body {
    list [stress_check state some] [stress_check state {}] \
        [stress_check state {sky130_fd_sc_hd__nor2_1 A}] \
        [stress_check state {sky130_fd_sc_hd__nor2_1 {A 0 A 1}}]
} -result {{stress profile: state some is neither all nor a dict of cells and pin values} {stress profile: state  is neither all nor a dict of cells and pin values} {stress profile: state of sky130_fd_sc_hd__nor2_1 is not a dict of pins and logic values} {stress profile: state of sky130_fd_sc_hd__nor2_1 is not a dict of pins and logic values}}

test stress-profile-7 {state with a value of 2} -body {
    stress_check state {sky130_fd_sc_hd__nor2_1 {A 0 B 2}}
} -result {stress profile: state of sky130_fd_sc_hd__nor2_1: pin B is 2, not 0 or 1}

test stress-profile-8 {profile that is not a dict} -body {
    stress_stop {::lagchar::stress::check_profile {A 0.0187 gamma}}
} -result {stress profile: not a list of distinct keys and values}

test stress-profile-9 {profile files that stop} -body {
    set missing [file join $stress_scratch missing.tcl]
    set empty [stress_file empty.tcl "set other 1\n"]
    set wrong [stress_file wrong.tcl "set profile {A 0.0187}\n"]
    string map [list $stress_scratch SCRATCH] [list \
        [stress_stop {::lagchar::stress::load_profile $missing}] \
        [stress_stop {::lagchar::stress::load_profile $empty}] \
        [stress_stop {::lagchar::stress::load_profile $wrong}]]
} -result {{stress profile: SCRATCH/missing.tcl is missing} {stress profile SCRATCH/empty.tcl: can't read "profile": no such variable} {stress profile SCRATCH/wrong.tcl: missing key gamma}}

# Named states against a cell's inputs

set stress_named [dict replace $stress_example state {sky130_fd_sc_hd__nor2_1 {A 0 B 1}}]

test stress-state-1 {named state of a cell and the every-state profile} -body {
    set profile [::lagchar::stress::check_profile $stress_named]
    list [::lagchar::stress::cell_state $profile sky130_fd_sc_hd__nor2_1 {A B}] \
        [::lagchar::stress::cell_state $stress_example sky130_fd_sc_hd__nor2_1 {A B}]
} -result {{A 0 B 1} all}

test stress-state-2 {named state with an unknown pin} -body {
    set profile [::lagchar::stress::check_profile [dict replace $stress_example state \
        {sky130_fd_sc_hd__nor2_1 {A 0 B 1 C 0}}]]
    stress_stop {::lagchar::stress::cell_state $profile sky130_fd_sc_hd__nor2_1 {A B}}
} -result {stress state of sky130_fd_sc_hd__nor2_1: unknown pin C (inputs A B)}

test stress-state-3 {named state for a cell that it does not name} -body {
    stress_stop {::lagchar::stress::cell_state $stress_named sky130_fd_sc_hd__a21oi_2 {A1 A2 B1}}
} -result {stress state: no state for sky130_fd_sc_hd__a21oi_2}

test stress-state-4 {named state missing one of the cell's pins} -body {
    set profile [::lagchar::stress::check_profile [dict replace $stress_example state \
        {sky130_fd_sc_hd__nor2_1 {A 0}}]]
    stress_stop {::lagchar::stress::cell_state $profile sky130_fd_sc_hd__nor2_1 {A B}}
} -result {stress state of sky130_fd_sc_hd__nor2_1: no value for pin B}

# Stress record

test stress-vg-1 {vg defaults to gate, and a value other than gate or overdrive stops} -body {
    list [dict get [::lagchar::stress::check_profile $::stress_example] vg] [stress_check vg source]
} -result {gate {stress profile: vg source is neither gate nor overdrive}}

test stress-states-1 {every state of the inputs, first pin highest, or the one named state} -body {
    list [::lagchar::stress::states $::stress_example cell_x {A B}] \
        [::lagchar::stress::states [dict replace $::stress_example state {cell_x {A 1 B 0}}] cell_x {A B}]
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {{A 1 B 0}}}

# Operating point output as the deck prints it
proc stress_output {states} {
    set lines {}
    set index 0
    foreach values $states {
        dict for {device fields} $values {
            foreach {field value} $fields {
                lappend lines "st${index}_${device}_$field = $value"
            }
        }
        incr index
    }
    return [join $lines \n]
}

test stress-parse-1 {operating values by state, device and field} -body {
    set output [stress_output {{x0 {vgs 1.8 vds -1e-8 vbs 0 vth 0.7}} {x0 {vgs 0.2 vds -0.1 vbs -0.5 vth 0.8}}}]
    set points [::lagchar::stress::parse_points $output X0 2]
    list [::lagchar::stress::point $points 0 X0] [::lagchar::stress::point $points 1 X0]
} -result {{vgs 1.8 vds -1e-8 vbs 0 vth 0.7} {vgs 0.2 vds -0.1 vbs -0.5 vth 0.8}}

test stress-parse-2 {a garbled line, a value that is no number, a missing device or state fail} -body {
    set good {{x0 {vgs 1.8 vds 0 vbs 0 vth 0.7}}}
    list \
        [stress_stop {::lagchar::stress::parse_points "st0_x0_vgs 1.8" X0 1}] \
        [stress_stop {::lagchar::stress::parse_points [stress_output {{x0 {vgs 1.8 vds 0 vbs 0 vth nan}}}] X0 1}] \
        [stress_stop {::lagchar::stress::parse_points [stress_output $good] {X0 X2} 1}] \
        [stress_stop {::lagchar::stress::parse_points [stress_output $good] X0 2}] \
        [stress_stop {::lagchar::stress::parse_points "st0_x0_vgs\nChecking parameters for BSIM 4.5 model\n = 1.8" X0 1}]
} -result [list \
    {stress: cannot read operating point line: st0_x0_vgs 1.8} \
    {stress: vth of x0 in state 0 is not a number: nan} \
    {stress: no vgs of X2 in state 0} \
    {stress: no vgs of X0 in state 1} \
    {stress: cannot read operating point line: st0_x0_vgs}]

test stress-pfet-1 {a gate just past the threshold magnitude stresses, just short of it does not} -body {
    list [dict get [::lagchar::stress::pfet_stress {vgs 0.701 vds 0 vbs 0 vth 0.700}] stressed] \
        [dict get [::lagchar::stress::pfet_stress {vgs 0.699 vds 0 vbs 0 vth 0.700}] stressed]
} -result {1 0}

# A pfet whose netlist drain sits 0.333 V above its netlist source, gate
# and source at 0 V: seen from the drain, its gate is 0.333 V down and its
# body 1.467 V up
test stress-pfet-2 {a pfet conducting from its netlist drain is judged from the drain} -body {
    set stress [::lagchar::stress::pfet_stress {vgs 0 vds -0.333 vbs -1.8 vth 0.939}]
    list [format %.3f [dict get $stress vgs]] [format %.3f [dict get $stress vsb]] [dict get $stress stressed]
} -result {0.333 1.467 0}

# Two states that stress X0 with |Vgs| of 1.8 V and 1.5 V: the law gives
# (1.5 / 1.8)^3 = 0.5787 of the larger shift to the smaller
proc stress_select {first second} {
    set devices {{name X0 model sky130_fd_pr__pfet_01v8_hvt} {name X1 model sky130_fd_pr__nfet_01v8}}
    set points [::lagchar::stress::parse_points [stress_output [list \
        [list x0 [list vgs $first vds 0 vbs 0 vth 0.7]] [list x0 [list vgs $second vds 0 vbs 0 vth 0.7]]]] X0 2]
    return [::lagchar::stress::select [::lagchar::stress::check_profile $::stress_example] $devices {{A 0} {A 1}} $points]
}

test stress-select-1 {the larger shift over two states is kept, in either order, and an nfet gets none} -body {
    set first [stress_select 1.8 1.5]
    set second [stress_select 1.5 1.8]
    set full [::lagchar::stress::shift [::lagchar::stress::check_profile $::stress_example] 1.8]
    list [dict get $first X0 state] [dict get $second X0 state] \
        [within_tenth_percent [dict get $first X0 dvt] $full] [within_tenth_percent [dict get $second X0 dvt] $full] \
        [dict get $first X1 dvt] [dict get $first X1 stressed]
} -result {{A 0} {A 1} 1 1 0.0 0}

test stress-select-2 {the smaller shift is (1.5 / 1.8)^3 of the larger} -body {
    set profile [::lagchar::stress::check_profile $::stress_example]
    set ratio [expr {[::lagchar::stress::shift $profile 1.5] / [::lagchar::stress::shift $profile 1.8]}]
    within_tenth_percent $ratio 0.5787
} -result 1

test stress-select-3 {a pfet that no state stresses keeps no shift} -body {
    set record [stress_select 0.5 0.6]
    list [dict get $record X0 stressed] [dict get $record X0 dvt] [::lagchar::stress::shifts $record]
} -result {0 0.0 {}}

test stress-select-4 {vg overdrive stops with one line until the body-effect fit is built} -body {
    set devices {{name X0 model sky130_fd_pr__pfet_01v8_hvt}}
    stress_stop {::lagchar::stress::select [dict replace [::lagchar::stress::check_profile $::stress_example] vg overdrive] \
        $devices {{A 0}} {}}
} -result {stress: vg overdrive needs the body-effect fit, which is not built yet}

# Shift bound

set stress_origin "stress profile config/x.tcl"
set stress_nor2 sky130_fd_sc_hd__nor2_1

proc stress_device {model dvt} {
    return [dict create model $model stressed [expr {$dvt > 0}] dvt $dvt]
}

proc stress_bound {record} {
    return [stress_stop {::lagchar::stress::check_bound $record $::stress_nor2 $::stress_origin 0.2}]
}

# A record through select: X0 stressed at |Vgs| = 1.8 V in its only state,
# the nfet X1 unstressed
proc stress_full_record {profile} {
    set devices {{name X0 model sky130_fd_pr__pfet_01v8_hvt} {name X1 model sky130_fd_pr__nfet_01v8}}
    set points [::lagchar::stress::parse_points [stress_output {{x0 {vgs 1.8 vds 0 vbs 0 vth 0.7}}}] X0 1]
    return [::lagchar::stress::select $profile $devices {{A 0}} $points]
}

test stress-bound-1 {the bound is the largest shift of the shift-method study, 200 mV} -body {
    ::lagchar::shift::largest_compared
} -result 0.2

test stress-bound-2 {1 mV past the bound stops, 1 mV inside and the bound itself pass} -body {
    lmap dvt {0.201 0.199 0.2} {
        stress_bound [dict create X0 [stress_device sky130_fd_pr__pfet_01v8_hvt $dvt] \
            X1 [stress_device sky130_fd_pr__nfet_01v8 0.0]]
    }
} -result [list \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X0 shifted by 201.0 mV, past the 200 mV that the shift-method study compared" \
    "no error" "no error"]

test stress-bound-3 {of two pfets, the one past the bound is named, first or last} -body {
    set past [stress_device sky130_fd_pr__pfet_01v8_hvt 0.2013]
    set inside [stress_device sky130_fd_pr__pfet_01v8_hvt 0.1507]
    list [stress_bound [dict create X2 $past X3 $inside]] [stress_bound [dict create X3 $inside X2 $past]]
} -result [lrepeat 2 "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X2 shifted by 201.3 mV, past the 200 mV that the shift-method study compared"]

test stress-bound-4 {of two pfets past the bound, the larger shift is named, first or last} -body {
    set larger [stress_device sky130_fd_pr__pfet_01v8_hvt 0.35]
    set smaller [stress_device sky130_fd_pr__pfet_01v8_hvt 0.25]
    list [stress_bound [dict create X2 $larger X3 $smaller]] [stress_bound [dict create X3 $smaller X2 $larger]]
} -result [lrepeat 2 "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X2 shifted by 350.0 mV, past the 200 mV that the shift-method study compared"]

test stress-bound-5 {nfets at 0 and pfets inside the bound pass} -body {
    stress_bound [dict create \
        X0 [stress_device sky130_fd_pr__nfet_01v8 0.0] X1 [stress_device sky130_fd_pr__nfet_01v8 0.0] \
        X2 [stress_device sky130_fd_pr__pfet_01v8_hvt 0.1507] X3 [stress_device sky130_fd_pr__pfet_01v8_hvt 0.0868]]
} -result "no error"

test stress-bound-9 {a shift below 0 is refused, 1 mV past and 0 itself accepted} -body {
    set inside [stress_device sky130_fd_pr__pfet_01v8_hvt 0.05]
    list [stress_bound [dict create X0 $inside X2 [stress_device sky130_fd_pr__pfet_01v8_hvt -0.001]]] \
        [stress_bound [dict create X2 [stress_device sky130_fd_pr__pfet_01v8_hvt -0.001] X0 $inside]] \
        [stress_bound [dict create X0 $inside X2 [stress_device sky130_fd_pr__pfet_01v8_hvt 0.0]]]
} -result [list \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X2 shifted by -1.0 mV, below the 0 mV that the shift-method study starts from" \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X2 shifted by -1.0 mV, below the 0 mV that the shift-method study starts from" \
    "no error"]

test stress-bound-6 {a garbled record or bound stops} -body {
    set good [stress_device sky130_fd_pr__pfet_01v8_hvt 0.1]
    list [stress_bound [dict create X0 $good X1 [dict replace $good dvt nan]]] \
        [stress_bound [dict create X0 [dict remove $good dvt] X1 $good]] \
        [stress_bound [dict create X0 "model \{"]] \
        [stress_bound {X0}] [stress_bound {}] \
        [stress_stop {::lagchar::stress::check_bound [dict create X0 $good] $stress_nor2 $stress_origin {}}]
} -result [list \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X1 has no shift that is a number" \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X0 has no shift that is a number" \
    "stress profile config/x.tcl: sky130_fd_sc_hd__nor2_1 X0 has no shift that is a number" \
    "stress profile config/x.tcl: record of sky130_fd_sc_hd__nor2_1 is not a dict of devices" \
    "stress profile config/x.tcl: record of sky130_fd_sc_hd__nor2_1 is not a dict of devices" \
    "stress profile config/x.tcl: shift bound  is not a number"]

# The law stays unbounded and gives 2.846 V with Ea = 0. The record that
# select makes from it is what the stress stage refuses.
test stress-bound-7 {the example with Ea = 0 gives 2.846 V at 1.8 V, and its record stops} -body {
    set path [file join $::cases_dir stress_ea_zero_profile.tcl]
    set profile [::lagchar::stress::load_profile $path]
    set example [::lagchar::stress::load_profile [file join $::project_root config stress.tcl]]
    set same [expr {[dict remove $profile Ea] eq [dict remove $example Ea]}]
    set shift [::lagchar::stress::shift $profile 1.8]
    set record [stress_full_record $profile]
    list $same [dict get $profile Ea] [format %.3f $shift] \
        [within_tenth_percent $shift [expr {0.0187 * 5.832 * 315576000.0 ** (1.0 / 6)}]] \
        [stress_stop {::lagchar::stress::check_bound $record $stress_nor2 "stress profile $path" \
            [::lagchar::shift::largest_compared]}]
} -result [list 1 0 2.846 1 "stress profile [file join $::cases_dir stress_ea_zero_profile.tcl]:\
    sky130_fd_sc_hd__nor2_1 X0 shifted by 2845.6 mV, past the 200 mV that the shift-method study compared"]

test stress-bound-8 {the test profile gives 150.07 mV at 1.8 V, and its record passes} -body {
    set profile [::lagchar::stress::load_profile [file join $::cases_dir stress_test_profile.tcl]]
    set record [stress_full_record $profile]
    list [format %.2f [expr {1000.0 * [dict get $record X0 dvt]}]] [dict get $record X1 dvt] \
        [stress_stop {::lagchar::stress::check_bound $record $stress_nor2 $stress_origin \
            [::lagchar::shift::largest_compared]}]
} -result {150.07 0.0 {no error}}

file delete -force $stress_scratch
cleanupTests

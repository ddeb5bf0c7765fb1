source [file join [file dirname [file normalize [info script]]] common.tcl]

proc measure_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc measure_close {actual expected} {
    return [expr {abs($actual - $expected) <= 1e-9 * abs($expected)}]
}

# Values of a 1x2 grid of a positive unate arc at 1.8 V
set measure_grid {
    p0_0_delay_rise 1.8105e-11 p0_0_slew_rise 2.41e-11 p0_0_settle_rise 1.7999
    p0_0_delay_fall 1.52e-11 p0_0_slew_fall 1.93e-11 p0_0_settle_fall 1.2e-05
    p0_1_delay_rise 4.05e-11 p0_1_slew_rise 6.12e-11 p0_1_settle_rise 1.7998
    p0_1_delay_fall 3.31e-11 p0_1_slew_fall 4.87e-11 p0_1_settle_fall 2.5e-05
}

# ngspice output with a print line per value, the measure lines beside them
# and a line of noise
proc measure_output {values {leave_out ""}} {
    set lines {"No. of Data Rows : 114"}
    dict for {name value} $values {
        if {$name eq $leave_out} {
            continue
        }
        lappend lines [format "%-20s=  %s targ=  1.0e-10 trig=  2.0e-11" $name $value]
        lappend lines "$name = $value"
    }
    return "[join $lines \n]\n"
}

proc measure_delay {values {leave_out ""}} {
    return [::lagchar::measure::delay_deck 1 2 positive_unate 1.8 [measure_output $values $leave_out]]
}

proc measure_settle {name value} {
    set values $::measure_grid
    dict set values $name $value
    return [measure_stop {measure_delay $values}]
}

# Delay decks

test measure-delay-1 {all values present} -body {
    set values [measure_delay $measure_grid]
    list [dict size $values] [expr {[lsort -stride 2 $values] eq [lsort -stride 2 $measure_grid]}]
} -result {12 1}

test measure-delay-2 {negative unate arc reads the same names} -body {
    set values [::lagchar::measure::delay_deck 1 2 negative_unate 1.8 [measure_output $measure_grid]]
    expr {[lsort -stride 2 $values] eq [lsort -stride 2 $measure_grid]}
} -result 1

test measure-delay-3 {missing value names the point} -body {
    list [measure_stop {measure_delay $measure_grid p0_1_slew_fall}] \
        [measure_stop {measure_delay $measure_grid p0_0_delay_rise}] \
        [measure_stop {measure_delay $measure_grid p0_1_settle_rise}]
} -result {{point 0,1: no slew for the output fall} {point 0,0: no delay for the output rise} {point 0,1: no settle for the output rise}}

test measure-delay-4 {rise settled just past 10% of the rail} -body {
    measure_settle p0_1_settle_rise [expr {1.8 - 0.18 - 1e-6}]
} -match glob -result {point 0,1: output rise settled at 1.619999* V, not within 10% of 1.8 V}

test measure-delay-5 {rise settled just inside 10% of the rail} -body {
    measure_settle p0_1_settle_rise [expr {1.8 - 0.18 + 1e-6}]
} -result {no error}

test measure-delay-6 {fall settled just past 10% of the rail} -body {
    measure_settle p0_1_settle_fall [expr {0.18 + 1e-6}]
} -match glob -result {point 0,1: output fall settled at 0.180001* V, not within 10% of 0.0 V}

test measure-delay-7 {fall settled just inside 10% of the rail} -body {
    measure_settle p0_1_settle_fall [expr {0.18 - 1e-6}]
} -result {no error}

test measure-delay-8 {overshoot past the rail is checked both ways} -body {
    list [measure_settle p0_0_settle_rise [expr {1.8 + 0.18 + 1e-6}]] \
        [measure_settle p0_0_settle_rise [expr {1.8 + 0.18 - 1e-6}]] \
        [measure_settle p0_0_settle_fall [expr {-0.18 - 1e-6}]] \
        [measure_settle p0_0_settle_fall [expr {-0.18 + 1e-6}]]
} -match glob -result {{point 0,0: output rise settled at 1.980001* V, not within 10% of 1.8 V} {no error} {point 0,0: output fall settled at -0.180001* V, not within 10% of 0.0 V} {no error}}

test measure-delay-9 {zero or negative slew} -body {
    list [measure_settle p0_1_slew_rise 0] [measure_settle p0_0_slew_fall 0.0] \
        [measure_settle p0_0_slew_rise -1e-12] [measure_settle p0_0_slew_rise 1e-15]
} -result {{point 0,1: output rise slew is not positive} {point 0,0: output fall slew is not positive} {point 0,0: output rise slew is not positive} {no error}}

# Tables in library units

test measure-tables-1 {delay and slew in ns with the derate} -body {
    set values $measure_grid
    dict set values p0_1_slew_rise 1e-11
    set tables [::lagchar::measure::delay_tables $values 1 2 1e-9 0.5]
    set cell_rise [dict get $tables cell_rise]
    set rise_transition [dict get $tables rise_transition]
    list [lsort [dict keys $tables]] [llength $cell_rise] [llength [lindex $cell_rise 0]] \
        [measure_close [lindex $cell_rise 0 0] 0.018105] \
        [measure_close [lindex $rise_transition 0 1] 0.02] \
        [measure_close [lindex [dict get $tables cell_fall] 0 1] 0.0331] \
        [measure_close [lindex [dict get $tables fall_transition] 0 0] 0.0386]
} -result {{cell_fall cell_rise fall_transition rise_transition} 1 2 1 1 1 1}

test measure-tables-2 {derate of one leaves the slew as measured} -body {
    set tables [::lagchar::measure::delay_tables $measure_grid 1 2 1e-9 1.0]
    measure_close [lindex [dict get $tables rise_transition] 0 0] 0.0241
} -result 1

# Pin capacitance

test measure-pincap-1 {each edge the mean of its charge per volt to the threshold and over the swing, in pF} -body {
    # 4.5 fC to 0.9 V is 5 fF and 2.7 fC down to it 3 fF; 7.2 fC over
    # 1.8 V is 4 fF, so the rise is 4.5 fF and the fall 3.5 fF
    set result [::lagchar::measure::pin_capacitances {c_a_charge_rise -4.5e-15 c_a_charge_fall 2.7e-15} {A} \
        {vdd 1.8 shares {rise 0.5 fall 0.5}} 1e-12]
    set other [::lagchar::measure::pin_capacitances {c_a_charge_rise -2.7e-15 c_a_charge_fall 4.5e-15} {A} \
        {vdd 1.8 shares {rise 0.5 fall 0.5}} 1e-12]
    list [dict keys $result] [format %.6f [dict get $result A rise]] [format %.6f [dict get $result A fall]] \
        [format %.6f [dict get $other A rise]] [format %.6f [dict get $other A fall]]
} -result {A 0.004500 0.003500 0.003500 0.004500}

test measure-pincap-4 {a linear input reads its own capacitance on both edges, at a 30% threshold too} -body {
    set result [::lagchar::measure::pin_capacitances {c_a_charge_rise -1.08e-14 c_a_charge_fall 2.52e-14} {A} \
        {vdd 1.8 shares {rise 0.3 fall 0.7}} 1e-15]
    list [format %.6f [dict get $result A rise]] [format %.6f [dict get $result A fall]]
} -result {20.000000 20.000000}

test measure-pincap-5 {delay thresholds that differ between the edges fail} -body {
    measure_stop {::lagchar::measure::pin_capacitances {c_a_charge_rise -4.5e-15 c_a_charge_fall 2.2e-15} {A} \
        {vdd 1.8 shares {rise 0.5 fall 0.7}} 1e-12}
} -result {pin capacitance: the delay threshold lies at 0.5 of the swing for the rise and 0.3 for the fall, so the charges to it do not cover the swing once}

test measure-pincap-2 {charge of the wrong sign, and a garbled charge} -body {
    set timing {vdd 1.8 shares {rise 0.5 fall 0.5}}
    list [measure_stop {::lagchar::measure::pin_capacitances {c_a_charge_rise 4.5e-15 c_a_charge_fall 4.4e-15} {A} $timing 1e-12}] \
        [measure_stop {::lagchar::measure::pin_capacitances {c_a_charge_rise -4.5e-15 c_a_charge_fall -4.4e-15} {A} $timing 1e-12}] \
        [measure_stop {::lagchar::measure::pin_capacitances {c_a_charge_rise x c_a_charge_fall 4.4e-15} {A} $timing 1e-12}] \
        [measure_stop {::lagchar::measure::pin_capacitances {c_a_charge_rise -4.5e-15} {A} $timing 1e-12}]
} -match glob -result {{pin A: capacitance is not positive (rise -0.005*} {pin A: capacitance is not positive (rise 0.005*fall -0.00488*} {pin A: charge "x" for the rise is not a number} {pin A: no charge for the fall}}

test measure-pincap-3 {missing charge names the pin} -body {
    measure_stop {::lagchar::measure::pincap_deck {A B} \
        "c_a_charge_rise = -4.5e-15\nc_a_charge_fall = 4.4e-15\nc_b_charge_rise = -4.1e-15\n"}
} -result {pin B: no charge for the fall}

# Printed values

test measure-printed-1 {print lines read and measure lines skipped} -body {
    ::lagchar::measure::printed [measure_output {p0_0_delay_rise 1.8105e-11}]
} -result {p0_0_delay_rise 1.8105e-11}

test measure-printed-2 {value that is not a number} -body {
    measure_stop {::lagchar::measure::printed "p0_0_delay_rise = 1.8105e-11\nname = abc\n"}
} -result {measure: name printed as "abc"}

test measure-printed-3 {value that is not finite} -body {
    list [measure_stop {::lagchar::measure::printed "p0_0_slew_rise = nan\n"}] \
        [measure_stop {::lagchar::measure::printed "p0_0_slew_rise = inf\n"}]
} -result {{measure: p0_0_slew_rise printed as "nan"} {measure: p0_0_slew_rise printed as "inf"}}

# Disable decks

set measure_limits {minimum_current 1e-6 current_fraction 0.1}

# One point of a disable, edge rise, with the given printed values
proc measure_disable {values {limits ""}} {
    if {$limits eq ""} {
        set limits $::measure_limits
    }
    set output [measure_output $values]
    return [measure_stop {::lagchar::measure::deck_values 1 1 {rise {enabled delay rest}} 1.8 $limits $output}]
}

test measure-limits-1 {limits come from the sizing} -body {
    ::lagchar::measure::limits {tstart 20e-12 disable_current_fraction 0.2 disable_minimum_current 3e-6}
} -result {minimum_current 3e-6 current_fraction 0.2}

test measure-disable-1 {values read under their names} -body {
    ::lagchar::measure::deck_values 1 1 {rise {enabled delay rest}} 1.8 $measure_limits \
        [measure_output {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 1e-6}]
} -result {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 1e-6}

# The limit is a tenth of 2e-4 A, 2e-5 A either way
test measure-disable-2 {current left just past and just inside its fraction} -body {
    list [measure_disable {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 2.0001e-5}] \
        [measure_disable {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 1.9999e-5}] \
        [measure_disable {p0_0_enabled -2e-4 p0_0_delay_rise 3e-11 p0_0_rest -2.0001e-5}] \
        [measure_disable {p0_0_enabled -2e-4 p0_0_delay_rise 3e-11 p0_0_rest -1.9999e-5}] \
        [measure_disable {p0_0_enabled -2e-4 p0_0_delay_rise 3e-11 p0_0_rest 2.0001e-5}]
} -result [list {point 0,0: current still 2.0001e-5 A of 2e-4 A enabled when the run ended} {no error} \
    {point 0,0: current still -2.0001e-5 A of -2e-4 A enabled when the run ended} {no error} \
    {point 0,0: current still 2.0001e-5 A of -2e-4 A enabled when the run ended}]

test measure-disable-3 {fraction taken from the limits} -body {
    set values {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 3e-5}
    list [measure_disable $values] [measure_disable $values {minimum_current 1e-6 current_fraction 0.2}]
} -result {{point 0,0: current still 3e-5 A of 2e-4 A enabled when the run ended} {no error}}

test measure-disable-4 {enabled current just below and just above the minimum} -body {
    list [measure_disable {p0_0_enabled -0.9999e-6 p0_0_delay_rise 3e-11 p0_0_rest 0}] \
        [measure_disable {p0_0_enabled -1.0001e-6 p0_0_delay_rise 3e-11 p0_0_rest 0}] \
        [measure_disable {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11 p0_0_rest 0} {minimum_current 3e-4 current_fraction 0.1}]
} -result {{point 0,0: enabled current -0.9999e-6 A is below 1e-6 A} {no error} {point 0,0: enabled current 2e-4 A is below 3e-4 A}}

test measure-disable-5 {missing rest, enabled or delay} -body {
    list [measure_disable {p0_0_enabled 2e-4 p0_0_delay_rise 3e-11}] \
        [measure_disable {p0_0_delay_rise 3e-11 p0_0_rest 0}] \
        [measure_disable {p0_0_enabled 2e-4 p0_0_rest 0}]
} -result {{point 0,0: no rest for the output rise} {point 0,0: no enabled for the output rise} {point 0,0: no delay for the output rise}}

# Load steps

# A combinational deck at 1.8 V in which every delay and slew rises by 10 ps
# a load, except the named quantity, whose rows are given in ps
proc measure_loads {name rows} {
    set row_count [llength $rows]
    set column_count [llength [lindex $rows 0]]
    set values {}
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $column_count} {incr column} {
            set point "p${row}_$column"
            foreach edge {rise fall} rail {1.8 0.0} {
                dict set values ${point}_delay_$edge [expr {(20 + 10 * $column) * 1e-12}]
                dict set values ${point}_slew_$edge [expr {(30 + 10 * $column) * 1e-12}]
                dict set values ${point}_settle_$edge $rail
            }
            dict set values ${point}_$name [expr {[lindex $rows $row $column] * 1e-12}]
        }
    }
    set output [measure_output $values]
    return [measure_stop {::lagchar::measure::delay_deck $row_count $column_count positive_unate 1.8 $output}]
}

# A one-row disable deck with the given delays in ps
proc measure_disable_loads {delays} {
    set values {}
    set column 0
    foreach delay $delays {
        dict set values p0_${column}_enabled 2e-4
        dict set values p0_${column}_delay_rise [expr {$delay * 1e-12}]
        dict set values p0_${column}_rest 0
        incr column
    }
    set output [measure_output $values]
    return [measure_stop {::lagchar::measure::deck_values 1 $column {rise {enabled delay rest}} 1.8 \
        $::measure_limits $output}]
}

test measure-loads-1 {flat row of a load on a dangling node} -body {
    measure_loads delay_rise {{55.7 55.7 55.7 55.7 55.7 55.7 55.7}}
} -result {point 0,1: output rise delay rises by 0.0000 ps from load 0 to 1, not more than 0.0557 ps}

test measure-loads-2 {small delays step just past and just inside 0.05 ps} -body {
    list [measure_loads delay_rise {{10 10.0501 20}}] \
        [measure_loads delay_rise {{10 20 20.0499}}] \
        [measure_loads delay_rise {{10 10.0499 20}}]
} -result {{no error} {point 0,2: output rise delay rises by 0.0499 ps from load 1 to 2, not more than 0.0500 ps} {point 0,1: output rise delay rises by 0.0499 ps from load 0 to 1, not more than 0.0500 ps}}

# At 1000 ps the bound is 0.1% of the larger value: 1.0010005 ps for a step
# of 1.0005 ps, which 0.1% of the smaller value would pass
test measure-loads-3 {large delays step just past and just inside 0.1%} -body {
    list [measure_loads delay_fall {{1000 1001.002}}] \
        [measure_loads delay_fall {{1000 1000.999}}] \
        [measure_loads delay_fall {{1000 1001.0005}}]
} -result {{no error} {point 0,1: output fall delay rises by 0.9990 ps from load 0 to 1, not more than 1.0010 ps} {point 0,1: output fall delay rises by 1.0005 ps from load 0 to 1, not more than 1.0010 ps}}

test measure-loads-4 {falling step first or last} -body {
    list [measure_loads delay_rise {{20 19.9 30}}] \
        [measure_loads delay_rise {{20 30 29.9}}]
} -result {{point 0,1: output rise delay falls by 0.1000 ps from load 0 to 1, where it must rise by more than 0.0500 ps} {point 0,2: output rise delay falls by 0.1000 ps from load 1 to 2, where it must rise by more than 0.0500 ps}}

test measure-loads-5 {slews flat, falling and just rising} -body {
    list [measure_loads slew_fall {{30 30 40}}] \
        [measure_loads slew_rise {{30 40 39}}] \
        [measure_loads slew_rise {{30 30.0499 40}}] \
        [measure_loads slew_rise {{30 30.0501 40}}]
} -result {{point 0,1: output fall slew rises by 0.0000 ps from load 0 to 1, not more than 0.0500 ps} {point 0,2: output rise slew falls by 1.0000 ps from load 1 to 2, where it must rise by more than 0.0500 ps} {point 0,1: output rise slew rises by 0.0499 ps from load 0 to 1, not more than 0.0500 ps} {no error}}

test measure-loads-6 {every row is checked, rows are not compared} -body {
    list [measure_loads delay_fall {{20 30 40} {25 35 35}}] \
        [measure_loads delay_fall {{40 50 60} {20 30 40}}]
} -result {{point 1,2: output fall delay rises by 0.0000 ps from load 1 to 2, not more than 0.0500 ps} {no error}}

test measure-loads-7 {one column has no step} -body {
    list [measure_loads delay_rise {{40} {20}}] [measure_loads slew_fall {{55.7}}]
} -result {{no error} {no error}}

test measure-loads-8 {disable flat within the bound} -body {
    list [measure_disable_loads {46.664 46.664 46.664 46.664 46.664 46.664 46.664}] \
        [measure_disable_loads {46.664 46.7139 46.664}] \
        [measure_disable_loads {100 100.0999 100}]
} -result {{no error} {no error} {no error}}

test measure-loads-9 {disable stepping just past the bound either way} -body {
    list [measure_disable_loads {46.664 46.7141 46.7141}] \
        [measure_disable_loads {46.664 46.664 46.6139}] \
        [measure_disable_loads {100 100 100.1012}]
} -result {{point 0,1: output rise delay changes by 0.0501 ps from load 0 to 1, more than 0.0500 ps for a disable} {point 0,2: output rise delay changes by 0.0501 ps from load 1 to 2, more than 0.0500 ps for a disable} {point 0,2: output rise delay changes by 0.1012 ps from load 1 to 2, more than 0.1001 ps for a disable}}

test measure-loads-10 {quantities with no load rule} -body {
    set output [measure_output {p0_0_delay_rise 2e-11 p0_0_slew_rise 3e-11 p0_1_delay_rise 3e-11 p0_1_slew_rise 4e-11}]
    measure_stop {::lagchar::measure::deck_values 1 2 {rise {delay slew}} 1.8 $measure_limits $output}
} -result {measure: no load rule for the quantities {delay slew}}

test measure-loads-11 {bound of a pair in either order} -body {
    list [::lagchar::measure::step_bound 10e-12 10.1e-12] \
        [::lagchar::measure::step_bound 1e-9 -1.5e-9] \
        [::lagchar::measure::step_bound -1.5e-9 1e-9]
} -result {5e-14 1.5e-12 1.5e-12}

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set chain_scratch [file join /tmp lagchar_chain_test[pid]]
file delete -force $chain_scratch
file mkdir $chain_scratch
set chain_cases [file join $::cases_dir chain]
set chain_sample [file join $::project_root liberty tt_025C_1v80.lib]
set chain_cell sky130_fd_sc_hd__nor2_1
set chain_runs 0

proc chain_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc chain_one_line {message} {
    expr {[string first \n $message] < 0 && [string match "chain: *" $message]}
}

proc chain_folder {} {
    incr ::chain_runs
    return [file join $::chain_scratch run$::chain_runs]
}

proc chain_near {value expected bound} {
    expr {abs($value - $expected) <= $bound}
}

# Stage of one start edge by its number
proc chain_stage {record edge index} {
    lindex [dict get $record paths $edge stages] [expr {$index - 1}]
}

# Made-up library

test chain-fixed-1 {on constant tables the period is worked from the table values} -body {
    set record [::lagchar::chain::run [file join $chain_cases fixed.lib] [chain_folder]]

    # cell_rise 0.100 ns and cell_fall 0.050 ns. A rising start falls at
    # the odd stages (6 of them) and rises at the even ones (5), and a
    # falling start the other way round.
    set rise_start [expr {6 * 50.0 + 5 * 100.0}]
    set fall_start [expr {6 * 100.0 + 5 * 50.0}]
    set period [expr {$rise_start + $fall_start}]

    set edges {}
    foreach stage [dict get $record paths rise stages] {
        append edges [string index [dict get $stage from_edge] 0]
    }
    list [chain_near [dict get $record period] $period 0.01] \
        [chain_near [dict get $record paths rise arrival] $rise_start 0.01] \
        [chain_near [dict get $record paths fall arrival] $fall_start 0.01] \
        [dict get $record paths rise end_edge] [dict get $record paths fall end_edge] $edges \
        [dict get $record iterations] \
        [chain_near [dict get $record input_slew rise] 60.0 0.01] \
        [chain_near [dict get $record input_slew fall] 40.0 0.01] \
        [chain_near [dict get $record first_slew] 10.0 0.01] \
        [dict get $record pin_capacitance] [dict get $record load]
} -result {1 1 1 fall rise rfrfrfrfrfr 2 1 1 1 2.500000 2.500000}

# Period error

test chain-error-1 {the bound is 10% either way} -body {
    set verdicts {}
    foreach predicted {1100.1 1099.9 899.9 900.1} {
        set error [::lagchar::chain::period_error $predicted 1000.0]
        lappend verdicts [format %.2f [dict get $error error_pct]] [dict get $error pass]
    }
    set verdicts
} -result {10.01 0 9.99 1 -10.01 0 -9.99 1}

test chain-error-2 {the fields of a judged period} -body {
    set error [::lagchar::chain::period_error 1702.5 1650]
    dict set error error_pct [format %.4f [dict get $error error_pct]]
    set error
} -result {predicted 1702.5 simulated 1650.0 error_pct 3.1818 pass 1}

test chain-error-3 {a period that is not a positive number fails with one line} -body {
    set messages {}
    foreach pair {{0 1000} {1000 -1} {nan 1000} {1000 x}} {
        lappend messages [chain_stop {::lagchar::chain::period_error {*}$pair}]
    }
    join $messages \n
} -result {chain: predicted period "0" is not a positive number
chain: simulated period "-1" is not a positive number
chain: predicted period "nan" is not a positive number
chain: simulated period "x" is not a positive number}

# Slew iteration

test chain-limit-1 {a limit of one iteration stops the sample, naming the count and the last change} -body {
    set message [chain_stop {::lagchar::chain::run $chain_sample [chain_folder] -iterations 1}]
    list [chain_one_line $message] [regexp {^chain: chain on tt_025C_1v80\.lib: OpenSTA stopped on "Error: ring\.tcl, \d+ chain: iteration limit 1 reached with the input slews still moving by 86\.6340 ps", see /\S+/sta\.log$} $message]
} -result {1 1}

test chain-limit-2 {slews that swap every iteration stop at the default count} -body {
    set message [chain_stop {::lagchar::chain::run [file join $chain_cases swapping.lib] [chain_folder]}]
    list [chain_one_line $message] [regexp {chain: iteration limit 10 reached with the input slews still moving by 180\.0000 ps"} $message]
} -result {1 1}

test chain-limit-3 {the sample settles within a limit of two} -body {
    set record [::lagchar::chain::run $chain_sample [chain_folder] -iterations 2]
    list [dict get $record iterations] [expr {[dict get $record last_change] < 0.1}]
} -result {2 1}

test chain-limit-4 {an iteration count that is not a positive whole number fails} -body {
    list [chain_stop {::lagchar::chain::run $chain_sample [chain_folder] -iterations 0}] \
        [chain_stop {::lagchar::chain::run $chain_sample [chain_folder] -iterations 2.5}] \
        [chain_stop {::lagchar::chain::run $chain_sample [chain_folder] -limit 2}] \
        [chain_stop {::lagchar::chain::run $chain_sample [chain_folder] -iterations}]
} -result {{chain: iteration count "0" is not a positive whole number} {chain: iteration count "2.5" is not a positive whole number} {chain: unknown option -limit} {chain: options -iterations are not names and values}}

# Failures

test chain-fail-1 {a missing library fails with one line} -body {
    set missing [file join $chain_cases missing.lib]
    set message [chain_stop {::lagchar::chain::run $missing [chain_folder]}]
    list [chain_one_line $message] [string map [list $missing MISSING] $message]
} -result {1 {chain: cannot read library MISSING}}

test chain-fail-2 {an OpenSTA warning on the library fails the run} -body {
    set message [chain_stop {::lagchar::chain::run [file join $chain_cases fixed_bad_sense.lib] [chain_folder]}]
    list [chain_one_line $message] \
        [regexp {^chain: chain on fixed_bad_sense\.lib: OpenSTA warned "Warning \d+: \S+fixed_bad_sense\.lib line \d+, unknown timing_sense sideways\.", see } $message]
} -result {1 1}

test chain-fail-3 {a library that the template reader refuses fails before OpenSTA runs} -body {
    set folder [chain_folder]
    set message [chain_stop {::lagchar::chain::run [file join $::cases_dir mapping_good.lib] $folder}]
    list [chain_one_line $message] [file exists [file join $folder sta.log]]
} -result {1 0}

test chain-fail-4 {a record that is missing or short of a stage fails} -body {
    set folder [chain_folder]
    file mkdir $folder
    set path [file join $folder record.tcl]
    set missing [chain_stop {::lagchar::chain::read_result $path test 10}]
    set record [::lagchar::chain::run [file join $chain_cases fixed.lib] [chain_folder]]
    dict set record paths fall stages [lrange [dict get $record paths fall stages] 1 end]
    ::lagchar::write_atomic $path $record
    set short [chain_stop {::lagchar::chain::read_result $path test 10}]
    string map [list $path RECORD] [list $missing $short]
} -result {{chain: test: OpenSTA wrote no record RECORD} {chain: test: record RECORD does not give 11 stages from a fall start}}

# Sample library

test chain-table-1 {table_delay gives the table value at a grid point and fails outside the grid} -body {
    list [::lagchar::chain::table_delay $chain_sample $chain_cell A Y cell_rise 0.01 0.0005] \
        [chain_stop {::lagchar::chain::table_delay $chain_sample $chain_cell A Y cell_rise 2.0 0.001}] \
        [chain_stop {::lagchar::chain::table_delay $chain_sample $chain_cell C Y cell_rise 0.1 0.001}]
} -result {0.063887 {chain: tt_025C_1v80.lib sky130_fd_sc_hd__nor2_1 Y from A cell_rise: index_1 2.0 lies outside 0.0100000000 to 1.5000000000} {chain: tt_025C_1v80.lib sky130_fd_sc_hd__nor2_1 Y from C cell_rise: 0 tables, not one}}

# A middle stage is loaded by the next stage's A pin, which is the rise
# capacitance that the record holds when the output rises, and the last
# stage by the set load. Library units are ns and pF.
test chain-table-2 {stage delays and slews of the sample are its table values at the recorded slew and load} -body {
    set record [::lagchar::chain::run $chain_sample [chain_folder]]
    puts "    predicted period on the sample at tt: [format %.3f [dict get $record period]] ps,\
        [dict get $record iterations] iterations"
    set checks {}
    foreach {edge index table transition load} [list \
            rise 6 cell_rise rise_transition [dict get $record pin_capacitance] \
            rise 11 cell_fall fall_transition [dict get $record load] \
            fall 11 cell_rise rise_transition [dict get $record load]] {
        set stage [chain_stage $record $edge $index]
        set slew [expr {[dict get $stage input_slew] / 1000.0}]
        set delay [expr {1000.0 * [::lagchar::chain::table_delay $chain_sample $chain_cell A Y $table $slew [expr {$load / 1000.0}]]}]
        set output [expr {1000.0 * [::lagchar::chain::table_delay $chain_sample $chain_cell A Y $transition $slew [expr {$load / 1000.0}]]}]
        lappend checks [dict get $stage instance] [chain_near [dict get $stage delay] $delay 0.01] \
            [chain_near [dict get $stage output_slew] $output 0.01]
    }
    set checks
} -result {stage6 1 1 stage11 1 1 stage11 1 1}

file delete -force $chain_scratch
cleanupTests

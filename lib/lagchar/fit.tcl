# log-law and square-root-law fits of the ring's degradation

namespace eval ::lagchar::fit {
    variable settings {
        b_low 0.0
        b_high 4.0
        steps 400
    }
    variable least_log_points 3
    variable least_sqrt_points 4
}

# Input checks

# A list of finite numbers, or one line naming what it is
proc ::lagchar::fit::numbers {what values} {
    if {![string is list $values]} {
        ::lagchar::fail "fit: the $what are not a list"
    }
    set index 0
    foreach value $values {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "fit: $what point $index reads \"$value\", not a finite number"
        }
        incr index
    }
    return $values
}

proc ::lagchar::fit::same_length {first first_name second second_name} {
    if {[llength $first] != [llength $second]} {
        ::lagchar::fail "fit: [llength $first] $first_name against [llength $second] $second_name"
    }
}

# Degradation rate

# Fresh less aged frequency over fresh, in percent, with f = 1 / period
proc ::lagchar::fit::degradation {fresh_period aged_period} {
    foreach {name period} [list fresh $fresh_period aged $aged_period] {
        if {![::lagchar::finite $period] || $period <= 0} {
            ::lagchar::fail "fit: the $name period \"$period\" is not a positive number"
        }
    }
    set fresh [expr {1.0 / $fresh_period}]
    set aged [expr {1.0 / $aged_period}]
    return [expr {100.0 * ($fresh - $aged) / $fresh}]
}

# Log law

# Rate = S * log10(t + 1), a line through the origin in x = log10(t + 1).
# A held-out point is left out of the fit and predicted from it, and its
# prediction error is measured less predicted, like the residuals.
proc ::lagchar::fit::log_law {times rates {held_out ""}} {
    variable least_log_points
    numbers times $times
    numbers rates $rates
    same_length $times times $rates rates
    set index 0
    foreach time $times {
        if {$time <= 0} {
            ::lagchar::fail "fit: stress time point $index is $time s, not positive"
        }
        incr index
    }
    if {$held_out ne "" && (![string is integer -strict $held_out]
            || $held_out < 0 || $held_out >= [llength $times])} {
        ::lagchar::fail "fit: held-out point \"$held_out\" is not an index of the [llength $times] points"
    }

    set used_times {}
    set used_rates {}
    set index 0
    foreach time $times rate $rates {
        if {$held_out eq "" || $index != $held_out} {
            lappend used_times $time
            lappend used_rates $rate
        }
        incr index
    }
    set count [llength $used_times]
    if {$count < $least_log_points} {
        set after [expr {$held_out eq "" ? "" : " after holding one out"}]
        ::lagchar::fail "fit: the log law needs $least_log_points points and has $count$after"
    }

    set sxx 0.0
    set sxy 0.0
    foreach time $used_times rate $used_rates {
        set x [expr {log10($time + 1.0)}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $rate}]
    }
    set slope [expr {$sxy / $sxx}]
    set residuals {}
    set sse 0.0
    foreach time $used_times rate $used_rates {
        set residual [expr {$rate - $slope * log10($time + 1.0)}]
        lappend residuals $residual
        set sse [expr {$sse + $residual * $residual}]
    }
    set fit [dict create S $slope \
        standard_error [expr {sqrt($sse / ($count - 1) / $sxx)}] \
        residuals $residuals \
        rms [expr {sqrt($sse / $count)}]]

    if {$held_out ne ""} {
        set time [lindex $times $held_out]
        set rate [lindex $rates $held_out]
        set predicted [expr {$slope * log10($time + 1.0)}]
        dict set fit held_time $time
        dict set fit held_rate $rate
        dict set fit predicted $predicted
        dict set fit prediction_error [expr {$rate - $predicted}]
    }
    return $fit
}

# Square-root law

# Search bounds and step count for b, over the defaults
proc ::lagchar::fit::search {options biases} {
    variable settings
    if {![string is list $options] || [llength $options] % 2} {
        ::lagchar::fail "fit: options [list $options] are not names and values"
    }
    foreach name [dict keys $options] {
        if {![dict exists $settings $name]} {
            ::lagchar::fail "fit: unknown option $name (known: [join [dict keys $settings] {, }])"
        }
    }
    set plan [dict merge $settings $options]
    set low [dict get $plan b_low]
    set high [dict get $plan b_high]
    set steps [dict get $plan steps]
    if {![::lagchar::finite $low] || ![::lagchar::finite $high] || $high <= $low
            || ![string is integer -strict $steps] || $steps < 1} {
        ::lagchar::fail "fit: the b search from $low to $high V in $steps steps is not a rising range\
            in a whole number of steps"
    }
    set lowest [tcl::mathfunc::min {*}$biases]
    if {$lowest + $low < 0} {
        ::lagchar::fail "fit: the b search starts at $low V, which puts RBB + b below 0 at RBB = $lowest V"
    }
    return $plan
}

# A series is within its fit noise when its spread (largest less smallest S)
# is no larger than twice the largest standard error of its points.
proc ::lagchar::fit::flat {values errors} {
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set noise [expr {2.0 * [tcl::mathfunc::max {*}$errors]}]
    return [dict create spread $spread noise $noise flat [expr {$spread <= $noise}]]
}

# Slope and intercept of a straight line by least squares, and the sum of
# squared deviations of x, which is 0 when every x is equal
proc ::lagchar::fit::line {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx <= 0} {
        return [list "" "" 0.0]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}] $sxx]
}

# a and c by linear least squares in x = sqrt(RBB + b), with the sum of
# squares, or an empty result when every x is equal and a is undefined
proc ::lagchar::fit::line_at {biases values b} {
    set xs [lmap bias $biases {expr {sqrt($bias + $b)}}]
    if {[tcl::mathfunc::max {*}$xs] == [tcl::mathfunc::min {*}$xs]} {
        return {}
    }
    lassign [line $xs $values] a c
    set residuals {}
    set sse 0.0
    foreach x $xs y $values {
        set residual [expr {$y - $a * $x - $c}]
        lappend residuals $residual
        set sse [expr {$sse + $residual * $residual}]
    }
    return [dict create a $a b $b c $c residuals $residuals sse $sse]
}

# The candidate of least sum of squares, the first of equals
proc ::lagchar::fit::least {candidates {empty "fit: no b candidate to choose from"}} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate sse] < [dict get $best sse]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        ::lagchar::fail $empty
    }
    return $best
}

# S(RBB) = a * sqrt(RBB + b) + c, with b on a fixed grid from b_low to b_high.
# Fewer than four points leave no residual to judge three parameters by, and
# a flat series does not pin b down, so both are refused rather than fitted.
proc ::lagchar::fit::sqrt_law {biases values errors {options {}}} {
    variable least_sqrt_points
    numbers biases $biases
    numbers values $values
    numbers errors $errors
    same_length $biases biases $values values
    same_length $biases biases $errors errors
    set index 0
    foreach bias $biases error $errors {
        if {$bias < 0} {
            ::lagchar::fail "fit: RBB point $index is $bias V, below 0"
        }
        if {$error < 0} {
            ::lagchar::fail "fit: error point $index is $error, below 0"
        }
        incr index
    }
    set count [llength $biases]
    if {$count < $least_sqrt_points} {
        ::lagchar::fail "fit: refused: $count points are too few for a, b and c\
            (the square-root law needs $least_sqrt_points)"
    }
    set plan [search $options $biases]
    set noise [flat $values $errors]
    if {[dict get $noise flat]} {
        ::lagchar::fail "fit: refused: the spread of S, [format %.4g [dict get $noise spread]], is within its\
            fit noise of [format %.4g [dict get $noise noise]] (twice the largest standard error)"
    }

    set low [dict get $plan b_low]
    set high [dict get $plan b_high]
    set steps [dict get $plan steps]
    set candidates {}
    for {set step 0} {$step <= $steps} {incr step} {
        set b [expr {$low + ($high - $low) * $step / double($steps)}]
        set candidate [line_at $biases $values $b]
        if {$candidate ne ""} {
            dict set candidate step $step
            lappend candidates $candidate
        }
    }
    if {![llength $candidates]} {
        ::lagchar::fail "fit: the RBB points give sqrt(RBB + b) no spread at any b from $low to $high V"
    }

    set best [least $candidates]
    set step [dict get $best step]
    return [dict create a [dict get $best a] b [dict get $best b] c [dict get $best c] \
        residuals [dict get $best residuals] \
        rms [expr {sqrt([dict get $best sse] / $count)}] \
        at_bound [expr {$step == 0 ? "low" : $step == $steps ? "high" : ""}]]
}

# Series files

# Comment lines, then a header of column names, then one row of numbers per
# line. The result maps each column name to its values.
proc ::lagchar::fit::read_series {path} {
    if {[catch {::lagchar::read_text $path} text]} {
        ::lagchar::fail "fit: $text"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set columns {}
    set series {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {![llength $columns]} {
            if {[string match #* $line]} {
                continue
            }
            set columns [split $line ,]
            foreach name $columns {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                    ::lagchar::fail "fit: $path line $number: header column \"$name\" is not a name"
                }
                if {[dict exists $series $name]} {
                    ::lagchar::fail "fit: $path line $number: header names $name twice"
                }
                dict set series $name {}
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            ::lagchar::fail "fit: $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        foreach name $columns field $fields {
            set field [string trim $field]
            if {![::lagchar::finite $field]} {
                ::lagchar::fail "fit: $path line $number: $name reads \"$field\", not a finite number"
            }
            dict lappend series $name $field
        }
    }

    if {![llength $columns]} {
        ::lagchar::fail "fit: $path has no header line"
    }
    if {![llength [dict get $series [lindex $columns 0]]]} {
        ::lagchar::fail "fit: $path has a header and no rows"
    }
    return $series
}

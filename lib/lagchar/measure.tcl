# reading ngspice output into tables

namespace eval ::lagchar::measure {
    # convergence bound of a step along the load axis, in seconds
    variable load_bound {absolute 0.05e-12 relative 1e-3}
}

# Values printed by the decks' print lines, "name = number". ngspice folds
# vector names to lower case, so we do too.
proc ::lagchar::measure::printed {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} [string trim $line] -> name value]} {
            if {![::lagchar::finite $value]} {
                ::lagchar::fail "measure: $name printed as \"$value\""
            }
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc ::lagchar::measure::edges {sense} {
    if {$sense eq "negative_unate"} {
        return {fall rise}
    }
    return {rise fall}
}

# What a deck measures at every point: a list of output edges, each with its
# quantities. A combinational deck runs both edges, a three-state deck one.
proc ::lagchar::measure::deck_spec {arc} {
    switch -- [dict get $arc timing_type] {
        combinational {
            set spec {}
            foreach edge [edges [dict get $arc sense]] {
                lappend spec $edge {delay slew settle}
            }
            return $spec
        }
        three_state_enable  { return [list [dict get $arc edge] {delay slew settle}] }
        three_state_disable { return [list [dict get $arc edge] {enabled delay rest}] }
    }
    ::lagchar::fail "measure: timing type [dict get $arc timing_type] is not built"
}

# Limits of the point checks, from the deck sizing
proc ::lagchar::measure::limits {sizing} {
    return [dict create \
        minimum_current [dict get $sizing disable_minimum_current] \
        current_fraction [dict get $sizing disable_current_fraction]]
}

# Checks every point of a deck and returns its values. A missing measure,
# an output that has not settled within 10% of its rail, a slew that is not
# positive, a disable whose enabled current is too small to time or whose
# current had not fallen to its fraction when the run ended, or a row that
# breaks the load rule fails the whole deck.
proc ::lagchar::measure::deck_values {rows columns spec vdd limits output} {
    set printed [printed $output]
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set point "p${row}_$column"
            foreach {edge quantities} $spec {
                foreach quantity $quantities {
                    set name [expr {$quantity in {enabled rest} ? "${point}_$quantity" : "${point}_${quantity}_$edge"}]
                    if {![dict exists $printed $name]} {
                        ::lagchar::fail "point $row,$column: no $quantity for the output $edge"
                    }
                    dict set values $name [dict get $printed $name]
                }
                if {"settle" in $quantities} {
                    set settle [dict get $values "${point}_settle_$edge"]
                    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
                    if {abs($settle - $rail) > 0.1 * $vdd} {
                        ::lagchar::fail "point $row,$column: output $edge settled at $settle V, not within 10% of $rail V"
                    }
                }
                if {"slew" in $quantities && [dict get $values "${point}_slew_$edge"] <= 0} {
                    ::lagchar::fail "point $row,$column: output $edge slew is not positive"
                }
                if {"enabled" in $quantities} {
                    set enabled [dict get $values "${point}_enabled"]
                    if {abs($enabled) < [dict get $limits minimum_current]} {
                        ::lagchar::fail "point $row,$column: enabled current $enabled A\
                            is below [dict get $limits minimum_current] A"
                    }
                }
                if {"rest" in $quantities} {
                    set enabled [dict get $values "${point}_enabled"]
                    set rest [dict get $values "${point}_rest"]
                    if {abs($rest) > [dict get $limits current_fraction] * abs($enabled)} {
                        ::lagchar::fail "point $row,$column: current still $rest A of $enabled A enabled\
                            when the run ended"
                    }
                }
            }
        }
    }

    load_steps $rows $columns $spec $values
    return $values
}

# Bound of one step between neighbouring loads. The 0.1% is taken of the
# larger magnitude, so a pair gets the same bound in either order.
proc ::lagchar::measure::step_bound {first second} {
    variable load_bound
    return [expr {max([dict get $load_bound absolute],
        [dict get $load_bound relative] * max(abs($first), abs($second)))}]
}

# Steps along the load axis, row by row. Delay and slew must rise by more
# than the bound at every step: a load on a node that nothing drives gives
# flat rows, which a check against a fall alone would pass. A disable delay
# is timed against a source that holds the output, so it must stay flat.
proc ::lagchar::measure::load_steps {rows columns spec values} {
    foreach {edge quantities} $spec {
        switch -- $quantities {
            {delay slew settle} { set rule {delay rise slew rise} }
            {enabled delay rest} { set rule {delay flat} }
            default {
                ::lagchar::fail "measure: no load rule for the quantities [list $quantities]"
            }
        }
        foreach {quantity kind} $rule {
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 1} {$column < $columns} {incr column} {
                    set before [dict get $values "p${row}_[expr {$column - 1}]_${quantity}_$edge"]
                    set after [dict get $values "p${row}_${column}_${quantity}_$edge"]
                    set step [expr {$after - $before}]
                    set bound [step_bound $before $after]
                    set where "point $row,$column: output $edge $quantity"
                    set loads "from load [expr {$column - 1}] to $column"
                    set step_ps [format %.4f [expr {abs($step) * 1e12}]]
                    set bound_ps [format %.4f [expr {$bound * 1e12}]]
                    if {$kind eq "flat" && abs($step) > $bound} {
                        ::lagchar::fail "$where changes by $step_ps ps $loads, more than $bound_ps ps for a disable"
                    }
                    if {$kind eq "rise" && $step < 0} {
                        ::lagchar::fail "$where falls by $step_ps ps $loads, where it must rise by more than $bound_ps ps"
                    }
                    if {$kind eq "rise" && $step <= $bound} {
                        ::lagchar::fail "$where rises by $step_ps ps $loads, not more than $bound_ps ps"
                    }
                }
            }
        }
    }
}

# Both edges of a combinational arc
proc ::lagchar::measure::delay_deck {rows columns sense vdd output} {
    set spec [deck_spec [dict create timing_type combinational sense $sense]]
    return [deck_values $rows $columns $spec $vdd {minimum_current 0 current_fraction 0} $output]
}

# Liberty tables of one arc from checked values, in library units
proc ::lagchar::measure::delay_tables {values rows columns time_scale slew_derate} {
    set tables {}
    foreach edge {rise fall} {
        if {![dict exists $values p0_0_delay_$edge]} {
            continue
        }
        set delays {}
        set slews {}
        for {set row 0} {$row < $rows} {incr row} {
            set delay_row {}
            set slew_row {}
            for {set column 0} {$column < $columns} {incr column} {
                lappend delay_row [expr {[dict get $values "p${row}_${column}_delay_$edge"] / $time_scale}]
                if {[dict exists $values "p${row}_${column}_slew_$edge"]} {
                    lappend slew_row [expr {[dict get $values "p${row}_${column}_slew_$edge"] \
                        / $slew_derate / $time_scale}]
                }
            }
            lappend delays $delay_row
            lappend slews $slew_row
        }
        dict set tables cell_$edge $delays
        if {[dict exists $values p0_0_slew_$edge]} {
            dict set tables ${edge}_transition $slews
        }
    }
    return $tables
}

# Checks a pin capacitance deck and returns the charges
proc ::lagchar::measure::pincap_deck {pins output} {
    set printed [printed $output]
    set values {}
    foreach pin $pins {
        foreach edge {rise fall} {
            set name [string tolower "c_${pin}_charge_$edge"]
            if {![dict exists $printed $name]} {
                ::lagchar::fail "pin $pin: no charge for the $edge"
            }
            dict set values $name [dict get $printed $name]
        }
    }
    return $values
}

# Capacitance of each edge of a pin in library units: the mean of its
# charge per volt to the delay threshold and the charge per volt over the
# whole swing, both in the DC state. The timing dict gives the supply and,
# per edge, the share of the swing at which the threshold lies from the
# starting rail. With one threshold for both edges the two charges to it
# cover the swing once. The source current is negative while it charges
# the pin, so the rise charge changes sign.
proc ::lagchar::measure::pin_capacitances {values pins timing capacitance_scale} {
    set vdd [dict get $timing vdd]
    set shares [dict get $timing shares]
    if {abs([dict get $shares rise] + [dict get $shares fall] - 1.0) > 1e-9} {
        ::lagchar::fail [format "pin capacitance: the delay threshold lies at %g of the swing for the rise and %g for\
            the fall, so the charges to it do not cover the swing once" [dict get $shares rise] \
            [expr {1.0 - [dict get $shares fall]}]]
    }
    set result {}
    foreach pin $pins {
        set prefix [string tolower "c_$pin"]
        set charges {}
        set threshold {}
        foreach edge {rise fall} sign {-1.0 1.0} {
            if {![dict exists $values ${prefix}_charge_$edge]} {
                ::lagchar::fail "pin $pin: no charge for the $edge"
            }
            set charge [dict get $values ${prefix}_charge_$edge]
            if {![::lagchar::finite $charge]} {
                ::lagchar::fail "pin $pin: charge \"$charge\" for the $edge is not a number"
            }
            dict set charges $edge [expr {$sign * $charge}]
            dict set threshold $edge [expr {$sign * $charge / ([dict get $shares $edge] * $vdd) / $capacitance_scale}]
        }
        if {[dict get $threshold rise] <= 0 || [dict get $threshold fall] <= 0} {
            ::lagchar::fail "pin $pin: capacitance is not positive (rise [dict get $threshold rise],\
                fall [dict get $threshold fall])"
        }
        set swing [expr {([dict get $charges rise] + [dict get $charges fall]) / $vdd / $capacitance_scale}]
        foreach edge {rise fall} {
            dict set result $pin $edge [expr {([dict get $threshold $edge] + $swing) / 2.0}]
        }
    }
    return $result
}

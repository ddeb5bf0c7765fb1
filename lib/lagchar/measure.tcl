# reading ngspice output into tables

namespace eval ::lagchar::measure {}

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

# Checks every point of a delay deck and returns its values. A missing
# measure or an output that has not settled within 10% of its rail fails
# the whole deck.
proc ::lagchar::measure::delay_deck {rows columns sense vdd output} {
    set printed [printed $output]
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach edge [edges $sense] {
                foreach quantity {delay slew settle} {
                    set name "p${row}_${column}_${quantity}_$edge"
                    if {![dict exists $printed $name]} {
                        ::lagchar::fail "point $row,$column: no $quantity for the output $edge"
                    }
                    dict set values $name [dict get $printed $name]
                }
                set settle [dict get $values "p${row}_${column}_settle_$edge"]
                set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
                if {abs($settle - $rail) > 0.1 * $vdd} {
                    ::lagchar::fail "point $row,$column: output $edge settled at $settle V, not within 10% of $rail V"
                }
                if {[dict get $values "p${row}_${column}_slew_$edge"] <= 0} {
                    ::lagchar::fail "point $row,$column: output $edge slew is not positive"
                }
            }
        }
    }
    return $values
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
                lappend slew_row [expr {[dict get $values "p${row}_${column}_slew_$edge"] \
                    / $slew_derate / $time_scale}]
            }
            lappend delays $delay_row
            lappend slews $slew_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $slews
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

# Charge over swing, in library units. The source current is negative while
# it charges the pin, so the rise charge changes sign.
proc ::lagchar::measure::pin_capacitances {values pins vdd capacitance_scale} {
    set result {}
    foreach pin $pins {
        set prefix [string tolower "c_$pin"]
        set rise [expr {-[dict get $values ${prefix}_charge_rise] / $vdd / $capacitance_scale}]
        set fall [expr {[dict get $values ${prefix}_charge_fall] / $vdd / $capacitance_scale}]
        if {$rise <= 0 || $fall <= 0} {
            ::lagchar::fail "pin $pin: capacitance is not positive (rise $rise, fall $fall)"
        }
        dict set result $pin [dict create rise $rise fall $fall]
    }
    return $result
}

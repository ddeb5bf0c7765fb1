# threshold shift method study on one pfet

# The limits are a current error in percent and a threshold move error in
# mV. The constant-current threshold is taken at criterion amperes per
# square (W/L).
namespace eval ::lagchar::shift {
    variable settings {
        width 1
        length 0.15
        low_drain 0.05
        shifts {0 0.05 0.15 0.2}
        step_mv 1
        fresh_top_mv 250
        floor 1e-9
        current_limit 1.0
        threshold_limit 1.0
        criterion 100e-9
    }
    variable ways {series delvto}
}

# Largest shift in volts that the study compares. The stress stage refuses
# any device shift past it.
proc ::lagchar::shift::largest_compared {} {
    variable settings
    return [tcl::mathfunc::max {*}[dict get $settings shifts]]
}

# Settings of one corner's study, with the sweep grids in whole mV. The
# fresh sweep reaches above 0 V by more than the largest shift, because the
# moved reference reads it at Vgs + dVt.
proc ::lagchar::shift::plan {corner {overrides {}}} {
    variable settings
    set plan [dict merge $settings $overrides]
    set vdd [dict get $corner vdd]
    set step [dict get $plan step_mv]
    set bottom [expr {-round(1000.0 * $vdd)}]
    if {$step <= 0 || $bottom % $step || abs($bottom / 1000.0 + $vdd) > 1e-9} {
        ::lagchar::fail "shift: supply $vdd V is not a whole number of $step mV steps"
    }
    set top [dict get $plan fresh_top_mv]
    if {$top % $step} {
        ::lagchar::fail "shift: fresh sweep top $top mV is not a whole number of $step mV steps"
    }
    foreach shift [dict get $plan shifts] {
        if {$shift < 0 || 1000.0 * $shift >= $top} {
            ::lagchar::fail "shift: shift $shift V lies outside 0 to the fresh sweep top of $top mV"
        }
    }
    dict set plan vdd $vdd
    dict set plan bottom_mv $bottom
    dict set plan drains [list [dict get $plan low_drain] $vdd]
    dict set plan current [expr {[dict get $plan criterion] * [dict get $plan width] / [dict get $plan length]}]
    return $plan
}

# deck

proc ::lagchar::shift::deck {corner plan} {
    set drains [lmap drain [dict get $plan drains] {::lagchar::deck::number [expr {-$drain}]}]
    set shifts [lmap shift [dict get $plan shifts] {::lagchar::deck::number $shift}]
    return [::lagchar::deck::render [::lagchar::deck::template_text pfet_iv.sp] [dict create \
        CORNER [dict get $corner name] \
        MODELS [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        TEMP [dict get $corner temp] \
        WIDTH [dict get $plan width] \
        LENGTH [dict get $plan length] \
        DRAINS [join $drains] \
        SHIFTS [join $shifts] \
        FRESH_TOP [volts [dict get $plan fresh_top_mv]] \
        TOP [volts 0] \
        BOTTOM [volts [dict get $plan bottom_mv]] \
        STEP [volts [expr {-[dict get $plan step_mv]}]]]]
}

proc ::lagchar::shift::volts {millivolts} {
    return [::lagchar::deck::number [expr {$millivolts / 1000.0}]]
}

# Curve names and grids

proc ::lagchar::shift::curve_names {plan} {
    variable ways
    set names {}
    set drains [llength [dict get $plan drains]]
    for {set drain 0} {$drain < $drains} {incr drain} {
        lappend names fresh_$drain
        foreach way $ways {
            for {set shift 0} {$shift < [llength [dict get $plan shifts]]} {incr shift} {
                lappend names ${way}_${drain}_$shift
            }
        }
    }
    return $names
}

proc ::lagchar::shift::top_mv {plan name} {
    return [expr {[string match fresh_* $name] ? [dict get $plan fresh_top_mv] : 0}]
}

proc ::lagchar::shift::point_count {plan name} {
    return [expr {([top_mv $plan $name] - [dict get $plan bottom_mv]) / [dict get $plan step_mv] + 1}]
}

# Vgs of a point in ngspice's order, from the top of the sweep down
proc ::lagchar::shift::point_vgs {plan name index} {
    return [expr {([top_mv $plan $name] - $index * [dict get $plan step_mv]) / 1000.0}]
}

proc ::lagchar::shift::index_of {values value what} {
    set index 0
    foreach candidate $values {
        if {abs($candidate - $value) <= 1e-9} {
            return $index
        }
        incr index
    }
    ::lagchar::fail "shift: ngspice printed a curve at $what $value V, which the study does not run"
}

# ngspice output

# Every curve is an echo line followed by a print table, whose header
# ngspice repeats on every page. A delvto curve follows the print of the
# value it ran with. The result holds the kit's delvto and every current,
# named curve_index in ngspice's order.
proc ::lagchar::shift::parse {plan output} {
    variable ways
    set base ""
    set now ""
    set curve ""
    set currents {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(base|now) = (\S+)$} $line -> name value]} {
            if {![::lagchar::finite $value]} {
                ::lagchar::fail "shift: ngspice printed $name as \"$value\""
            }
            set $name $value
            continue
        }
        if {[regexp {^lagchar_curve (.*)$} $line -> label]} {
            if {[llength $label] != 3} {
                ::lagchar::fail "shift: curve line \"$line\" does not name a way, drain and shift"
            }
            lassign $label way drain shift
            if {![::lagchar::finite $drain] || ![::lagchar::finite $shift]} {
                ::lagchar::fail "shift: curve line \"$line\" has no numbers"
            }
            set drain [index_of [dict get $plan drains] [expr {-$drain}] |Vds|]
            if {$way eq "fresh"} {
                set curve fresh_$drain
            } elseif {$way in $ways} {
                set curve ${way}_${drain}_[index_of [dict get $plan shifts] $shift dVt]
            } else {
                ::lagchar::fail "shift: ngspice printed a curve of an unknown way $way"
            }
            if {[dict exists $currents $curve]} {
                ::lagchar::fail "shift: ngspice printed the curve $label twice"
            }
            if {$way eq "delvto"} {
                if {$base eq "" || $now eq ""} {
                    ::lagchar::fail "shift: no delvto printed before the curve $label"
                }
                if {abs($now - ($base - $shift)) > 1e-9} {
                    ::lagchar::fail "shift: curve $label ran with delvto $now, not $base - $shift"
                }
            }
            set now ""
            dict set currents $curve {}
            continue
        }
        if {![regexp {^([0-9]+)\s+(\S+)\s+(\S+)$} $line -> index vgs current]} {
            continue
        }
        if {$curve eq ""} {
            ::lagchar::fail "shift: ngspice printed a table row before any curve line"
        }
        set count [llength [dict get $currents $curve]]
        if {$index != $count} {
            ::lagchar::fail "shift: curve $curve has row $index where row $count was due"
        }
        if {![::lagchar::finite $vgs] || ![::lagchar::finite $current]} {
            ::lagchar::fail "shift: curve $curve row $index reads \"$vgs $current\""
        }
        if {$index >= [point_count $plan $curve]} {
            ::lagchar::fail "shift: curve $curve has more than [point_count $plan $curve] rows"
        }
        set expected [point_vgs $plan $curve $index]
        if {abs($vgs - $expected) > 1e-6} {
            ::lagchar::fail "shift: curve $curve row $index is at $vgs V, not $expected V"
        }
        dict lappend currents $curve $current
    }

    if {$base eq ""} {
        ::lagchar::fail "shift: ngspice printed no kit delvto"
    }
    set values [dict create delvto_base $base]
    foreach name [curve_names $plan] {
        if {![dict exists $currents $name]} {
            ::lagchar::fail "shift: ngspice printed no curve $name"
        }
        set points [dict get $currents $name]
        if {[llength $points] != [point_count $plan $name]} {
            ::lagchar::fail "shift: curve $name has [llength $points] rows, not [point_count $plan $name]"
        }
        set index 0
        foreach current $points {
            dict set values ${name}_$index $current
            incr index
        }
    }
    return $values
}

# Each curve as {vgs currents}, Vgs rising
proc ::lagchar::shift::curves {plan values} {
    set curves {}
    foreach name [curve_names $plan] {
        set xs {}
        set ys {}
        for {set index [expr {[point_count $plan $name] - 1}]} {$index >= 0} {incr index -1} {
            if {![dict exists $values ${name}_$index]} {
                ::lagchar::fail "shift: no current ${name}_$index in the results"
            }
            lappend xs [point_vgs $plan $name $index]
            lappend ys [dict get $values ${name}_$index]
        }
        dict set curves $name [list $xs $ys]
    }
    return $curves
}

# Measurement

# Linear between the two points around x, xs rising
proc ::lagchar::shift::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1 || [llength $ys] != [llength $xs]} {
        ::lagchar::fail "shift: a curve needs two points or more and a current at each"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        ::lagchar::fail "shift: Vgs $x V lies outside the sweep from [lindex $xs 0] to [lindex $xs $last] V"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x == $x1} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Where |Id| first reaches the criterion current, walking from the first
# point, the off end, with log|Id| linear between points. Returns
# {ok x}, {above x} when the first point is at the criterion already,
# {zero x} when the point before the crossing carries no current, or
# {never ""}.
proc ::lagchar::shift::crossing {xs ys current} {
    if {abs([lindex $ys 0]) >= $current} {
        return [list above [lindex $xs 0]]
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set on [expr {abs([lindex $ys $index])}]
        if {$on < $current} {
            continue
        }
        set off [expr {abs([lindex $ys $index-1])}]
        set x_off [lindex $xs $index-1]
        if {$off <= 0} {
            return [list zero $x_off]
        }
        set x_on [lindex $xs $index]
        set fraction [expr {(log($current) - log($off)) / (log($on) - log($off))}]
        return [list ok [expr {$x_off + $fraction * ($x_on - $x_off)}]]
    }
    return [list never ""]
}

# Vgs at which |Id| first reaches the criterion current, coming from the off
# end of the sweep (the top, Vgs rising)
proc ::lagchar::shift::threshold {xs ys current} {
    lassign [crossing [lreverse $xs] [lreverse $ys] $current] status value
    switch -- $status {
        ok    { return $value }
        above { ::lagchar::fail "shift: |Id| is above [format %.4g $current] A at the top of the sweep, $value V" }
        zero  { ::lagchar::fail "shift: |Id| is 0 at $value V, next to the criterion crossing" }
        never { ::lagchar::fail "shift: |Id| never reaches [format %.4g $current] A" }
    }
}

# Worst error of a curve against the fresh one moved by the shift,
# Id_ref(Vgs) = Id_fresh(Vgs + shift), where |Id_ref| is above the floor
proc ::lagchar::shift::current_error {fresh curve shift floor} {
    lassign $fresh fresh_xs fresh_ys
    lassign $curve xs ys
    set worst ""
    set where ""
    foreach x $xs y $ys {
        set reference [interpolate $fresh_xs $fresh_ys [expr {$x + $shift}]]
        if {abs($reference) <= $floor} {
            continue
        }
        set error [expr {100.0 * ($y - $reference) / abs($reference)}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
            set where $x
        }
    }
    if {$worst eq ""} {
        ::lagchar::fail "shift: the moved fresh curve is nowhere above [format %.4g $floor] A"
    }
    return [list $worst $where]
}

# Figures of one way at one shift and drain. The threshold move is positive
# when the curve needs more gate drive, and its error is that move less dVt.
proc ::lagchar::shift::judge {plan fresh curve shift} {
    lassign [current_error $fresh $curve $shift [dict get $plan floor]] error vgs
    set current [dict get $plan current]
    set fresh_threshold [threshold {*}$fresh $current]
    set moved_threshold [threshold {*}$curve $current]
    set move_error [expr {1000.0 * ($fresh_threshold - $moved_threshold - $shift)}]
    set pass [expr {abs($error) <= [dict get $plan current_limit] \
        && abs($move_error) <= [dict get $plan threshold_limit]}]
    return [dict create current_error $error current_vgs $vgs threshold_error $move_error \
        fresh_threshold $fresh_threshold threshold $moved_threshold pass $pass]
}

# Every way at every shift and drain, as a list of rows
proc ::lagchar::shift::measure {plan curves} {
    variable ways
    set rows {}
    foreach way $ways {
        set shift_index 0
        foreach shift [dict get $plan shifts] {
            set drain_index 0
            foreach drain [dict get $plan drains] {
                set figures [judge $plan [dict get $curves fresh_$drain_index] \
                    [dict get $curves ${way}_${drain_index}_$shift_index] $shift]
                lappend rows [dict merge [dict create way $way shift $shift drain $drain] $figures]
                incr drain_index
            }
            incr shift_index
        }
    }
    return $rows
}

# The way whose worst figure, as a share of its limit, is least. It passes
# when that share is at most 1, and is a miss otherwise.
proc ::lagchar::shift::choose {plan rows} {
    set summary {}
    foreach row $rows {
        set way [dict get $row way]
        set share [expr {max(abs([dict get $row current_error]) / [dict get $plan current_limit], \
            abs([dict get $row threshold_error]) / [dict get $plan threshold_limit])}]
        if {![dict exists $summary $way]} {
            dict set summary $way [dict create share $share current_error 0.0 current_row {} \
                threshold_error 0.0 threshold_row {}]
        }
        set facts [dict get $summary $way]
        dict set facts share [expr {max([dict get $facts share], $share)}]
        if {[dict get $facts current_row] eq "" \
                || abs([dict get $row current_error]) > abs([dict get $facts current_error])} {
            dict set facts current_error [dict get $row current_error]
            dict set facts current_row $row
        }
        if {[dict get $facts threshold_row] eq "" \
                || abs([dict get $row threshold_error]) > abs([dict get $facts threshold_error])} {
            dict set facts threshold_error [dict get $row threshold_error]
            dict set facts threshold_row $row
        }
        dict set summary $way $facts
    }
    if {![dict size $summary]} {
        ::lagchar::fail "shift: no rows to choose from"
    }
    set chosen ""
    dict for {way facts} $summary {
        dict set summary $way pass [expr {[dict get $facts share] <= 1.0}]
        if {$chosen eq "" || [dict get $facts share] < [dict get $summary $chosen share]} {
            set chosen $way
        }
    }
    return [dict create ways $summary chosen $chosen pass [dict get $summary $chosen pass]]
}

# The whole study at one corner, through the pool and its cache
proc ::lagchar::shift::study {corner build {overrides {}}} {
    set plan [plan $corner $overrides]
    set name "pfet_iv/[dict get $corner name]"
    set job [dict create name $name deck [deck $corner $plan] parse [list ::lagchar::shift::parse $plan]]
    set result [dict get [::lagchar::pool::run [list $job] -build $build] $name]
    if {[dict get $result status] ne "ok"} {
        ::lagchar::fail "shift: $name failed: [dict get $result reason]"
    }
    set values [dict get $result values]
    set rows [measure $plan [curves $plan $values]]
    return [dict merge [dict create plan $plan delvto_base [dict get $values delvto_base] \
        cached [dict get $result cached] rows $rows] [choose $plan $rows]]
}

# body-effect sweep of one pfet and one nfet, and the fit of the relation

# The criterion current is in amperes per square (W/L), as in the shift
# study. The sizes are the ones that the device lines of the six extracted
# cells use most: 29 of 45 pfets are W = 1 um, L = 0.15 um, and 22 of 41
# nfets W = 0.42 um, L = 0.15 um. Polarity is the sign of Vgs and Vds that
# turns a device on, and reverse bias moves its body the other way.
namespace eval ::lagchar::bias {
    variable settings {
        criterion 100e-9
        drain 0.05
        step_mv 1
        biases {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
        unseen {0.45 0.75}
        limit 0.002
        phi_low 0.3
        phi_high 1.2
        phi_steps 900
        least_points 3
    }
    variable devices {
        pfet {model sky130_fd_pr__pfet_01v8_hvt polarity -1 width 1 length 0.15}
        nfet {model sky130_fd_pr__nfet_01v8 polarity 1 width 0.42 length 0.15}
    }
}

proc ::lagchar::bias::plan {corner {overrides {}}} {
    variable settings
    set plan [dict merge $settings $overrides]
    set vdd [dict get $corner vdd]
    set step [dict get $plan step_mv]
    set top [expr {round(1000.0 * $vdd)}]
    if {$step <= 0 || $top % $step || abs($top / 1000.0 - $vdd) > 1e-9} {
        ::lagchar::fail "bias: supply $vdd V is not a whole number of $step mV steps"
    }
    foreach bias [concat [dict get $plan biases] [dict get $plan unseen]] {
        if {![::lagchar::finite $bias] || $bias < 0 || $bias > $vdd} {
            ::lagchar::fail "bias: |Vsb| of $bias V lies outside 0 to the supply of $vdd V"
        }
    }
    dict set plan vdd $vdd
    dict set plan points [expr {$top / $step + 1}]
    dict set plan biases_all [concat [dict get $plan biases] [dict get $plan unseen]]
    return $plan
}

proc ::lagchar::bias::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        ::lagchar::fail "bias: no device $name (the sweep has [join [dict keys $devices] { and }])"
    }
    return [dict get $devices $name]
}

proc ::lagchar::bias::current {plan name} {
    set device [device $name]
    return [expr {[dict get $plan criterion] * [dict get $device width] / [dict get $device length]}]
}

# deck

proc ::lagchar::bias::deck {corner plan name} {
    set device [device $name]
    set polarity [dict get $device polarity]
    set bodies [lmap bias [dict get $plan biases_all] {::lagchar::deck::number [expr {-$polarity * $bias}]}]
    return [::lagchar::deck::render [::lagchar::deck::template_text fet_body.sp] [dict create \
        CORNER [dict get $corner name] \
        MODEL [dict get $device model] \
        MODELS [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        TEMP [dict get $corner temp] \
        WIDTH [dict get $device width] \
        LENGTH [dict get $device length] \
        DRAIN [::lagchar::deck::number [expr {$polarity * [dict get $plan drain]}]] \
        BODIES [join $bodies] \
        GATE_END [::lagchar::deck::number [expr {$polarity * [dict get $plan vdd]}]] \
        STEP [::lagchar::deck::number [expr {$polarity * [dict get $plan step_mv] / 1000.0}]]]]
}

# ngspice output

# Every curve is an echo line naming its body voltage, followed by a print
# table whose header ngspice repeats on every page. Only the thresholds are
# kept, named vt_index in the order of the plan's biases_all.
proc ::lagchar::bias::parse {plan name output} {
    set polarity [dict get [device $name] polarity]
    set step [expr {$polarity * [dict get $plan step_mv] / 1000.0}]
    set count [dict get $plan points]
    set curves {}
    set curve ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^lagchar_body (\S+)$} $line -> body]} {
            if {![::lagchar::finite $body]} {
                ::lagchar::fail "bias: $name curve line \"$line\" has no number"
            }
            set curve [bias_index $plan [expr {-$polarity * $body}] $name]
            if {[dict exists $curves $curve]} {
                ::lagchar::fail "bias: ngspice printed the $name curve at body $body V twice"
            }
            dict set curves $curve {xs {} ys {}}
            continue
        }
        if {![regexp {^([0-9]+)\s+(\S+)\s+(\S+)$} $line -> index vgs current]} {
            continue
        }
        if {$curve eq ""} {
            ::lagchar::fail "bias: ngspice printed a $name table row before any curve line"
        }
        set seen [llength [dict get $curves $curve xs]]
        if {$index != $seen} {
            ::lagchar::fail "bias: $name curve $curve has row $index where row $seen was due"
        }
        if {![::lagchar::finite $vgs] || ![::lagchar::finite $current]} {
            ::lagchar::fail "bias: $name curve $curve row $index reads \"$vgs $current\""
        }
        if {$index >= $count} {
            ::lagchar::fail "bias: $name curve $curve has more than $count rows"
        }
        if {abs($vgs - $index * $step) > 1e-6} {
            ::lagchar::fail "bias: $name curve $curve row $index is at $vgs V, not [expr {$index * $step}] V"
        }
        dict with curves $curve {
            lappend xs [expr {abs($vgs)}]
            lappend ys $current
        }
    }

    set values {}
    set criterion [current $plan $name]
    set index 0
    foreach bias [dict get $plan biases_all] {
        if {![dict exists $curves $index]} {
            ::lagchar::fail "bias: ngspice printed no $name curve at |Vsb| $bias V"
        }
        set xs [dict get $curves $index xs]
        if {[llength $xs] != $count} {
            ::lagchar::fail "bias: $name curve at |Vsb| $bias V has [llength $xs] rows, not $count"
        }
        dict set values vt_$index [threshold $xs [dict get $curves $index ys] $criterion "$name at |Vsb| $bias V"]
        incr index
    }
    return $values
}

proc ::lagchar::bias::bias_index {plan bias name} {
    set index 0
    foreach candidate [dict get $plan biases_all] {
        if {abs($candidate - $bias) <= 1e-9} {
            return $index
        }
        incr index
    }
    ::lagchar::fail "bias: ngspice printed a $name curve at |Vsb| $bias V, which the sweep does not run"
}

# |Vgs| at which |Id| first reaches the criterion current, coming from the
# off end (|Vgs| = 0, the first point)
proc ::lagchar::bias::threshold {xs ys current what} {
    lassign [::lagchar::shift::crossing $xs $ys $current] status value
    switch -- $status {
        ok    { return $value }
        above { ::lagchar::fail "bias: $what: |Id| is above [format %.4g $current] A at |Vgs| = $value V" }
        zero  { ::lagchar::fail "bias: $what: |Id| is 0 at $value V, next to the criterion crossing" }
        never { ::lagchar::fail "bias: $what: |Id| never reaches [format %.4g $current] A" }
    }
}

# Sweep input

# A sweep is a list of |Vsb| values and a list of threshold magnitudes
proc ::lagchar::bias::check_points {vsbs thresholds} {
    if {[catch {llength $vsbs} count] || [catch {llength $thresholds} other]} {
        ::lagchar::fail "bias: the sweep is not two lists of numbers"
    }
    if {$count != $other} {
        ::lagchar::fail "bias: the sweep has $count Vsb values and $other thresholds"
    }
    foreach vsb $vsbs vt $thresholds {
        if {![::lagchar::finite $vsb]} {
            ::lagchar::fail "bias: the sweep has a Vsb of \"$vsb\", which is not a number"
        }
        if {![::lagchar::finite $vt]} {
            ::lagchar::fail "bias: the sweep has a threshold of \"$vt\" at Vsb $vsb V, which is not a number"
        }
    }
    return $count
}

# A fit needs three distinct biases, one more than its two linear
# parameters, because phi_s is fitted too
proc ::lagchar::bias::check_sweep {vsbs thresholds {least 3}} {
    set count [check_points $vsbs $thresholds]
    if {$count < $least} {
        ::lagchar::fail "bias: the sweep has $count points, and a fit of Vt0, gamma_b and phi_s needs $least"
    }
    set distinct [llength [lsort -real -unique $vsbs]]
    if {$distinct < $least} {
        ::lagchar::fail "bias: the sweep has $distinct distinct Vsb values, and a fit of Vt0, gamma_b and phi_s\
            needs $least"
    }
}

# Relation

proc ::lagchar::bias::check_fit {fit} {
    foreach key {vt0 gamma_b phi_s} {
        if {[catch {dict exists $fit $key} found] || !$found} {
            ::lagchar::fail "bias: the fit has no $key"
        }
        if {![::lagchar::finite [dict get $fit $key]]} {
            ::lagchar::fail "bias: the fit's $key is \"[dict get $fit $key]\", not a number"
        }
    }
    if {[dict get $fit phi_s] <= 0} {
        ::lagchar::fail "bias: the fit's phi_s of [dict get $fit phi_s] V is not positive"
    }
}

# Threshold magnitude at Vsb, negative Vsb being forward bias. The relation
# holds while phi_s + Vsb is positive.
proc ::lagchar::bias::relation {fit vsb} {
    check_fit $fit
    if {![::lagchar::finite $vsb]} {
        ::lagchar::fail "bias: Vsb \"$vsb\" is not a number"
    }
    set phi [dict get $fit phi_s]
    if {$phi + $vsb <= 0} {
        ::lagchar::fail "bias: forward bias Vsb = [format %g $vsb] V reaches past phi_s = [format %g $phi] V,\
            where the body-effect relation is undefined"
    }
    return [expr {[dict get $fit vt0] + [dict get $fit gamma_b] * (sqrt($phi + $vsb) - sqrt($phi))}]
}

# Fit

# The candidate of least sum of squares, the first of equals
proc ::lagchar::bias::least {candidates} {
    return [::lagchar::fit::least $candidates "bias: no phi_s candidate to choose from"]
}

# Vt0 and gamma_b by linear least squares at one phi_s, with the sum of
# squared residuals
proc ::lagchar::bias::linear_fit {vsbs thresholds phi} {
    set xs [lmap vsb $vsbs {expr {sqrt($phi + $vsb) - sqrt($phi)}}]
    lassign [::lagchar::fit::line $xs $thresholds] gamma vt0 sxx
    if {$sxx <= 0} {
        ::lagchar::fail "bias: the sweep's Vsb values give no spread at phi_s = $phi V"
    }
    set sse 0.0
    foreach x $xs y $thresholds {
        set sse [expr {$sse + ($y - $vt0 - $gamma * $x) ** 2}]
    }
    return [dict create vt0 $vt0 gamma_b $gamma phi_s $phi sse $sse]
}

# phi_s on a fixed grid from phi_low to phi_high, every candidate at which a
# forward-biased point of the sweep stays inside the relation's domain
proc ::lagchar::bias::fit {vsbs thresholds {overrides {}}} {
    variable settings
    set plan [dict merge $settings $overrides]
    check_sweep $vsbs $thresholds [dict get $plan least_points]
    set low [dict get $plan phi_low]
    set high [dict get $plan phi_high]
    set steps [dict get $plan phi_steps]
    if {![::lagchar::finite $low] || ![::lagchar::finite $high] || $low <= 0 || $high <= $low
            || ![string is integer -strict $steps] || $steps < 1} {
        ::lagchar::fail "bias: the phi_s search from $low to $high V in $steps steps is not a rising range of\
            positive volts in a whole number of steps"
    }
    set forward [expr {-[tcl::mathfunc::min {*}$vsbs]}]

    set candidates {}
    for {set step 0} {$step <= $steps} {incr step} {
        set phi [expr {$low + ($high - $low) * $step / double($steps)}]
        if {$phi <= $forward} {
            continue
        }
        lappend candidates [linear_fit $vsbs $thresholds $phi]
    }
    if {![llength $candidates]} {
        ::lagchar::fail "bias: the sweep reaches a forward bias of Vsb = [format %g [expr {-$forward}]] V, past\
            every phi_s of the search ([format %g $low] to [format %g $high] V)"
    }
    set best [least $candidates]
    set phi [dict get $best phi_s]
    dict set best bound [expr {abs($phi - $low) < 1e-12 ? "low" : abs($phi - $high) < 1e-12 ? "high" : ""}]
    return $best
}

# Residuals

# Every point against the relation, as measured less fitted. The worst is
# the largest magnitude, the first of equals, and a point passes at the
# limit itself.
proc ::lagchar::bias::check {fit vsbs thresholds {limit 0.002}} {
    check_fit $fit
    if {![check_points $vsbs $thresholds]} {
        ::lagchar::fail "bias: no points to check against the relation"
    }
    if {![::lagchar::finite $limit] || $limit <= 0} {
        ::lagchar::fail "bias: the residual limit \"$limit\" is not a positive number"
    }
    set residuals {}
    set worst ""
    set where ""
    foreach vsb $vsbs vt $thresholds {
        set residual [expr {$vt - [relation $fit $vsb]}]
        lappend residuals $residual
        if {$worst eq "" || abs($residual) > abs($worst)} {
            set worst $residual
            set where $vsb
        }
    }
    return [dict create residuals $residuals worst $worst at $where limit $limit \
        pass [expr {abs($worst) <= $limit}]]
}

# Points that the fit never saw, each Vsb apart from every sweep point
proc ::lagchar::bias::unseen {fit sweep_vsbs vsbs thresholds {limit 0.002}} {
    foreach vsb $vsbs {
        foreach seen $sweep_vsbs {
            if {[::lagchar::finite $vsb] && [::lagchar::finite $seen] && abs($vsb - $seen) <= 1e-9} {
                ::lagchar::fail "bias: Vsb $vsb V is a point of the fitted sweep, not an unseen one"
            }
        }
    }
    return [check $fit $vsbs $thresholds $limit]
}

# Study

# Thresholds of both devices through the pool, split into the fitted sweep
# and the unseen points
proc ::lagchar::bias::sweep {corner build {overrides {}} {workers 2}} {
    variable devices
    set plan [plan $corner $overrides]
    set jobs {}
    foreach name [dict keys $devices] {
        lappend jobs [dict create name fet_body/$name/[dict get $corner name] \
            deck [deck $corner $plan $name] parse [list ::lagchar::bias::parse $plan $name]]
    }
    set results [::lagchar::pool::run $jobs -build $build -workers $workers]

    set sweeps {}
    set fitted [llength [dict get $plan biases]]
    foreach name [dict keys $devices] {
        set job fet_body/$name/[dict get $corner name]
        set result [dict get $results $job]
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "bias: $job failed: [dict get $result reason]"
        }
        set values [dict get $result values]
        set thresholds {}
        for {set index 0} {$index < [llength [dict get $plan biases_all]]} {incr index} {
            lappend thresholds [dict get $values vt_$index]
        }
        dict set sweeps $name [dict create \
            device [device $name] current [current $plan $name] \
            vsbs [dict get $plan biases] thresholds [lrange $thresholds 0 $fitted-1] \
            unseen_vsbs [dict get $plan unseen] unseen_thresholds [lrange $thresholds $fitted end] \
            cached [dict get $result cached] cpu_seconds [dict get $result cpu_seconds] \
            wall_seconds [dict get $result wall_seconds]]
    }
    return [dict create plan $plan sweeps $sweeps]
}

# Sweep, fit and both checks of every device
proc ::lagchar::bias::study {corner build {overrides {}}} {
    set run [sweep $corner $build $overrides]
    set plan [dict get $run plan]
    set limit [dict get $plan limit]
    set devices {}
    dict for {name facts} [dict get $run sweeps] {
        set fit [fit [dict get $facts vsbs] [dict get $facts thresholds] $plan]
        dict set facts fit $fit
        dict set facts sweep_check [check $fit [dict get $facts vsbs] [dict get $facts thresholds] $limit]
        dict set facts unseen_check [unseen $fit [dict get $facts vsbs] [dict get $facts unseen_vsbs] \
            [dict get $facts unseen_thresholds] $limit]
        dict set devices $name $facts
    }
    return [dict create plan $plan devices $devices]
}

# Slowest arc of a written library

# Delay groups of one cell. The disable groups carry scalar transition
# tables, so only the delay kinds are read.
proc ::lagchar::bias::delay_groups {liberty_path cell} {
    if {![file exists $liberty_path]} {
        ::lagchar::fail "bias: library $liberty_path is missing"
    }
    return [::lagchar::offgrid::written_groups $liberty_path $cell {cell_rise cell_fall}]
}

proc ::lagchar::bias::arc_key {group} {
    return [list [dict get $group output] [dict get $group related_pin] [dict get $group timing_sense] \
        [dict get $group timing_type] [dict get $group when]]
}

proc ::lagchar::bias::arc_text {arc} {
    lassign $arc output related sense type when
    set text "$related to $output $sense $type"
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

# Value of a table at its first slew, which must be the given one, and its
# largest load
proc ::lagchar::bias::corner_point {table slew what} {
    set first [lindex [dict get $table index_1] 0]
    if {abs($first - $slew) > 1e-6 * $slew} {
        ::lagchar::fail "bias: $what starts at slew $first, not $slew"
    }
    set last [expr {[llength [dict get $table index_2]] - 1}]
    set value [lindex [dict get $table values] 0 $last]
    if {$last < 0 || ![::lagchar::finite $value]} {
        ::lagchar::fail "bias: $what has no value at its first slew and largest load"
    }
    return [dict create load [lindex [dict get $table index_2] $last] value $value]
}

# The largest cell_rise or cell_fall at the first slew and the largest load
# over every group, the first of equals
proc ::lagchar::bias::slowest {groups slew what} {
    set best ""
    foreach group $groups {
        foreach kind {cell_rise cell_fall} {
            if {![dict exists $group tables $kind]} {
                continue
            }
            set arc [arc_key $group]
            set point [corner_point [dict get $group tables $kind] $slew "$what [arc_text $arc] $kind"]
            if {$best eq "" || [dict get $point value] > [dict get $best value]} {
                set best [dict merge $point [dict create arc $arc kind $kind]]
            }
        }
    }
    if {$best eq ""} {
        ::lagchar::fail "bias: $what has no cell_rise or cell_fall table"
    }
    return $best
}

# The same arc, table kind and point in another library's groups
proc ::lagchar::bias::arc_point {groups arc kind slew load what} {
    foreach group $groups {
        if {[arc_key $group] ne $arc || ![dict exists $group tables $kind]} {
            continue
        }
        set point [corner_point [dict get $group tables $kind] $slew "$what [arc_text $arc] $kind"]
        if {abs([dict get $point load] - $load) > 1e-6 * $load} {
            ::lagchar::fail "bias: $what [arc_text $arc] $kind has its largest load at [dict get $point load],\
                not $load"
        }
        return $point
    }
    ::lagchar::fail "bias: $what has no $kind table for [arc_text $arc]"
}

# Time and capacitance units of a written library, read from its header
proc ::lagchar::bias::check_units {path} {
    set text [::lagchar::read_text $path]
    if {![regexp {time_unit\s*:\s*"1ns"} $text] || ![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)} $text]} {
        ::lagchar::fail "bias: $path does not give its times in 1ns and its loads in 1 pf"
    }
}

# Each cell's slowest arc in the base library at the first slew (in ns) and
# the largest load, with the same point of each other library and its change
# in percent
proc ::lagchar::bias::slowest_changes {base_path paths cells slew} {
    foreach path [concat [list $base_path] $paths] {
        check_units $path
    }
    set rows {}
    foreach cell $cells {
        set slowest [slowest [delay_groups $base_path $cell] $slew "$cell in $base_path"]
        set before [dict get $slowest value]
        if {$before <= 0} {
            ::lagchar::fail "bias: $cell in $base_path: the slowest delay $before ns is not positive"
        }
        set row [dict create cell $cell slowest $slowest changes {}]
        foreach path $paths {
            set point [arc_point [delay_groups $path $cell] [dict get $slowest arc] [dict get $slowest kind] $slew \
                [dict get $slowest load] "$cell in $path"]
            dict set row changes $path [dict create value [dict get $point value] \
                percent [expr {100.0 * ([dict get $point value] - $before) / $before}]]
        }
        lappend rows $row
    }
    return $rows
}

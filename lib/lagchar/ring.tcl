# 11-stage nor2_1 ring, its period and the constant-speed supply

# The run holds crossings_needed period bounds after the stage 1 release, so
# a ring slower than period_bound gives too few crossings and fails its deck.
namespace eval ::lagchar::ring {
    variable settings {
        cell sky130_fd_sc_hd__nor2_1
        stages 11
        release 0.1e-9
        first_release 0.9e-9
        release_edge 20e-12
        skip 3
        periods 5
        period_bound 2.5e-9
        max_step 2e-12
        tolerance 0.0005
        span 0.6
        steps 30
        study_biases {0 0.2 0.4 0.6 0.8 1.0}
        study_bisections {0.3 0.6 1.0}
        stage_crossings 2
        slew_low 0.2
        slew_high 0.8
        comparisons {
            fresh {corner tt_025C_1v80 bound 1}
            own_state {corner ring_tt_025C_1v80_nbti10y bound 1}
            every_pfet {corner tt_025C_1v80_nbti10y bound 0}
            bias {corner tt_025C_1v80_rbb0v60 bound 0}
        }
    }
    variable counts {decks 0 cached 0 cpu_seconds 0.0}
}

proc ::lagchar::ring::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Rising crossings of the last stage that a period needs
proc ::lagchar::ring::crossings_needed {} {
    return [expr {[setting skip] + [setting periods] + 1}]
}

# Deck

# Ports of the cell by role: A from the stage before, B on the enable
proc ::lagchar::ring::stage_line {ports index input enable output shifts} {
    set nodes [dict create A $input B $enable VGND VGND VNB VNB VPB VPB VPWR VPWR Y $output]
    set words [list x$index]
    foreach port $ports {
        lappend words [dict get $nodes $port]
    }
    return "[join $words " "] [setting cell]$shifts"
}

proc ::lagchar::ring::deck {corner supply rbb {step ""} {stage_measures 0}} {
    set cell [setting cell]
    if {$step eq ""} {
        set step [setting max_step]
    }
    foreach {name value} [list supply $supply "reverse bias" $rbb step $step] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "ring: $name \"$value\" is not a number"
        }
    }
    if {$supply <= 0 || $step <= 0} {
        ::lagchar::fail "ring: supply $supply V and step $step s must be positive"
    }

    set netlist [file join [dict get $corner netlist_dir] $cell.spice]
    set ports [::lagchar::deck::subckt_ports $netlist $cell]
    if {[lsort $ports] ne {A B VGND VNB VPB VPWR Y}} {
        ::lagchar::fail "ring: $cell in $netlist has the ports $ports, not A B VGND VNB VPB VPWR Y"
    }
    set shifts [::lagchar::deck::shift_parameters $corner $cell]

    # stage 1 takes A from the last stage and B from the late enable
    set stages [setting stages]
    set lines {}
    for {set index 1} {$index <= $stages} {incr index} {
        set input y[expr {$index == 1 ? $stages : $index - 1}]
        set enable [expr {$index == 1 ? "enb1" : "enb"}]
        lappend lines [stage_line $ports $index $input $enable y$index $shifts]
    }

    set first_release [setting first_release]
    set edge [setting release_edge]
    set needed [crossings_needed]
    set half [::lagchar::deck::number [expr {$supply / 2.0}]]
    set measures {}
    for {set count 1} {$count <= $needed} {incr count} {
        lappend measures \
            "meas tran rise_$count when v(y$stages)=$half rise=$count td=[::lagchar::deck::number $first_release]" \
            "print rise_$count"
    }

    # Stage crossings for the stage delays and slews, all after the skipped
    # periods at their longest
    if {$stage_measures} {
        set start [::lagchar::deck::number [expr {$first_release + [setting skip] * [setting period_bound]}]]
        set levels [dict create half $half \
            low [::lagchar::deck::number [expr {$supply * [setting slew_low]}]] \
            high [::lagchar::deck::number [expr {$supply * [setting slew_high]}]]]
        for {set index 1} {$index <= [setting stages]} {incr index} {
            dict for {level value} $levels {
                foreach direction {rise fall} {
                    for {set count 1} {$count <= [setting stage_crossings]} {incr count} {
                        set name "y${index}_${level}_${direction}_$count"
                        lappend measures "meas tran $name when v(y$index)=$value $direction=$count td=$start" "print $name"
                    }
                }
            }
        }
    }

    # A deck of periods alone pauses at every crossing of the last stage's
    # half swing after stage 1's release and stops at the rise that its last
    # measure reads, so a fast ring does not run on to the stop time that
    # the slowest allowed one needs. The pauses leave every time point as a
    # run to the stop time makes it. A deck with stage measures runs whole.
    set tran "tran [::lagchar::deck::number $step] [::lagchar::deck::number \
        [expr {$first_release + $needed * [setting period_bound]}]] 0 [::lagchar::deck::number $step]"
    set run $tran
    if {!$stage_measures} {
        set run [join [list \
            "stop when time > [::lagchar::deck::number $first_release]" \
            $tran \
            "let crossings = 0" \
            "while crossings < $needed" \
            "  delete all" \
            "  stop when v(y$stages) < $half" \
            "  resume" \
            "  delete all" \
            "  stop when v(y$stages) > $half" \
            "  resume" \
            "  let crossings = crossings + 1" \
            "end"] \n]
    }

    set number ::lagchar::deck::number
    return [::lagchar::deck::render [::lagchar::deck::template_text ring.sp] [dict create \
        STAGES $stages \
        CELL $cell \
        PROCESS [dict get $corner process] \
        TEMP [dict get $corner temp] \
        MODELS [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        NETLIST $netlist \
        VDD [$number $supply] \
        RBB [$number $rbb] \
        VPB [$number [expr {$supply + $rbb}]] \
        VNB [$number [expr {0.0 - $rbb}]] \
        RELEASE [$number [setting release]] \
        RELEASE_END [$number [expr {[setting release] + $edge}]] \
        FIRST_RELEASE [$number $first_release] \
        FIRST_RELEASE_END [$number [expr {$first_release + $edge}]] \
        STAGE_LINES [join $lines \n] \
        STEP [$number $step] \
        RUN $run \
        MEASURES [join $measures \n]]]
}

# Output

# Crossing times printed as "rise_K = time", in the order of K. The meas
# line that ngspice writes itself pads the name with spaces and is passed
# over. Any other line that starts with a crossing name, a repeated K or a
# gap in the counts fails.
proc ::lagchar::ring::crossings {output} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![string match -nocase rise_* $line] || [regexp {^rise_[0-9]+  +=  } $line]} {
            continue
        }
        if {![regexp {^rise_([0-9]+) = (\S+)$} $line -> count time] || ![::lagchar::finite $time]} {
            ::lagchar::fail "ring: crossing line \"$line\" does not read as rise_K = time"
        }
        set count [scan $count %d]
        if {[dict exists $found $count]} {
            ::lagchar::fail "ring: crossing $count printed twice"
        }
        dict set found $count $time
    }
    set times {}
    for {set count 1} {$count <= [dict size $found]} {incr count} {
        if {![dict exists $found $count]} {
            ::lagchar::fail "ring: crossing $count is missing among [dict size $found] printed"
        }
        lappend times [dict get $found $count]
    }
    return $times
}

# Mean period after the skipped ones, from rising crossing times
proc ::lagchar::ring::period {times {skip ""} {periods ""}} {
    if {$skip eq ""} {
        set skip [setting skip]
    }
    if {$periods eq ""} {
        set periods [setting periods]
    }
    set needed [expr {$skip + $periods + 1}]
    if {[llength $times] < $needed} {
        ::lagchar::fail "ring: [llength $times] crossings of the last stage, $needed needed\
            (the ring is slower than its period bound or did not start)"
    }
    set previous ""
    set count 0
    foreach time $times {
        incr count
        if {![::lagchar::finite $time]} {
            ::lagchar::fail "ring: crossing $count at \"$time\" is not a number"
        }
        if {$previous ne "" && $time <= $previous} {
            ::lagchar::fail "ring: crossing $count at $time s does not follow crossing [expr {$count - 1}] at $previous s"
        }
        set previous $time
    }
    return [expr {([lindex $times [expr {$skip + $periods}]] - [lindex $times $skip]) / double($periods)}]
}

proc ::lagchar::ring::parse {output} {
    set times [crossings $output]
    set period [period $times]
    set values [dict create period $period]
    set count 0
    foreach time $times {
        dict set values rise_[incr count] $time
    }
    return $values
}

# Stage delays and slews

# Crossing times printed as "yK_LEVEL_EDGE_N = time", as a dict keyed by
# stage, level and edge of the crossing times in order
proc ::lagchar::ring::stage_crossings {output} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp {^y[0-9]+_} $line] || [regexp {^y\S+  +=  } $line]} {
            continue
        }
        if {![regexp {^y([0-9]+)_(half|low|high)_(rise|fall)_([0-9]+) = (\S+)$} $line -> stage level edge count time]
                || ![::lagchar::finite $time]} {
            ::lagchar::fail "ring: stage crossing line \"$line\" does not read as yK_LEVEL_EDGE_N = time"
        }
        dict set found [scan $stage %d] $level $edge [scan $count %d] $time
    }
    set result {}
    for {set stage 1} {$stage <= [setting stages]} {incr stage} {
        foreach level {half low high} {
            foreach edge {rise fall} {
                set times {}
                for {set count 1} {$count <= [setting stage_crossings]} {incr count} {
                    if {![dict exists $found $stage $level $edge $count]} {
                        ::lagchar::fail "ring: stage $stage has no $level $edge crossing $count"
                    }
                    lappend times [dict get $found $stage $level $edge $count]
                }
                dict set result $stage $level $edge $times
            }
        }
    }
    return $result
}

# The first time in a list after a time, or fail
proc ::lagchar::ring::next_after {times time label} {
    foreach candidate $times {
        if {$candidate > $time} {
            return $candidate
        }
    }
    ::lagchar::fail "ring: $label has no crossing after [format %.6e $time] s"
}

# Each stage's delay from its input edge (the previous stage's output, the
# last stage's for stage 1) to its own opposite edge, and its output slews
# between the slew thresholds, in seconds
proc ::lagchar::ring::stage_timing {crossings} {
    set stages [setting stages]
    set result {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set input [expr {$stage == 1 ? $stages : $stage - 1}]
        foreach input_edge {rise fall} output_edge {fall rise} {
            set start [lindex [dict get $crossings $input half $input_edge] 0]
            set end [next_after [dict get $crossings $stage half $output_edge] $start "stage $stage $output_edge"]
            dict set result $stage delay_$input_edge [expr {$end - $start}]
        }
        foreach edge {rise fall} from {low high} to {high low} {
            set start [lindex [dict get $crossings $stage $from $edge] 0]
            set end [next_after [dict get $crossings $stage $to $edge] $start "stage $stage $edge slew"]
            dict set result $stage slew_$edge [expr {$end - $start}]
        }
    }
    return $result
}

# The cache holds numbers alone, so each stage figure is a value of its own
proc ::lagchar::ring::parse_stages {output} {
    set values [parse $output]
    dict for {stage figures} [stage_timing [stage_crossings $output]] {
        dict for {field value} $figures {
            dict set values stage_${stage}_$field $value
        }
    }
    return $values
}

# The deck of one ring with its stage measures
proc ::lagchar::ring::stage_job {corner supply rbb} {
    set name [format "ring_stages/%s/%s V/rbb %s V" [dict get $corner name] \
        [::lagchar::deck::number $supply] [::lagchar::deck::number $rbb]]
    return [dict create name $name deck [deck $corner $supply $rbb [setting max_step] 1] \
        parse ::lagchar::ring::parse_stages]
}

# Period, stage delays and stage slews of one ring at one point
proc ::lagchar::ring::stage_run {corner build supply rbb} {
    set job [stage_job $corner $supply $rbb]
    set name [dict get $job name]
    set result [dict get [::lagchar::pool::run [list $job] -build $build] $name]
    if {[dict get $result status] ne "ok"} {
        ::lagchar::fail "ring: $name failed: [dict get $result reason]"
    }
    set stages {}
    dict for {key value} [dict get $result values] {
        if {[regexp {^stage_([0-9]+)_(\w+)$} $key -> stage field]} {
            dict set stages $stage $field $value
        }
    }
    if {[dict size $stages] != [setting stages]} {
        ::lagchar::fail "ring: $name gave figures of [dict size $stages] stages"
    }
    return [dict create supply $supply rbb $rbb step [setting max_step] period [dict get $result values period] \
        stages $stages cpu_seconds [dict get $result cpu_seconds]]
}

# Runs

# One record per point {supply rbb}, each deck run once through the pool
# and its cache. A deck that fails stops with its reason.
proc ::lagchar::ring::runs {corner build points {step ""}} {
    variable counts
    if {$step eq ""} {
        set step [setting max_step]
    }
    set jobs {}
    set names {}
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            ::lagchar::fail "ring: point \"$point\" is not a supply and a reverse bias"
        }
        lassign $point supply rbb
        set deck [deck $corner $supply $rbb $step]
        set name [format "ring/%s/%s V/rbb %s V/step %s" [dict get $corner name] \
            [::lagchar::deck::number $supply] [::lagchar::deck::number $rbb] [::lagchar::deck::number $step]]
        lappend names $name
        if {![dict exists $jobs $name]} {
            dict set jobs $name [dict create name $name deck $deck parse ::lagchar::ring::parse]
        }
    }
    set results [::lagchar::pool::run [dict values $jobs] -build $build]

    set records {}
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "ring: $name failed: [dict get $result reason]"
        }
        dict incr counts decks
        if {[dict get $result cached]} {
            dict incr counts cached
        }
        dict set counts cpu_seconds [expr {[dict get $counts cpu_seconds] + [dict get $result cpu_seconds]}]
    }
    foreach point $points name $names {
        set result [dict get $results $name]
        lappend records [dict create supply [lindex $point 0] rbb [lindex $point 1] step $step \
            period [dict get $result values period] cached [dict get $result cached] \
            cpu_seconds [dict get $result cpu_seconds]]
    }
    return $records
}

proc ::lagchar::ring::periods {corner build points {step ""}} {
    return [lmap record [runs $corner $build $points $step] {dict get $record period}]
}

proc ::lagchar::ring::supply_periods {corner build rbb step supplies} {
    return [periods $corner $build [lmap supply $supplies {list $supply $rbb}] $step]
}

# Bisection

proc ::lagchar::ring::nanoseconds {period} {
    return [format "%.6f ns" [expr {$period * 1e9}]]
}

proc ::lagchar::ring::volts {supply} {
    return [format "%.6f V" $supply]
}

# Periods of measure at the given supplies, checked
proc ::lagchar::ring::measured {measure supplies} {
    set periods [{*}$measure $supplies]
    if {[catch {llength $periods} size] || $size != [llength $supplies]} {
        ::lagchar::fail "ring: [llength $supplies] supplies measured gave \"$periods\""
    }
    foreach supply $supplies period $periods {
        if {![::lagchar::finite $period] || $period <= 0} {
            ::lagchar::fail "ring: the period at $supply V is \"$period\", not a positive number"
        }
    }
    return $periods
}

# The supply in [low, high] at which the period that measure gives (a
# command prefix taking a list of supplies and returning their periods) is
# within tolerance times target of the target. The ends are measured
# together. An end that already meets the target is returned as it is.
# Every new point must lie strictly between its neighbours' periods, so a
# curve that rises anywhere inside the bracket stops there.
proc ::lagchar::ring::bisect {measure target low high tolerance steps} {
    foreach {name value} [list target $target low $low high $high tolerance $tolerance] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "ring: bisection $name \"$value\" is not a number"
        }
    }
    if {$target <= 0 || $tolerance <= 0 || $low >= $high} {
        ::lagchar::fail "ring: bisection needs a positive target and tolerance and low below high\
            (target $target, tolerance $tolerance, $low to $high V)"
    }
    if {![string is integer -strict $steps] || $steps < 0} {
        ::lagchar::fail "ring: bisection step count \"$steps\" is not a whole number of at least 0"
    }
    set band [expr {$tolerance * $target}]

    lassign [measured $measure [list $low $high]] low_period high_period
    set history [list [list $low $low_period] [list $high $high_period]]
    foreach supply [list $low $high] period [list $low_period $high_period] {
        if {abs($period - $target) <= $band} {
            return [dict create supply $supply period $period steps 0 history $history]
        }
    }
    set ends "[nanoseconds $low_period] at [volts $low] and [nanoseconds $high_period] at [volts $high]"
    if {$high_period >= $low_period} {
        ::lagchar::fail "ring: the period does not fall as the supply rises: $ends"
    }
    if {$target > $low_period || $target < $high_period} {
        ::lagchar::fail "ring: the bracket does not contain the target [nanoseconds $target]: $ends"
    }

    for {set step 1} {$step <= $steps} {incr step} {
        set supply [expr {($low + $high) / 2.0}]
        set period [lindex [measured $measure [list $supply]] 0]
        lappend history [list $supply $period]
        if {$period >= $low_period || $period <= $high_period} {
            ::lagchar::fail "ring: the period does not fall as the supply rises: [nanoseconds $period] at\
                [volts $supply] between [nanoseconds $low_period] at [volts $low] and [nanoseconds $high_period]\
                at [volts $high]"
        }
        if {abs($period - $target) <= $band} {
            return [dict create supply $supply period $period steps $step history $history]
        }
        if {$period > $target} {
            set low $supply
            set low_period $period
        } else {
            set high $supply
            set high_period $period
        }
    }
    ::lagchar::fail "ring: no supply within [format %g [expr {$tolerance * 100}]]% of [nanoseconds $target] after\
        $steps steps: [nanoseconds $low_period] at [volts $low] and [nanoseconds $high_period] at [volts $high]"
}

# Constant speed

# The target is the ring's period at the corner's supply without bias, and
# the bracket runs from that supply up by the span
proc ::lagchar::ring::constant_speed {corner build rbb} {
    set vdd [dict get $corner vdd]
    set target [lindex [periods $corner $build [list [list $vdd 0.0]]] 0]
    set measure [list ::lagchar::ring::supply_periods $corner $build $rbb ""]
    set tolerance [setting tolerance]
    set found [bisect $measure $target $vdd [expr {$vdd + [setting span]}] $tolerance [setting steps]]
    return [dict create process [dict get $corner process] temp [dict get $corner temp] vdd $vdd rbb $rbb \
        target $target supply [dict get $found supply] period [dict get $found period] \
        steps [dict get $found steps] history [dict get $found history] tolerance $tolerance]
}

# Study

# Periods at the nominal supply over the study's biases, each against the
# one without bias, and the constant-speed supply at each bisection bias
proc ::lagchar::ring::study {corner build} {
    variable counts
    set before $counts
    set vdd [dict get $corner vdd]
    set records [runs $corner $build [lmap rbb [setting study_biases] {list $vdd $rbb}]]
    set fresh ""
    foreach record $records {
        if {[dict get $record rbb] == 0} {
            set fresh [dict get $record period]
        }
    }
    if {$fresh eq ""} {
        ::lagchar::fail "ring: the study's biases [setting study_biases] leave out 0 V"
    }
    set sweep [lmap record $records {
        dict merge $record [dict create slowdown [expr {[dict get $record period] / $fresh - 1.0}]]
    }]

    set bisections {}
    foreach rbb [setting study_bisections] {
        dict set bisections $rbb [constant_speed $corner $build $rbb]
    }

    set spent {}
    foreach key {decks cached cpu_seconds} {
        dict set spent $key [expr {[dict get $counts $key] - [dict get $before $key]}]
    }
    return [dict create corner [dict get $corner name] process [dict get $corner process] \
        temp [dict get $corner temp] vdd $vdd fresh $fresh sweep $sweep bisections $bisections runs $spent]
}

# Against OpenSTA

# Each comparison runs the ring with a corner's shifts, supply and bias and
# times the open chain on that corner's library. The fresh ring and the ring
# aged in its own stopped state are held to the period bound, the ring with
# every pfet shifted and the biased one are reported.
proc ::lagchar::ring::check {config build} {
    set result {}
    dict for {name comparison} [setting comparisons] {
        set corner_name [dict get $comparison corner]
        if {![dict exists $config corners $corner_name]} {
            ::lagchar::fail "ring: comparison $name names the corner $corner_name, which the config lacks"
        }
        lassign [::lagchar::characterise::prepare $config $corner_name $build \
            [::lagchar::offgrid::recorded $build $corner_name]] corner
        set library [file join $build lib $corner_name.lib]
        if {![file exists $library]} {
            ::lagchar::fail "ring: comparison $name needs the library $library"
        }
        set ring [stage_run $corner $build [dict get $corner vdd] [dict get $corner rbb]]
        set chain [::lagchar::chain::run $library [file join $build ring $name]]
        set judged [::lagchar::chain::period_error [dict get $chain period] [expr {[dict get $ring period] * 1e12}]]
        dict set result $name [dict create corner $corner_name library $library bound [dict get $comparison bound] \
            ring $ring chain $chain judged $judged]
    }
    return $result
}

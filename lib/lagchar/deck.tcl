# deck rendering from the templates in decks/

namespace eval ::lagchar::deck {}

proc ::lagchar::deck::template_text {name} {
    set path [file join $::lagchar::root decks $name]
    if {![file exists $path]} {
        ::lagchar::fail "deck: template $name is missing"
    }
    return [::lagchar::read_text $path]
}

# Tokens are replaced with string map because Tcl substitution would mangle
# the braces that SPICE expressions need. A token left over is an error.
proc ::lagchar::deck::render {text mapping} {
    set tokens {}
    dict for {name value} $mapping {
        lappend tokens "@${name}@" $value
    }
    set result [string map $tokens $text]
    if {[regexp {@[A-Z0-9_]+@} $result leftover]} {
        ::lagchar::fail "deck: token $leftover has no value"
    }
    return $result
}

proc ::lagchar::deck::number {value} {
    return [format %.6e $value]
}

# units

proc ::lagchar::deck::time_scale {template} {
    set unit [dict get $template units time]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $unit -> factor prefix]} {
        ::lagchar::fail "deck: time unit $unit is not supported"
    }
    return [expr {$factor * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $prefix]}]
}

proc ::lagchar::deck::capacitance_scale {template} {
    lassign [dict get $template units capacitive_load] factor prefix
    set prefix [string tolower $prefix]
    if {![dict exists {ff 1e-15 pf 1e-12} $prefix]} {
        ::lagchar::fail "deck: capacitive load unit $prefix is not supported"
    }
    return [expr {$factor * [dict get {ff 1e-15 pf 1e-12} $prefix]}]
}

# Input ramp from the driver waveform

# The 0 to 100% time of the input ramp as a multiple of the library slew. We
# only drive straight ramps, so the waveform must be linear in both the slew
# and the normalized voltage, and must agree with the slew thresholds.
proc ::lagchar::deck::ramp_factor {template} {
    set waveform [dict get $template driver_waveform]
    set slews [dict get $waveform index_1]
    set voltages [dict get $waveform index_2]
    set rows [dict get $waveform values]
    set zero [lsearch -exact -real $voltages 0]
    if {$zero < 0} {
        ::lagchar::fail "deck: driver waveform has no point at zero voltage"
    }
    set factor ""
    foreach slew $slews row $rows {
        set start [lindex $row $zero]
        foreach voltage $voltages time $row {
            if {$voltage == 0} {
                continue
            }
            set row_factor [expr {($time - $start) / ($slew * $voltage)}]
            if {$factor eq ""} {
                set factor $row_factor
            } elseif {abs($row_factor - $factor) > 1e-3 * $factor} {
                ::lagchar::fail "deck: driver waveform is not a straight ramp at slew $slew"
            }
        }
    }

    # the same ramp drives rising and falling inputs
    set thresholds [dict get $template thresholds]
    foreach edge {rise fall} {
        set span [expr {([dict get $thresholds slew_upper_threshold_pct_$edge] \
            - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
        set expected [expr {[dict get $template slew_derate_from_library] / $span}]
        if {abs($expected - $factor) > 1e-3 * $expected} {
            ::lagchar::fail "deck: driver waveform ramp $factor disagrees with the $edge thresholds and derate ($expected)"
        }
    }
    return $factor
}

# Window and step of one point

# The settled window is the ramp plus settle_tau time constants of the window
# resistance into the load. The largest step is a tenth of the faster of the
# ramp and the output edge expected from the cell's own drive, never more
# than 10 ps. The edge is that of the output's rise or fall where -edge
# names one, and of the faster of the two where it does not. A held output
# (-step_load) sizes the edge with another load than the window's. A run
# that stops once its output has settled starts with a window window_start
# times longer, which costs nothing when it stops early.
proc ::lagchar::deck::point_timing {slew load corner sizing args} {
    set options {-extra 0.0 -edge "" -step_load ""}
    if {[llength $args] % 2} {
        ::lagchar::fail "deck: point timing options [list $args] are not name and value pairs"
    }
    dict for {name value} $args {
        if {![dict exists $options $name]} {
            ::lagchar::fail "deck: point timing has no option $name"
        }
        dict set options $name $value
    }
    set ramp [expr {$slew * [dict get $corner ramp_factor]}]
    set intrinsic [dict get $sizing intrinsic_capacitance]
    set capacitance [expr {$load + $intrinsic}]
    set settle [expr {[dict get $sizing settle_tau] * [dict get $corner window_resistance] * $capacitance \
        + [dict get $sizing guard_time]}]
    set tstop [expr {[dict get $sizing tstart] + $ramp + $settle + [dict get $options -extra]}]

    set edge [dict get $options -edge]
    set resistance [dict get $sizing [expr {$edge eq "" ? "edge_resistance" : "${edge}_resistance"}]]
    set step_load [dict get $options -step_load]
    set step_capacitance [expr {$step_load eq "" ? $capacitance : $step_load + $intrinsic}]
    set output_edge [expr {2.2 * $resistance * $step_capacitance}]
    set ramp_step [expr {min(10e-12, $ramp / 10.0)}]
    set drive_step [expr {$output_edge / 10.0}]
    set tmax [expr {min($ramp_step, $drive_step)}]
    if {[dict exists $sizing step_override]} {
        set tmax [dict get $sizing step_override]
    }

    # two steps past the settled window, so that a measure at its end lies
    # inside a run that does not stop early
    set tend [expr {$tstop + 2 * $tmax}]
    set window [expr {[dict get $sizing window_start] * $tstop + 2 * $tmax}]
    return [dict create ramp $ramp tstop $tstop tend $tend window $window tmax $tmax \
        ramp_step $ramp_step drive_step $drive_step]
}

# A point whose output has not settled within 10% of its rail when its
# window ends runs again with the window grown, a limited number of times.
# Cells such as fa_1 take longer inside than their output load suggests.
proc ::lagchar::deck::window_tokens {vdd sizing} {
    return [list \
        SETTLED [number [expr {0.1 * $vdd}]] \
        TRIES [dict get $sizing window_tries] \
        GROWTH [dict get $sizing window_growth]]
}

# Stop condition of an output that settles at a rail, inside its 10% band
proc ::lagchar::deck::band {edge vdd} {
    if {$edge eq "rise"} {
        return "gt [number [expr {0.9 * $vdd}]]"
    }
    return "lt [number [expr {0.1 * $vdd}]]"
}

# Stop condition of an input ramp that has ended. The rail is met within a
# millionth of the supply, because a ramp to 1.6 V can end a rounding step
# below it and then the stop never fires.
proc ::lagchar::deck::ramp_done {edge vdd} {
    if {$edge eq "rise"} {
        return "ge [number [expr {$vdd * (1 - 1e-6)}]]"
    }
    return "le [number [expr {$vdd * 1e-6}]]"
}

# Stop condition of an input that has passed the trigger level of its delay
# measure by a hundredth of the swing. Once the output has settled too, every
# crossing that the measures read lies inside the run, and the rest of a slow
# ramp would cost time without moving a value. A disable measures the last
# crossing of its current and keeps the stop at the end of the ramp.
proc ::lagchar::deck::trigger_passed {template edge vdd} {
    set level [expr {[dict get $template thresholds input_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        return "ge [number [expr {($level + 0.01) * $vdd}]]"
    }
    return "le [number [expr {($level - 0.01) * $vdd}]]"
}

# Simulator options of a deck, one .options line or none
proc ::lagchar::deck::options_line {sizing} {
    if {![dict exists $sizing simulator_options] || ![dict size [dict get $sizing simulator_options]]} {
        return ""
    }
    set words {}
    dict for {name value} [dict get $sizing simulator_options] {
        lappend words "$name=$value"
    }
    return ".options [join $words " "]"
}

# Model section as its own lines

# ngspice reads every section of the combined library on a .lib line, which
# costs about 9.5 s a deck at tt against 0.35 s for one section. So a deck
# gets the lines of its corner's section, copied from the library when the
# deck is rendered, with each file named by its absolute path. A .lib line
# inside the section would load the same way, and is kept as it stands.
proc ::lagchar::deck::model_lines {library section} {
    if {![file exists $library]} {
        ::lagchar::fail "deck: model library $library is missing"
    }
    set directory [file dirname [file normalize $library]]
    set lines {}
    set inside 0
    set found 0
    foreach line [split [::lagchar::read_text $library] \n] {
        set line [string trimright $line \r]
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            set inside 0
            break
        }
        if {$keyword eq ".lib" && [llength $words] == 2} {
            ::lagchar::fail "deck: section $section of $library has no .endl before .lib [lindex $words 1]"
        }
        if {$keyword in {.include .inc .lib}} {
            set target [string trim [lindex $words 1] {"'}]
            if {$target eq ""} {
                ::lagchar::fail "deck: section $section of $library has a $keyword line with no file"
            }
            if {[file pathtype $target] ne "absolute"} {
                set target [file join $directory $target]
            }
            set line "$keyword \"[file normalize $target]\" [join [lrange $words 2 end] " "]"
            set line [string trimright $line]
        }
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {!$found} {
        ::lagchar::fail "deck: model library $library has no section $section"
    }
    if {$inside} {
        ::lagchar::fail "deck: section $section of $library has no .endl"
    }
    return [join $lines \n]
}

# Common header tokens

# An aged deck names the conditions of its base corner, so that it is the
# text of its fresh twin with the shifts added on the X line
proc ::lagchar::deck::header_tokens {corner cell} {
    set netlist [file join [dict get $corner netlist_dir] $cell.spice]
    set conditions [expr {[dict exists $corner base] ? [dict get $corner base] : [dict get $corner name]}]
    return [dict create \
        CELL $cell \
        CORNER $conditions \
        MODELS [model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        TEMP [dict get $corner temp] \
        NETLIST $netlist \
        VDD [number [dict get $corner vdd]] \
        VPB [number [dict get $corner vpb]] \
        VNB [number [dict get $corner vnb]] \
        PORTS [subckt_ports $netlist $cell] \
        SHIFTS [shift_parameters $corner $cell]]
}

# Threshold shifts of an aged cell as instance parameters on its X line
proc ::lagchar::deck::shift_parameters {corner cell} {
    if {![dict exists $corner shifts $cell]} {
        return ""
    }
    set words {}
    dict for {device value} [dict get $corner shifts $cell] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "deck: shift of $cell $device is not a number: $value"
        }
        lappend words dvt_$device=[format %.6e $value]
    }
    return [expr {[llength $words] ? " [join $words " "]" : ""}]
}

proc ::lagchar::deck::subckt_ports {netlist cell} {
    if {![file exists $netlist]} {
        ::lagchar::fail "deck: netlist $netlist is missing"
    }
    if {[catch {::lagchar::netlist::ports [::lagchar::read_text $netlist] $cell} ports]} {
        ::lagchar::fail "deck: no subcircuit $cell in $netlist ($ports)"
    }
    return $ports
}

proc ::lagchar::deck::threshold {template name vdd} {
    return [number [expr {[dict get $template thresholds $name] / 100.0 * $vdd}]]
}

# Tokens every arc deck shares, the side inputs as DC sources
proc ::lagchar::deck::arc_tokens {corner arc sizing} {
    set vdd [dict get $corner vdd]
    set sides {}
    dict for {pin value} [dict get $arc side] {
        lappend sides "v_$pin $pin 0 [number [expr {$value ? $vdd : 0.0}]]"
    }
    set tokens [header_tokens $corner [dict get $arc cell]]
    dict set tokens ARC [dict get $arc id]
    dict set tokens RELATED [dict get $arc related]
    dict set tokens OUTPUT [dict get $arc output]
    dict set tokens TSTART [number [dict get $sizing tstart]]
    dict set tokens SIDE_SOURCES [join $sides \n]
    dict set tokens OPTIONS [options_line $sizing]
    return $tokens
}

# Output levels where the slew measure starts and ends, in the edge's order
proc ::lagchar::deck::slew_levels {template edge vdd} {
    if {$edge eq "rise"} {
        return [list [threshold $template slew_lower_threshold_pct_rise $vdd] \
            [threshold $template slew_upper_threshold_pct_rise $vdd]]
    }
    return [list [threshold $template slew_upper_threshold_pct_fall $vdd] \
        [threshold $template slew_lower_threshold_pct_fall $vdd]]
}

# One rendered point block per grid point, slews down the rows and loads
# along the columns. Each run of a point gets its own window and step, from
# the output edge it times (tokens PREFIX_TEND, PREFIX_STEP and PREFIX_KEEP).
#
# An output edge never got much faster as its input slowed: over every
# point of our tt and ss tables, the least ratio of an output slew to the
# one that the same load gave at the fastest slew was 0.94. So that first
# slew bounds the edge of the slower rows, which step at a slew_steps-th of
# it where that is longer than the drive rule's step. The first row keeps
# its output slews in ngspice variables for the others. A bound from the
# row just before, which is tighter still, moved small delays at the
# slowest slews past 0.05 ps.
proc ::lagchar::deck::grid_points {template corner grid sizing point_template point_tokens runs {start ""}} {
    set time_scale [time_scale $template]
    set capacitance_scale [capacitance_scale $template]
    set measured [expr {![dict exists $sizing step_override]}]
    if {$measured && [llength [dict get $grid index_1]] > 1} {
        set steps [expr {[dict exists $sizing slew_steps] ? [dict get $sizing slew_steps] : ""}]
        if {![::lagchar::finite $steps] || $steps <= 0} {
            ::lagchar::fail "deck: slew_steps \"$steps\" is not a positive number"
        }
    }
    set points {}
    set row 0
    foreach slew [dict get $grid index_1] {
        set column 0
        foreach load [dict get $grid index_2] {
            set slew_seconds [expr {$slew * $time_scale}]
            set load_farads [expr {$load * $capacitance_scale}]
            set point "p${row}_$column"
            set tokens $point_tokens
            set point_sizing $sizing
            if {$start ne ""} {
                set sequence [{*}$start $slew_seconds $load_farads]
                dict set point_sizing tstart [dict get $sequence tstart]
                set tokens [dict merge $tokens [dict get $sequence tokens]]
            }
            set tstart [dict get $point_sizing tstart]
            foreach {prefix timing_options} $runs {
                set timing [point_timing $slew_seconds $load_farads $corner $point_sizing {*}$timing_options]
                set edge [expr {[dict exists $timing_options -edge] ? [dict get $timing_options -edge] : ""}]
                set keep "keep_${edge}_$column"
                set step [list "let ${point}_step = [number [dict get $timing tmax]]"]
                set kept ""
                if {$measured && $edge ne "" && $row == 0} {
                    set kept "set $keep = \$&${point}_slew_$edge"
                } elseif {$measured && $edge ne ""} {
                    set drive [number [dict get $timing drive_step]]
                    set ramp [number [dict get $timing ramp_step]]
                    set name ${point}_step
                    set step [list \
                        "let $name = \$$keep / [dict get $sizing slew_steps]" \
                        "let $name = ($name gt $drive) * $name + ($name le $drive) * $drive" \
                        "let $name = ($name lt $ramp) * $name + ($name ge $ramp) * $ramp"]
                }
                dict set tokens ${prefix}TEND [number [dict get $timing window]]
                dict set tokens ${prefix}STEP [join $step \n]
                dict set tokens ${prefix}KEEP $kept
            }
            dict set tokens P $point
            dict set tokens TSTART [number $tstart]
            dict set tokens RAMP_END [number [expr {$tstart + [dict get $timing ramp]}]]
            dict set tokens LOAD [number $load_farads]
            lappend points [render $point_template $tokens]
            incr column
        }
        incr row
    }
    return [join $points ""]
}

# Delay deck: one arc at one side state, the whole grid, both output edges

proc ::lagchar::deck::delay {template corner arc grid sizing} {
    set vdd [dict get $corner vdd]

    if {[dict get $arc sense] eq "negative_unate"} {
        lassign {fall rise} first second
    } else {
        lassign {rise fall} first second
    }

    set tokens [arc_tokens $corner $arc $sizing]

    set point_template [template_text delay_point.sp]
    set point_tokens [dict create \
        RELATED [dict get $arc related] \
        OUTPUT [dict get $arc output] \
        FIRST $first SECOND $second \
        RISE_PASSED [trigger_passed $template rise $vdd] \
        FALL_PASSED [trigger_passed $template fall $vdd] \
        IN_RISE_V [threshold $template input_threshold_pct_rise $vdd] \
        IN_FALL_V [threshold $template input_threshold_pct_fall $vdd] \
        OUT_FIRST_V [threshold $template output_threshold_pct_$first $vdd] \
        OUT_SECOND_V [threshold $template output_threshold_pct_$second $vdd] \
        FIRST_RAIL [number [expr {$first eq "rise" ? $vdd : 0.0}]] \
        SECOND_RAIL [number [expr {$second eq "rise" ? $vdd : 0.0}]] \
        FIRST_BAND [band $first $vdd] \
        SECOND_BAND [band $second $vdd] \
        VDD [number $vdd]]
    set point_tokens [dict merge $point_tokens [window_tokens $vdd $sizing]]
    foreach edge [list $first $second] slot {FIRST SECOND} {
        lassign [slew_levels $template $edge $vdd] from to
        dict set point_tokens ${slot}_FROM_V $from
        dict set point_tokens ${slot}_TO_V $to
    }

    set runs [list FIRST_ [list -edge $first] SECOND_ [list -edge $second]]
    dict set tokens POINTS [grid_points $template $corner $grid $sizing $point_template $point_tokens $runs]
    return [render [template_text delay.sp] $tokens]
}

# Three-state deck: one enable or disable arc at one side state, one output
# edge over the whole grid. The output starts at the opposite rail for an
# enable, and is held near its driven rail for a disable.

proc ::lagchar::deck::three_state {template corner arc grid sizing} {
    set vdd [dict get $corner vdd]
    set edge [dict get $arc edge]
    set input_edge [expr {[dict get $arc end] ? "rise" : "fall"}]

    set tokens [arc_tokens $corner $arc $sizing]
    set start [number [expr {[dict get $arc start] ? $vdd : 0.0}]]
    dict set tokens START_V $start

    set point_tokens [dict create \
        RELATED [dict get $arc related] OUTPUT [dict get $arc output] \
        EDGE $edge IN_EDGE $input_edge \
        START_V $start \
        END_V [number [expr {[dict get $arc end] ? $vdd : 0.0}]] \
        IN_V [threshold $template input_threshold_pct_$input_edge $vdd]]
    set start ""
    if {[dict get $arc timing_type] eq "three_state_enable"} {
        set name enable
        dict set point_tokens INPUT_PASSED [trigger_passed $template $input_edge $vdd]
        set opposite [number [expr {$edge eq "rise" ? 0.0 : $vdd}]]
        if {![dict exists $sizing enable_start]} {
            ::lagchar::fail "deck: an enable deck needs its enable_start, bus or idle"
        }
        switch -- [dict get $sizing enable_start] {
            bus {
                dict set tokens START_STATE [join [list "vbus bus 0 pwl(0 0 1 0)" \
                    "bbus [dict get $arc output] 0 i=v(bus)*(v([dict get $arc output])-$opposite)"] \n]
                set start [list ::lagchar::deck::bus_sequence $corner $sizing]
            }
            idle {
                dict set tokens START_STATE ".ic v([dict get $arc output])=$opposite"
                dict set point_tokens BUS ""
            }
            default {
                ::lagchar::fail "deck: enable start \"[dict get $sizing enable_start]\" is neither bus nor idle"
            }
        }
        dict set point_tokens RAIL [number [expr {$edge eq "rise" ? $vdd : 0.0}]]
        dict set point_tokens BAND [band $edge $vdd]
        set point_tokens [dict merge $point_tokens [window_tokens $vdd $sizing]]
        dict set point_tokens OUT_V [threshold $template output_threshold_pct_$edge $vdd]
        lassign [slew_levels $template $edge $vdd] from to
        dict set point_tokens FROM_V $from
        dict set point_tokens TO_V $to
        set runs [list "" [list -edge $edge]]
    } else {
        # a disable from 0 (edge rise, 0 to Z) holds the output above ground
        set name disable
        dict set point_tokens RAMP_DONE [ramp_done $input_edge $vdd]
        set offset [expr {[dict get $sizing disable_hold_fraction] * $vdd}]
        dict set tokens HOLD_V [number [expr {$edge eq "rise" ? $offset : $vdd - $offset}]]
        set fraction [dict get $sizing disable_current_fraction]
        dict set point_tokens FRACTION $fraction
        dict set point_tokens REST [number [expr {$fraction * [dict get $sizing disable_rest_fraction]}]]
        dict set point_tokens TRIES [dict get $sizing window_tries]
        dict set point_tokens GROWTH [dict get $sizing window_growth]
        set runs [list "" {-step_load 0.0}]
    }

    set point_template [template_text ${name}_point.sp]
    dict set tokens POINTS [grid_points $template $corner $grid $sizing $point_template $point_tokens $runs $start]
    return [render [template_text $name.sp] $tokens]
}

# Start of an enable after the bus turned around: the disabled output,
# floating from its DC state, is pulled to the opposite rail through a
# conductance for at least bus_hold (longer where the load needs its settle
# window), released, and the enable input starts its ramp bus_gap plus half
# that ramp later. The internal node between the enable headers and the
# output devices is then left where the short pull drained it, not at its
# leakage balance (doc/method.rst, Enable start).
proc ::lagchar::deck::bus_sequence {corner sizing slew load} {
    foreach key {bus_hold bus_edge bus_gap bus_resistance} {
        if {![dict exists $sizing $key] || ![::lagchar::finite [dict get $sizing $key]]
                || [dict get $sizing $key] <= 0} {
            ::lagchar::fail "deck: $key is not a positive number"
        }
    }
    set settle [expr {[dict get $sizing settle_tau] * [dict get $corner window_resistance] \
        * ($load + [dict get $sizing intrinsic_capacitance])}]
    set hold [expr {max([dict get $sizing bus_hold], $settle)}]
    set edge [dict get $sizing bus_edge]
    set on [dict get $sizing tstart]
    set held [expr {$on + $edge}]
    set release [expr {$held + $hold}]
    set off [expr {$release + $edge}]
    set ramp [expr {$slew * [dict get $corner ramp_factor]}]
    set conductance [number [expr {1.0 / [dict get $sizing bus_resistance]}]]
    return [dict create tstart [expr {$off + [dict get $sizing bus_gap] + $ramp / 2.0}] \
        tokens [dict create BUS "alter @vbus\[pwl\] = \[ 0 0 [number $on] 0 [number $held] $conductance\
            [number $release] $conductance [number $off] 0 \]"]]
}

# Pin capacitance deck: each measured pin is ramped up and then down, each
# from its DC state, so slowly that the cell follows its DC state, and the
# deck prints the charge drawn until the pin reaches the delay threshold.
# The other driven pins sit at its side state (0 where the side state does
# not name them). Measured input pins take a side state under which the
# output switches, and a three-state output one under which its driver is
# off.

proc ::lagchar::deck::pincap {template corner cell states driven outputs load slew sizing} {
    set vdd [dict get $corner vdd]
    set tokens [header_tokens $corner $cell]
    dict set tokens OPTIONS [options_line $sizing]
    set measured [dict keys $states]
    set sourced [lsort -unique [concat $driven $measured]]
    set tstart [dict get $sizing tstart]

    set sources {}
    foreach pin $sourced {
        lappend sources "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach output $outputs {
        lappend loads "cload_$output $output 0 [number $load]"
    }
    dict set tokens INPUT_SOURCES [join $sources \n]
    dict set tokens OUTPUT_LOADS [join $loads \n]

    # The run ends where the pin passes its threshold, and its step is a
    # fixed share of the ramp
    set ramp [expr {$slew * [dict get $corner ramp_factor]}]
    set ramp_end [expr {$tstart + $ramp}]
    set tmax [expr {$ramp / [dict get $sizing pincap_steps]}]
    set point_template [template_text pincap_point.sp]
    set points {}
    foreach pin $measured {
        set side [dict get $states $pin]
        set rise {}
        set fall {}
        foreach other $sourced {
            if {$other eq $pin} {
                lappend rise [pwl_line $other 0.0 $vdd $tstart $ramp_end]
                lappend fall [pwl_line $other $vdd 0.0 $tstart $ramp_end]
                continue
            }
            set value [expr {[dict exists $side $other] && [dict get $side $other] ? $vdd : 0.0}]
            lappend rise [pwl_line $other $value $value $tstart $ramp_end]
        }
        set point_tokens [dict create RISE_LEVELS [join $rise \n] FALL_LEVELS [join $fall \n] \
            P "c_$pin" PIN $pin TMAX [number $tmax]]
        foreach edge {rise fall} {
            set percent [dict get $template thresholds output_threshold_pct_$edge]
            set share [expr {$edge eq "rise" ? $percent / 100.0 : 1.0 - $percent / 100.0}]
            set at [expr {$tstart + $share * $ramp}]
            dict set point_tokens [string toupper $edge]_AT [number $at]
            dict set point_tokens [string toupper $edge]_END [number [expr {$at + 2 * $tmax}]]
        }
        lappend points [render $point_template $point_tokens]
    }
    dict set tokens POINTS [join $points ""]
    return [render [template_text pincap.sp] $tokens]
}

# The source of a pin ramping from one level to another
proc ::lagchar::deck::pwl_line {pin from to tstart ramp_end} {
    return "alter @v_$pin\[pwl\] = \[ 0 [number $from] [number $tstart] [number $from] [number $ramp_end] [number $to] \]"
}

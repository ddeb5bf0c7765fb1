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

# Each edge starts from the DC state before it, so internal nodes begin where
# a long-held input leaves them. The window is the ramp plus settle_tau time
# constants of the window resistance into the load, and the largest step is
# a tenth of the faster of the ramp and the expected output edge, never more
# than 10 ps.
proc ::lagchar::deck::point_timing {slew load corner sizing {extra 0.0}} {
    set ramp [expr {$slew * [dict get $corner ramp_factor]}]
    set capacitance [expr {$load + [dict get $sizing intrinsic_capacitance]}]
    set settle [expr {[dict get $sizing settle_tau] * [dict get $corner window_resistance] * $capacitance \
        + [dict get $sizing guard_time]}]
    set tstop [expr {[dict get $sizing tstart] + $ramp + $settle + $extra}]
    set output_edge [expr {2.2 * [dict get $sizing edge_resistance] * $capacitance}]
    set tmax [expr {min(10e-12, min($ramp, $output_edge) / 10.0)}]
    if {[dict exists $sizing step_override]} {
        set tmax [dict get $sizing step_override]
    }

    # two steps past tstop, so that a measure at tstop lies inside the run
    set tend [expr {$tstop + 2 * $tmax}]
    return [dict create ramp $ramp tstop $tstop tend $tend tmax $tmax]
}

# A point whose output has not settled within 10% of its rail at the end of
# the window runs again with the window grown, a limited number of times.
# Cells such as fa_1 take longer inside than their output load suggests.
proc ::lagchar::deck::window_tokens {vdd sizing} {
    return [list \
        SETTLED [number [expr {0.1 * $vdd}]] \
        TRIES [dict get $sizing window_tries] \
        GROWTH [dict get $sizing window_growth]]
}

# Common header tokens

proc ::lagchar::deck::header_tokens {corner cell} {
    set netlist [file join [dict get $corner netlist_dir] $cell.spice]
    return [dict create \
        CELL $cell \
        CORNER [dict get $corner name] \
        MODELS [::lagchar::kit_file models] \
        PROCESS [dict get $corner process] \
        TEMP [dict get $corner temp] \
        NETLIST $netlist \
        VDD [number [dict get $corner vdd]] \
        VPB [number [dict get $corner vpb]] \
        VNB [number [dict get $corner vnb]] \
        PORTS [subckt_ports $netlist $cell]]
}

proc ::lagchar::deck::subckt_ports {netlist cell} {
    if {![file exists $netlist]} {
        ::lagchar::fail "deck: netlist $netlist is missing"
    }
    foreach line [split [::lagchar::read_text $netlist] \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    ::lagchar::fail "deck: no subcircuit $cell in $netlist"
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
# along the columns
proc ::lagchar::deck::grid_points {template corner grid sizing point_template point_tokens} {
    set time_scale [time_scale $template]
    set capacitance_scale [capacitance_scale $template]
    set points {}
    set row 0
    foreach slew [dict get $grid index_1] {
        set column 0
        foreach load [dict get $grid index_2] {
            set timing [point_timing [expr {$slew * $time_scale}] [expr {$load * $capacitance_scale}] \
                $corner $sizing]
            set tokens $point_tokens
            dict set tokens P "p${row}_$column"
            dict set tokens RAMP [number [dict get $timing ramp]]
            dict set tokens LOAD [number [expr {$load * $capacitance_scale}]]
            dict set tokens TSTOP [number [dict get $timing tstop]]
            dict set tokens TEND [number [dict get $timing tend]]
            dict set tokens TMAX [number [dict get $timing tmax]]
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
        IN_RISE_V [threshold $template input_threshold_pct_rise $vdd] \
        IN_FALL_V [threshold $template input_threshold_pct_fall $vdd] \
        OUT_FIRST_V [threshold $template output_threshold_pct_$first $vdd] \
        OUT_SECOND_V [threshold $template output_threshold_pct_$second $vdd] \
        FIRST_RAIL [number [expr {$first eq "rise" ? $vdd : 0.0}]] \
        SECOND_RAIL [number [expr {$second eq "rise" ? $vdd : 0.0}]] \
        VDD [number $vdd]]
    set point_tokens [dict merge $point_tokens [window_tokens $vdd $sizing]]
    foreach edge [list $first $second] slot {FIRST SECOND} {
        lassign [slew_levels $template $edge $vdd] from to
        dict set point_tokens ${slot}_FROM_V $from
        dict set point_tokens ${slot}_TO_V $to
    }

    dict set tokens POINTS [grid_points $template $corner $grid $sizing $point_template $point_tokens]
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
    dict set tokens START_V [number [expr {[dict get $arc start] ? $vdd : 0.0}]]
    dict set tokens END_V [number [expr {[dict get $arc end] ? $vdd : 0.0}]]

    set point_tokens [dict create \
        RELATED [dict get $arc related] OUTPUT [dict get $arc output] \
        EDGE $edge IN_EDGE $input_edge \
        IN_V [threshold $template input_threshold_pct_$input_edge $vdd] \
        TSTART [number [dict get $sizing tstart]]]
    if {[dict get $arc timing_type] eq "three_state_enable"} {
        set name enable
        dict set tokens OPPOSITE_V [number [expr {$edge eq "rise" ? 0.0 : $vdd}]]
        dict set point_tokens RAIL [number [expr {$edge eq "rise" ? $vdd : 0.0}]]
        set point_tokens [dict merge $point_tokens [window_tokens $vdd $sizing]]
        dict set point_tokens OUT_V [threshold $template output_threshold_pct_$edge $vdd]
        lassign [slew_levels $template $edge $vdd] from to
        dict set point_tokens FROM_V $from
        dict set point_tokens TO_V $to
    } else {
        # a disable from 0 (edge rise, 0 to Z) holds the output above ground
        set name disable
        set offset [expr {[dict get $sizing disable_hold_fraction] * $vdd}]
        dict set tokens HOLD_V [number [expr {$edge eq "rise" ? $offset : $vdd - $offset}]]
        dict set point_tokens FRACTION [dict get $sizing disable_current_fraction]
    }

    set point_template [template_text ${name}_point.sp]
    dict set tokens POINTS [grid_points $template $corner $grid $sizing $point_template $point_tokens]
    return [render [template_text $name.sp] $tokens]
}

# Pin capacitance deck: each measured pin is swept up and then down, each
# from its DC state, with the other driven pins at its side state (0 where
# the side state does not name them). Measured input pins take a side state
# under which the output switches, and a three-state output one under which
# its driver is off.

proc ::lagchar::deck::pincap {template corner cell states driven outputs load slew sizing} {
    set vdd [dict get $corner vdd]
    set tokens [header_tokens $corner $cell]
    set measured [dict keys $states]
    set sourced [lsort -unique [concat $driven $measured]]
    set tstart [number [dict get $sizing tstart]]

    set levels {}
    set sources {}
    foreach pin $sourced {
        lappend levels ".param start_$pin=0 end_$pin=0"
        lappend sources "v_$pin $pin 0 pwl(0 {start_$pin} $tstart {start_$pin} {$tstart+ramp} {end_$pin})"
    }
    set loads {}
    foreach output $outputs {
        lappend loads "cload_$output $output 0 [number $load]"
    }
    dict set tokens LEVEL_PARAMS [join $levels \n]
    dict set tokens INPUT_SOURCES [join $sources \n]
    dict set tokens OUTPUT_LOADS [join $loads \n]

    # Internal nodes of a multi-stage cell may still move after the output
    # window of its load, and their charge belongs to the pin, so the pin
    # runs get a fixed extra window.
    set timing [point_timing $slew $load $corner $sizing [dict get $sizing pincap_extra_window]]
    set point_template [template_text pincap_point.sp]
    set points {}
    foreach pin $measured {
        set side [dict get $states $pin]
        set rise {}
        set fall {}
        foreach other $sourced {
            if {$other eq $pin} {
                lappend rise "alterparam start_$other=0" "alterparam end_$other=[number $vdd]"
                lappend fall "alterparam start_$other=[number $vdd]" "alterparam end_$other=0"
                continue
            }
            set value [expr {[dict exists $side $other] && [dict get $side $other] ? $vdd : 0.0}]
            lappend rise "alterparam start_$other=[number $value]" "alterparam end_$other=[number $value]"
        }
        lappend points [render $point_template [dict create \
            RISE_LEVELS [join $rise \n] \
            FALL_LEVELS [join $fall \n] \
            P "c_$pin" PIN $pin \
            RAMP [number [dict get $timing ramp]] \
            TSTOP [number [dict get $timing tstop]] \
            TEND [number [dict get $timing tend]] \
            TMAX [number [dict get $timing tmax]]]]
    }
    dict set tokens POINTS [join $points ""]
    return [render [template_text pincap.sp] $tokens]
}

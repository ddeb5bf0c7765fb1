source [file join [file dirname [file normalize [info script]]] common.tcl]

proc deck_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc deck_close {actual expected} {
    return [expr {abs($actual - $expected) <= 1e-9 * abs($expected)}]
}

# Rendering

test deck-render-1 {tokens replaced and braces kept} -body {
    ::lagchar::deck::render "vin @RELATED@ 0 pwl(0 {start} @TSTART@ {start})\ncload @OUTPUT@ 0 {load}\n@EMPTY@" \
        {RELATED A TSTART 2.000000e-11 OUTPUT Y EMPTY {}}
} -result "vin A 0 pwl(0 {start} 2.000000e-11 {start})\ncload Y 0 {load}\n"

test deck-render-2 {values with Tcl specials stay as written} -body {
    ::lagchar::deck::render "@A@ @B@" [list A {$x [y]} B "\\n"]
} -result {$x [y] \n}

test deck-render-3 {token left over} -body {
    deck_stop {::lagchar::deck::render "tran @TMAX@ @TEND@" {TMAX 1e-12}}
} -result {deck: token @TEND@ has no value}

test deck-render-4 {point template leaves no token with every token given} -body {
    set point [::lagchar::deck::template_text delay_point.sp]
    set tokens {}
    foreach token [lsort -unique [regexp -all -inline {@[A-Z0-9_]+@} $point]] {
        dict set tokens [string trim $token @] 1
    }
    set full [::lagchar::deck::render $point $tokens]
    dict unset tokens TSTOP
    list [regexp {@} $full] [deck_stop {::lagchar::deck::render $point $tokens}]
} -result {0 {deck: token @TSTOP@ has no value}}

# Window and step of a point

set deck_config [::lagchar::characterise::load_config [file join $::lagchar::root config corners.tcl]]
set deck_sizing [dict get $deck_config sizing]
set deck_corner [dict get $deck_config corners tt_025C_1v80]
dict set deck_corner ramp_factor [expr {1 / 0.6}]

proc deck_timing {slew load} {
    return [::lagchar::deck::point_timing $slew $load $::deck_corner $::deck_sizing]
}

proc deck_output_edge {load} {
    return [expr {2.2 * [dict get $::deck_sizing edge_resistance] \
        * ($load + [dict get $::deck_sizing intrinsic_capacitance])}]
}

proc deck_ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Load and slew at which the output edge or the ramp is exactly 100 ps,
# where the tenth meets the 10 ps cap
set deck_cap_load [expr {100e-12 / (2.2 * [dict get $deck_sizing edge_resistance]) \
    - [dict get $deck_sizing intrinsic_capacitance]}]
set deck_cap_slew [expr {100e-12 * 0.6}]

test deck-timing-1 {small slew and load, the output edge is faster} -body {
    set timing [deck_timing 10e-12 0.5e-15]
    list [deck_close [dict get $timing ramp] [deck_ramp 10e-12]] \
        [expr {[deck_output_edge 0.5e-15] < [deck_ramp 10e-12]}] \
        [deck_close [dict get $timing tmax] [expr {[deck_output_edge 0.5e-15] / 10}]]
} -result {1 1 1}

test deck-timing-2 {small slew and larger load, the ramp is faster} -body {
    set timing [deck_timing 1e-12 10e-15]
    list [expr {[deck_ramp 1e-12] < [deck_output_edge 10e-15]}] \
        [deck_close [dict get $timing tmax] [expr {[deck_ramp 1e-12] / 10}]]
} -result {1 1}

test deck-timing-3 {large slew and load hit the 10 ps cap} -body {
    dict get [deck_timing 1.5e-9 0.5e-12] tmax
} -result 1e-11

test deck-timing-4 {output edge just past the cap point} -body {
    set above [deck_timing 1.5e-9 [expr {$deck_cap_load * 1.001}]]
    set below [deck_timing 1.5e-9 [expr {$deck_cap_load * 0.999}]]
    list [dict get $above tmax] [expr {[dict get $below tmax] < 10e-12}] \
        [deck_close [dict get $below tmax] [expr {[deck_output_edge [expr {$deck_cap_load * 0.999}]] / 10}]]
} -result {1e-11 1 1}

test deck-timing-5 {ramp just past the cap point} -body {
    set above [deck_timing [expr {$deck_cap_slew * 1.001}] 0.5e-12]
    set below [deck_timing [expr {$deck_cap_slew * 0.999}] 0.5e-12]
    list [dict get $above tmax] [expr {[dict get $below tmax] < 10e-12}] \
        [deck_close [dict get $below tmax] [expr {[deck_ramp [expr {$deck_cap_slew * 0.999}]] / 10}]]
} -result {1e-11 1 1}

test deck-timing-6 {window is the ramp and the settling, and runs two steps past} -body {
    set timing [deck_timing 10e-12 0.5e-15]
    set settle [expr {[dict get $deck_sizing settle_tau] * [dict get $deck_corner window_resistance] \
        * (0.5e-15 + [dict get $deck_sizing intrinsic_capacitance]) + [dict get $deck_sizing guard_time]}]
    set tstop [expr {[dict get $deck_sizing tstart] + [deck_ramp 10e-12] + $settle}]
    list [deck_close [dict get $timing tstop] $tstop] \
        [deck_close [dict get $timing tend] [expr {$tstop + 2 * [dict get $timing tmax]}]]
} -result {1 1}

# Ramp factor of the driver waveform

test deck-ramp-1 {kit waveform is a ramp of 1/0.6} -body {
    set template [::lagchar::template::read [::lagchar::kit_file liberty tt_025C_1v80] {sky130_fd_sc_hd__nor2_1}]
    set factor [::lagchar::deck::ramp_factor $template]
    expr {abs($factor - 1 / 0.6) < 1e-6}
} -result 1

# Made-up template with a straight waveform of the given factor. The last
# argument bends the middle point of the slow row by that fraction.
proc deck_template {factor {thresholds {20 80 20 80}} {derate 1.0} {voltages {0 0.5 1.0}} {bend 0}} {
    set slews {0.1 1.0}
    set rows {}
    foreach slew $slews {
        set row {}
        foreach voltage $voltages {
            lappend row [expr {$factor * $slew * $voltage}]
        }
        lappend rows $row
    }
    lset rows end 1 [expr {[lindex $rows end 1] * (1 + $bend)}]
    lassign $thresholds lower_rise upper_rise lower_fall upper_fall
    return [dict create \
        driver_waveform [dict create index_1 $slews index_2 $voltages values $rows] \
        thresholds [dict create \
            slew_lower_threshold_pct_rise $lower_rise slew_upper_threshold_pct_rise $upper_rise \
            slew_lower_threshold_pct_fall $lower_fall slew_upper_threshold_pct_fall $upper_fall] \
        slew_derate_from_library $derate]
}

test deck-ramp-2 {straight made-up ramp} -body {
    list [deck_close [::lagchar::deck::ramp_factor [deck_template [expr {1 / 0.6}]]] [expr {1 / 0.6}]] \
        [deck_close [::lagchar::deck::ramp_factor [deck_template 1.0 {20 80 20 80} 0.6]] 1.0]
} -result {1 1}

test deck-ramp-3 {waveform that is not a straight ramp} -body {
    deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {1 / 0.6}] {20 80 20 80} 1.0 {0 0.5 1.0} 0.1]}
} -result {deck: driver waveform is not a straight ramp at slew 1.0}

test deck-ramp-4 {ramp that disagrees with the thresholds} -body {
    deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {1 / 0.6}] {10 90 10 90}]}
} -match glob -result {deck: driver waveform ramp 1.666* disagrees with the rise thresholds and derate (1.25)}

test deck-ramp-5 {ramp just past the tolerance either way} -body {
    set ideal [expr {1 / 0.6}]
    list [deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {$ideal * 1.002}]]}] \
        [deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {$ideal * 0.998}]]}] \
        [deck_close [::lagchar::deck::ramp_factor [deck_template [expr {$ideal * 1.0005}]]] [expr {$ideal * 1.0005}]] \
        [deck_close [::lagchar::deck::ramp_factor [deck_template [expr {$ideal * 0.9995}]]] [expr {$ideal * 0.9995}]]
} -match glob -result {{deck: driver waveform ramp 1.67* disagrees*} {deck: driver waveform ramp 1.66* disagrees*} 1 1}

# The same ramp drives the falling input, so fall thresholds that differ from
# the rise ones cannot both agree with it.
test deck-ramp-6 {ramp that disagrees with the fall thresholds} -body {
    deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {1 / 0.6}] {20 80 10 90}]}
} -match glob -result {deck: driver waveform ramp * disagrees*}

test deck-ramp-7 {waveform with no point at zero voltage} -body {
    deck_stop {::lagchar::deck::ramp_factor [deck_template [expr {1 / 0.6}] {20 80 20 80} 1.0 {0.2 0.5 1.0}]}
} -match glob -result {deck: *}

# Added grid points

set deck_kit_axis {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823130000 0.6507530000 1.5000000000}
set deck_merged_axis {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823130000 0.4665270000 0.6507530000 1.0753715000 1.5000000000}

test deck-merge-1 {two points added in either order} -body {
    list [::lagchar::characterise::merge_axis $deck_kit_axis {0.4665270 1.0753715}] \
        [::lagchar::characterise::merge_axis $deck_kit_axis {1.0753715 0.4665270}]
} -result [list $deck_merged_axis $deck_merged_axis]

test deck-merge-2 {points outside the kit range} -body {
    ::lagchar::characterise::merge_axis $deck_kit_axis {2 0.005}
} -result {0.0050000000 0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823130000 0.6507530000 1.5000000000 2.0000000000}

test deck-merge-3 {repeated point} -body {
    list [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {0.0230506}}] \
        [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {0.5 0.5}}]
} -match glob -result {{config: added grid points 0.0230506 repeat a point of *} {config: added grid points {0.5 0.5} repeat a point of *}}

test deck-merge-4 {point that is not a number} -body {
    list [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {0.5 abc}}] \
        [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {{}}}]
} -result {{config: added grid point "abc" is not a positive number} {config: added grid point "" is not a positive number}}

test deck-merge-5 {zero or negative point} -body {
    list [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {0}}] \
        [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {-0.1}}]
} -result {{config: added grid point "0" is not a positive number} {config: added grid point "-0.1" is not a positive number}}

test deck-merge-6 {point that is not finite} -body {
    list [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {Inf}}] \
        [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {1e400}}] \
        [deck_stop {::lagchar::characterise::merge_axis $deck_kit_axis {NaN}}]
} -result {{config: added grid point "Inf" is not a positive number} {config: added grid point "1e400" is not a positive number} {config: added grid point "NaN" is not a positive number}}

cleanupTests

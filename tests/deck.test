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
    list [regexp {@[A-Z0-9_]+@} $full] [lsearch -all -inline -regexp [dict keys $tokens] {(TEND|TMAX|STEP|KEEP)$}] \
        [deck_stop {::lagchar::deck::render $point [dict remove $tokens FIRST_TEND]}] \
        [deck_stop {::lagchar::deck::render $point [dict remove $tokens SECOND_STEP]}] \
        [deck_stop {::lagchar::deck::render $point [dict remove $tokens FIRST_KEEP]}]
} -result {0 {FIRST_KEEP FIRST_STEP FIRST_TEND SECOND_KEEP SECOND_STEP SECOND_TEND} {deck: token @FIRST_TEND@ has no value} {deck: token @SECOND_STEP@ has no value} {deck: token @FIRST_KEEP@ has no value}}

# A disable keeps no output slew, having none
test deck-render-5 {window and step tokens of the three-state point templates} -body {
    lmap name {enable_point.sp disable_point.sp} {
        set text [::lagchar::deck::template_text $name]
        lsearch -all -inline -regexp [lsort -unique [regexp -all -inline {@[A-Z0-9_]+@} $text]] {(TEND|TMAX|STEP|KEEP)@$}
    }
} -result {{@KEEP@ @STEP@ @TEND@} {@STEP@ @TEND@}}

# Window and step of a point

set deck_config [::lagchar::characterise::load_config [file join $::lagchar::root config corners.tcl]]
set deck_sizing [dict replace [dict get $deck_config sizing] intrinsic_capacitance 2e-15 \
    rise_resistance 6e3 fall_resistance 2e3 edge_resistance 2e3]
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

test deck-timing-7 {stopped run starts window_start settled windows long} -body {
    set windows {}
    foreach start {4 2} {
        set sizing [dict replace $deck_sizing window_start $start]
        set timing [::lagchar::deck::point_timing 10e-12 0.5e-15 $deck_corner $sizing]
        lappend windows [deck_close [dict get $timing window] \
            [expr {$start * [dict get $timing tstop] + 2 * [dict get $timing tmax]}]]
    }
    set windows
} -result {1 1}

# Largest step of a point with options, as the deck prints it
proc deck_step {slew load sizing args} {
    ::lagchar::deck::number [dict get [::lagchar::deck::point_timing $slew $load $::deck_corner $sizing {*}$args] tmax]
}

# The ramp of 1.5 ns / 0.6 = 2.5 ns is slower than every output edge here.
# At 1 fF the edge is 2.2 * 6e3 * 3f = 39.6 ps or 2.2 * 2e3 * 3f = 13.2 ps.
test deck-timing-8 {each output edge steps by its own resistance} -body {
    set swapped [dict replace $deck_sizing rise_resistance 2e3 fall_resistance 6e3]
    lmap sizing [list $deck_sizing $swapped] {
        lmap edge {rise fall} {deck_step 1.5e-9 1e-15 $sizing -edge $edge}
    }
} -result {{3.960000e-12 1.320000e-12} {1.320000e-12 3.960000e-12}}

# 2.2 * 4e3 * 3f = 26.4 ps and 2.2 * 1e3 * 3f = 6.6 ps
test deck-timing-9 {no edge named, edge_resistance alone sets the step} -body {
    list [deck_step 1.5e-9 1e-15 [dict replace $deck_sizing edge_resistance 4e3]] \
        [deck_step 1.5e-9 1e-15 [dict replace $deck_sizing edge_resistance 1e3]]
} -result {2.640000e-12 6.600000e-13}

test deck-timing-10 {rise edge just past its own cap point, fall well inside} -body {
    set cap_load [expr {100e-12 / (2.2 * 6e3) - 2e-15}]
    set above [expr {$cap_load * 1.001}]
    set below [expr {$cap_load * 0.999}]
    list [deck_step 1.5e-9 $above $deck_sizing -edge rise] \
        [expr {[deck_step 1.5e-9 $below $deck_sizing -edge rise] < 10e-12}] \
        [expr {[deck_step 1.5e-9 $above $deck_sizing -edge fall] < 10e-12}]
} -result {1.000000e-11 1 1}

# Held output: 2.2 * 2e3 * 2f = 8.8 ps whatever the load, against 13.2 ps at
# 1 fF and 2.2 * 2e3 * 12f = 52.8 ps at 10 fF
test deck-timing-11 {step load in place of the load, which still sets the window} -body {
    set small [::lagchar::deck::point_timing 1.5e-9 1e-15 $deck_corner $deck_sizing -step_load 0.0]
    set large [::lagchar::deck::point_timing 1.5e-9 10e-15 $deck_corner $deck_sizing -step_load 0.0]
    list [::lagchar::deck::number [dict get $small tmax]] [::lagchar::deck::number [dict get $large tmax]] \
        [deck_step 1.5e-9 1e-15 $deck_sizing] [deck_step 1.5e-9 10e-15 $deck_sizing] \
        [expr {[dict get $large tstop] > [dict get $small tstop]}]
} -result {8.800000e-13 8.800000e-13 1.320000e-12 5.280000e-12 1}

test deck-timing-12 {step load just past the cap point, with a tiny load} -body {
    list [deck_step 1.5e-9 1e-15 $deck_sizing -step_load [expr {$deck_cap_load * 1.001}]] \
        [expr {[deck_step 1.5e-9 1e-15 $deck_sizing -step_load [expr {$deck_cap_load * 0.999}]] < 10e-12}]
} -result {1.000000e-11 1}

test deck-timing-13 {extra window moves tstop and the window, not the step} -body {
    set plain [::lagchar::deck::point_timing 1.5e-9 1e-15 $deck_corner $deck_sizing -edge rise]
    set extra [::lagchar::deck::point_timing 1.5e-9 1e-15 $deck_corner $deck_sizing -edge rise -extra 2e-9]
    list [deck_close [expr {[dict get $extra tstop] - [dict get $plain tstop]}] 2e-9] \
        [deck_close [expr {[dict get $extra tend] - [dict get $plain tend]}] 2e-9] \
        [deck_close [expr {[dict get $extra window] - [dict get $plain window]}] \
            [expr {[dict get $deck_sizing window_start] * 2e-9}]] \
        [expr {[dict get $extra tmax] == [dict get $plain tmax]}] \
        [catch {::lagchar::deck::point_timing 1.5e-9 1e-15 $deck_corner $deck_sizing -extra 2ns}]
} -result {1 1 1 1 1}

test deck-timing-14 {missing edge resistance, unknown edge and option with no value} -body {
    set no_rise [dict remove $deck_sizing rise_resistance]
    list [catch {deck_step 1.5e-9 1e-15 $no_rise -edge rise}] [deck_step 1.5e-9 1e-15 $no_rise -edge fall] \
        [catch {deck_step 1.5e-9 1e-15 $deck_sizing -edge up}] [catch {deck_step 1.5e-9 1e-15 $deck_sizing -edge}]
} -result {1 1.320000e-12 1 1}

# A misspelt option would otherwise leave a disable stepped by its load.
test deck-timing-15 {unknown option} -body {
    catch {deck_step 1.5e-9 1e-15 $deck_sizing -stepload 0.0}
} -result 1

# Just past the 100 ps points: a 99.9 ps ramp and a 100.09 ps edge step by
# 9.99 ps and 10.009 ps, a 100.1 ps ramp and a 99.909 ps edge by the 10 ps
# cap and 9.99088 ps. Only the ramp step is capped.
test deck-timing-16 {ramp and drive steps, tmax the smaller} -body {
    lmap {slew load} [list [expr {$deck_cap_slew * 0.999}] [expr {$deck_cap_load * 1.001}] \
            [expr {$deck_cap_slew * 1.001}] [expr {$deck_cap_load * 0.999}]] {
        set timing [deck_timing $slew $load]
        lmap key {ramp_step drive_step tmax} {::lagchar::deck::number [dict get $timing $key]}
    }
} -result {{9.990000e-12 1.000912e-11 9.990000e-12} {1.000000e-11 9.990880e-12 9.990880e-12}}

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

test deck-merge-recorded-1 {points of an off-grid record that the axis holds already are dropped} -body {
    list [::lagchar::characterise::off_axis $deck_merged_axis {0.4665270000 0.9 1.0753715}] \
        [::lagchar::characterise::off_axis $deck_kit_axis {0.4665270000 0.9}]
} -result {0.9 {0.4665270000 0.9}}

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

# Stop conditions and options

test deck-stop-1 {settle band of each output edge} -body {
    list [::lagchar::deck::band rise 1.8] [::lagchar::deck::band fall 1.8] [::lagchar::deck::band rise 1.6]
} -result {{gt 1.620000e+00} {lt 1.800000e-01} {gt 1.440000e+00}}

test deck-stop-2 {end of each input ramp, a millionth of the supply from its rail} -body {
    list [::lagchar::deck::ramp_done rise 1.8] [::lagchar::deck::ramp_done fall 1.8] \
        [::lagchar::deck::ramp_done rise 1.6] [::lagchar::deck::ramp_done fall 1.6]
} -result {{ge 1.799998e+00} {le 1.800000e-06} {ge 1.599998e+00} {le 1.600000e-06}}

# ngspice reads 1.600000e+00 a rounding step below 1.6, so a stop on the
# rail itself never fired and ss runs went to the end of their windows
proc deck_stop_time {vdd edge} {
    set folder [file join [::tcltest::temporaryDirectory] deck_stop_$edge]
    file mkdir $folder
    set rail [::lagchar::deck::number $vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $rail gt] : [list $rail 0 lt]}] from to sense
    set deck [join [list "* ramp stop at $vdd V" \
        "vin in 0 pwl(0 0 1 0)" \
        "rout in out 1k" "cout out 0 10f" \
        ".control" \
        "alter @vin\[pwl\] = \[ 0 $from 2.000000e-11 $from 3.666667e-11 $to \]" \
        "stop when v(in) [::lagchar::deck::ramp_done $edge $vdd] when v(out) $sense [expr {$vdd / 2}]" \
        "tran 1p 100n 0 1p" \
        "print time\[length(time) - 1\]" \
        ".endc" ".end"] \n]
    ::lagchar::write_atomic [file join $folder deck.sp] $deck\n
    set output [exec ngspice -b [file join $folder deck.sp] 2>@1]
    file delete -force $folder
    if {![regexp {time\[length\(time\) - 1\] = (\S+)} $output -> stopped]} {
        error "no stop time in: $output"
    }
    return [expr {$stopped < 1e-9 ? "stopped" : "ran to $stopped s"}]
}

test deck-stop-3 {a run whose ramp ends at 1.6 or 1.8 V stops once the output is past half the swing} -body {
    list [deck_stop_time 1.6 rise] [deck_stop_time 1.6 fall] [deck_stop_time 1.8 rise] [deck_stop_time 1.8 fall]
} -result {stopped stopped stopped stopped}

test deck-options-1 {no options, empty options and two options} -body {
    list [::lagchar::deck::options_line {tstart 20e-12}] \
        [::lagchar::deck::options_line {simulator_options {}}] \
        [::lagchar::deck::options_line {simulator_options {reltol 1e-4 gmin 1e-15}}]
} -result {{} {} {.options reltol=1e-4 gmin=1e-15}}

test deck-options-2 {option with no value} -body {
    catch {::lagchar::deck::options_line {simulator_options {reltol}}}
} -result 1

# Model section lines

set deck_models [::lagchar::kit_file models]
set deck_models_dir [file dirname [file normalize $deck_models]]

# Files of the tt section of the kit library, in its order
set deck_tt_files {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/tt.spice
    corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
}

# Quoted file of each .include line, and the other lines
proc deck_model_split {text} {
    set files {}
    set others {}
    foreach line [split $text \n] {
        if {[regexp {^\.include "([^"]+)"$} $line -> path]} {
            lappend files $path
        } else {
            lappend others $line
        }
    }
    return [list $files $others]
}

proc deck_kit_paths {names} {
    lmap name $names {file join $::deck_models_dir $name}
}

test deck-models-1 {kit tt section names its own files by absolute path} -body {
    lassign [deck_model_split [::lagchar::deck::model_lines $deck_models tt]] files others
    list [expr {$files eq [deck_kit_paths $deck_tt_files]}] \
        [llength [lsearch -all -regexp $others {^\.param }]] \
        [lsearch -all -inline -regexp $others {^\.(lib|endl|inc)}] \
        [lsearch -all -inline [lmap path $files {file exists $path}] 0]
} -result {1 5 {} {}}

test deck-models-2 {kit ss section differs from tt in its corner files only} -body {
    lassign [deck_model_split [::lagchar::deck::model_lines $deck_models ss]] files others
    set expected [string map {_tt. _ss. /tt. /ss. /tt/ /ss/} $deck_tt_files]
    list [expr {$files eq [deck_kit_paths $expected]}] [lsearch -all -regexp $files {tt}]
} -result {1 {}}

set deck_made_up [file join $::cases_dir models_sections.lib.spice]

test deck-models-3 {made-up section with relative, quoted, absolute and nested files} -body {
    ::lagchar::deck::model_lines $deck_made_up tt
} -result [join [list \
    ".param corner_factor=1" \
    ".include \"[file join $::cases_dir parts fet_tt.spice]\"" \
    ".inc \"[file join $::cases_dir parts shared.spice]\"" \
    ".include \"[file join $::cases_dir parts res_tt.spice]\"" \
    ".lib \"[file join $::cases_dir parts legacy.lib.spice]\" tt" \
    ".include \"/tmp/made_up_models/absolute.spice\""] \n]

# tt_mm comes first in the file and must not match tt
test deck-models-4 {made-up sections before and after the one asked for stay out} -body {
    list [::lagchar::deck::model_lines $deck_made_up ss] [::lagchar::deck::model_lines $deck_made_up tt_mm]
} -result [list ".param corner_factor=2\n.include \"[file join $::cases_dir parts fet_ss.spice]\"" \
    ".param mismatch_factor=1\n.include \"[file join $::cases_dir parts fet_tt_mm.spice]\""]

test deck-models-5 {missing library and missing section} -body {
    set absent [file join $::cases_dir models_absent.lib.spice]
    list [deck_stop {::lagchar::deck::model_lines $absent tt}] \
        [deck_stop {::lagchar::deck::model_lines $deck_made_up nokit}] \
        [deck_stop {::lagchar::deck::model_lines $deck_models nokit}]
} -result [list "deck: model library [file join $::cases_dir models_absent.lib.spice] is missing" \
    "deck: model library $deck_made_up has no section nokit" \
    "deck: model library $deck_models has no section nokit"]

test deck-models-6 {section with no .endl, and one that runs into the next} -body {
    set unended [file join $::cases_dir models_no_endl.lib.spice]
    set overlap [file join $::cases_dir models_overlap.lib.spice]
    list [deck_stop {::lagchar::deck::model_lines $unended tt}] \
        [llength [split [::lagchar::deck::model_lines $unended ss] \n]] \
        [deck_stop {::lagchar::deck::model_lines $overlap tt}] \
        [llength [split [::lagchar::deck::model_lines $overlap ss] \n]]
} -result [list "deck: section tt of [file join $::cases_dir models_no_endl.lib.spice] has no .endl" 1 \
    "deck: section tt of [file join $::cases_dir models_overlap.lib.spice] has no .endl before .lib ss" 1]

# The library folder itself would otherwise go into the deck as a model file.
test deck-models-7 {include line that names no file} -body {
    deck_stop {::lagchar::deck::model_lines [file join $::cases_dir models_no_path.lib.spice] tt}
} -match glob -result {deck: *}

# Rendered arc decks

set deck_folder [file join /tmp lagchar_deck_test[pid]]
file mkdir $deck_folder
set channel [open [file join $deck_folder cell_t.spice] w]
puts $channel ".subckt cell_t A TE_B VGND VNB VPB VPWR Z\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends"
close $channel

set deck_arc_corner [dict create name made_up vdd 1.8 vpb 1.8 vnb 0.0 temp 25 process tt \
    netlist_dir $deck_folder ramp_factor [expr {1 / 0.6}] window_resistance 20e3]
set deck_arc_template [dict create units {time 1ns capacitive_load {1.0 pf}} slew_derate_from_library 1.0 \
    thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}]
set deck_arc_sizing [dict replace $deck_sizing edge_resistance 2e3 intrinsic_capacitance 2e-15 \
    tstart 20e-12 settle_tau 4 guard_time 50e-12 window_start 4 enable_start bus]
dict unset deck_arc_sizing simulator_options
dict unset deck_arc_sizing step_override
set deck_grid {index_1 {0.5} index_2 {0.001 0.005}}

# Delay deck of A to Z, and enable and disable decks of TE_B with the input
# falling (start 1, end 0) or rising (start 0, end 1)
proc deck_arc {kind {start 1} {sizing ""} {sense positive_unate} {grid ""} {edge rise}} {
    if {$sizing eq ""} {
        set sizing $::deck_arc_sizing
    }
    if {$grid eq ""} {
        set grid $::deck_grid
    }
    set arc [dict create cell cell_t id Z_$kind output Z side {A 1}]
    if {$kind eq "delay"} {
        dict set arc related A
        dict set arc side {TE_B 0}
        dict set arc sense $sense
        return [::lagchar::deck::delay $::deck_arc_template $::deck_arc_corner $arc $grid $sizing]
    }
    dict set arc related TE_B
    dict set arc start $start
    dict set arc end [expr {!$start}]
    dict set arc edge $edge
    dict set arc timing_type three_state_$kind
    return [::lagchar::deck::three_state $::deck_arc_template $::deck_arc_corner $arc $grid $sizing]
}

# Each stop line checked against the last ramp of vin before it: "ok" where
# it stops only once the input has passed 51% of the swing on its way (a
# delay or an enable, whose trigger is the 50% point) or its ramp has ended
# (a disable, which reads the last crossing of its current), and then on a
# further condition
proc deck_stop_lines {deck related {waits passed}} {
    set wanted ""
    set verdicts {}
    foreach line [split $deck \n] {
        if {[regexp {^alter @vin\[pwl\] = \[ 0 (\S+) \S+ \S+ \S+ (\S+) \]$} $line -> from to]} {
            set rising [expr {$to > $from}]
            if {$waits eq "passed"} {
                set wanted [expr {$rising ? "ge 9.180000e-01" : "le 8.820000e-01"}]
            } else {
                set wanted [expr {$rising ? "ge 1.799998e+00" : "le 1.800000e-06"}]
            }
        }
        if {[string match "stop *" $line]} {
            set parts [split [string map {" when " \x01} $line] \x01]
            if {[lindex $parts 0] eq "stop" && [lindex $parts 1] eq "v($related) $wanted"
                    && [regexp {^(v\(Z\)|i\(vhold\)) } [lindex $parts 2]]} {
                lappend verdicts ok
            } else {
                lappend verdicts $line
            }
            set wanted ""
        }
    }
    return [list [llength $verdicts] [lsort -unique $verdicts]]
}

test deck-arc-1 {every stop waits for its input's trigger, a disable for the end of its ramp} -body {
    list [deck_stop_lines [deck_arc delay] A] \
        [deck_stop_lines [deck_arc enable 1] TE_B] [deck_stop_lines [deck_arc enable 0] TE_B] \
        [deck_stop_lines [deck_arc disable 1] TE_B ramp] [deck_stop_lines [deck_arc disable 0] TE_B ramp]
} -result {{4 ok} {2 ok} {2 ok} {2 ok} {2 ok}}

test deck-stop-4 {an input past its 50% trigger by a hundredth of the swing, at 1.8 and 1.6 V} -body {
    list [::lagchar::deck::trigger_passed $deck_arc_template rise 1.8] \
        [::lagchar::deck::trigger_passed $deck_arc_template fall 1.8] \
        [::lagchar::deck::trigger_passed $deck_arc_template rise 1.6]
} -result {{ge 9.180000e-01} {le 8.820000e-01} {ge 8.160000e-01}}

# Fixed steps of each point, in point order
proc deck_steps {deck} {
    set steps {}
    foreach line [split $deck \n] {
        if {[regexp {^let (p[0-9]+_[0-9]+)_step = ([0-9.e+-]+)$} $line -> point step]} {
            dict lappend steps $point $step
        }
    }
    dict map {point values} $steps {lsort -unique $values}
}

# The ramp of 0.5 ns / 0.6 = 833 ps is slower than every output edge. The
# fall is 2.2 * 2e3 * (1f + 2f) = 13.2 ps at 1 fF and 2.2 * 2e3 * (5f + 2f) =
# 30.8 ps at 5 fF, the rise three times that, and the step a tenth of each.
# The enable rises. A disable takes the edge of edge_resistance without
# load, 2.2 * 2e3 * 2f = 8.8 ps.
test deck-arc-2 {step grows with the load, except in a disable} -body {
    list [deck_steps [deck_arc delay]] [deck_steps [deck_arc enable]] [deck_steps [deck_arc disable]]
} -result {{p0_0 {1.320000e-12 3.960000e-12} p0_1 {3.080000e-12 9.240000e-12}} {p0_0 3.960000e-12 p0_1 9.240000e-12} {p0_0 8.800000e-13 p0_1 8.800000e-13}}

# .options lines of a deck, and whether each comes before .control
proc deck_options {deck} {
    set lines [split $deck \n]
    set control [lsearch -exact $lines .control]
    lmap index [lsearch -all -regexp $lines {^\.options}] {
        list [lindex $lines $index] [expr {$index < $control}]
    }
}

test deck-arc-3 {options line with simulator_options, none without} -body {
    set sizing [dict replace $deck_arc_sizing simulator_options {reltol 1e-4 method gear}]
    list [deck_options [deck_arc delay 1 $sizing]] [deck_options [deck_arc enable 1 $sizing]] \
        [deck_options [deck_arc disable 1 $sizing]] [deck_options [deck_arc delay]] [deck_options [deck_arc disable]]
} -result {{{{.options reltol=1e-4 method=gear} 1}} {{{.options reltol=1e-4 method=gear} 1}} {{{.options reltol=1e-4 method=gear} 1}} {} {}}

test deck-arc-4 {missing netlist and missing subcircuit} -body {
    set absent [dict replace $deck_arc_corner netlist_dir [file join $deck_folder absent]]
    set arc {cell cell_u id Z_A related A output Z side {} sense positive_unate}
    file copy -force [file join $deck_folder cell_t.spice] [file join $deck_folder cell_u.spice]
    list [deck_stop {::lagchar::deck::delay $deck_arc_template $absent $arc $deck_grid $deck_arc_sizing}] \
        [deck_stop {::lagchar::deck::delay $deck_arc_template $deck_arc_corner $arc $deck_grid $deck_arc_sizing}]
} -result [list "deck: netlist [file join $deck_folder absent cell_u.spice] is missing" \
    "deck: no subcircuit cell_u in [file join $deck_folder cell_u.spice] (netlist: no .subckt cell_u)"]

# Step and tran lines of one point, in deck order
proc deck_tran_lines {deck point} {
    set lines {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[string match "let ${point}_step = *" $line] || [string match "tran * \$&${point}_end *" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# At 1 fF the fall steps by 13.2 ps / 10 and the rise by 39.6 ps / 10.
test deck-arc-5 {negative-unate deck runs the fall first, positive-unate the rise} -body {
    list [deck_tran_lines [deck_arc delay 1 "" negative_unate] p0_0] \
        [deck_tran_lines [deck_arc delay 1 "" positive_unate] p0_0]
} -result {{{let p0_0_step = 1.320000e-12} {tran $&p0_0_step $&p0_0_end 0 $&p0_0_step} {let p0_0_step = 3.960000e-12} {tran $&p0_0_step $&p0_0_end 0 $&p0_0_step}} {{let p0_0_step = 3.960000e-12} {tran $&p0_0_step $&p0_0_end 0 $&p0_0_step} {let p0_0_step = 1.320000e-12} {tran $&p0_0_step $&p0_0_end 0 $&p0_0_step}}}

# Settled window 20 + 833.3 + 4 * 20k * 3f + 50 = 1143.3 ps at 1 fF, four of
# them and two steps, 4573.3 + 2 * 1.32 and 4573.3 + 2 * 3.96 ps
test deck-arc-6 {each run of a negative-unate point starts from its own window} -body {
    lsearch -all -inline [split [deck_arc delay 1 "" negative_unate] \n] {let p0_0_end = *}
} -result {{let p0_0_end = 4.575973e-09} {let p0_0_end = 4.581253e-09}}

# Step of the slower rows

# Row 0 is a 16.7 ps ramp, 1.67 ps a step, row 1 an 833 ps ramp held at the
# 10 ps cap. The drive steps are 2.2 * 6e3 * 3f / 10 = 3.96 ps (rise) and
# 1.32 ps (fall) at 1 fF, and 2.2 * 6e3 * 12f / 10 = 15.84 ps and 5.28 ps at
# 10 fF.
set deck_row_grid {index_1 {0.01 0.5} index_2 {0.001 0.01}}

proc deck_rows {kind args} {
    set options [dict merge {-start 1 -sizing "" -sense positive_unate -edge rise} $args]
    deck_arc $kind [dict get $options -start] [dict get $options -sizing] [dict get $options -sense] \
        $::deck_row_grid [dict get $options -edge]
}

# Keep variable, divisor and bounds of each run's step at one point, in
# deck order
proc deck_step_bounds {deck point} {
    set bounds {}
    foreach line [lsearch -all -inline [split $deck \n] "let ${point}_step = *"] {
        lappend bounds {*}[lsort -unique [regexp -all -inline {\$keep_\w+|/ \S+|\d\.\d+e[-+]\d+} $line]]
    }
    return $bounds
}

# Keep lines of a deck, each with the line before it
proc deck_keeps {deck} {
    set lines [split $deck \n]
    lmap index [lsearch -all $lines {set keep_*}] {
        list [lindex $lines $index] [lindex [lindex $lines [expr {$index - 1}]] 2]
    }
}

# Rise min(1.67, 3.96) and fall min(1.67, 1.32) at 1 fF, the ramp step for
# both at 10 fF
test deck-step-1 {row 0 steps by the fixed rule and keeps each edge's slew} -body {
    set deck [deck_rows delay]
    list [deck_step_bounds $deck p0_0] [deck_step_bounds $deck p0_1] [deck_keeps $deck]
} -result {{1.666667e-12 1.320000e-12} {1.666667e-12 1.666667e-12} {{{set keep_rise_0 = $&p0_0_slew_rise} p0_0_slew_rise} {{set keep_fall_0 = $&p0_0_slew_fall} p0_0_slew_fall} {{set keep_rise_1 = $&p0_1_slew_rise} p0_1_slew_rise} {{set keep_fall_1 = $&p0_1_slew_fall} p0_1_slew_fall}}}

# Bounds are the run's own drive step, 15.84 ps for the rise at 10 fF above
# the cap, and the 10 ps ramp step.
test deck-step-2 {row 1 steps from its column's kept slew of the same edge} -body {
    set positive [deck_rows delay]
    set negative [deck_rows delay -sense negative_unate]
    list [lsearch -all -inline [split $positive \n] "let p1_0_step = *"] \
        [deck_step_bounds $positive p1_1] [deck_step_bounds $negative p1_0] [deck_step_bounds $negative p1_1]
} -result {{{let p1_0_step = $keep_rise_0 / 25} {let p1_0_step = (p1_0_step gt 3.960000e-12) * p1_0_step + (p1_0_step le 3.960000e-12) * 3.960000e-12} {let p1_0_step = (p1_0_step lt 1.000000e-11) * p1_0_step + (p1_0_step ge 1.000000e-11) * 1.000000e-11} {let p1_0_step = $keep_fall_0 / 25} {let p1_0_step = (p1_0_step gt 1.320000e-12) * p1_0_step + (p1_0_step le 1.320000e-12) * 1.320000e-12} {let p1_0_step = (p1_0_step lt 1.000000e-11) * p1_0_step + (p1_0_step ge 1.000000e-11) * 1.000000e-11}} {{$keep_rise_1} {/ 25} 1.584000e-11 1.000000e-11 {$keep_fall_1} {/ 25} 5.280000e-12 1.000000e-11} {{$keep_fall_0} {/ 25} 1.320000e-12 1.000000e-11 {$keep_rise_0} {/ 25} 3.960000e-12 1.000000e-11} {{$keep_fall_1} {/ 25} 5.280000e-12 1.000000e-11 {$keep_rise_1} {/ 25} 1.584000e-11 1.000000e-11}}

# The step lines of one run worked in Tcl, with a kept slew in place of the
# variable and ngspice's comparisons as Tcl's
proc deck_step_value {lines slew} {
    set step ""
    foreach line $lines {
        regexp {^let (\S+) = (.*)$} $line -> name expression
        regsub {\$keep_\w+} $expression $slew expression
        set step [expr [string map [list $name $step gt > lt < ge >= le <=] $expression]]
    }
    return [::lagchar::deck::number $step]
}

# The p1_0 rise steps by the 3.96 ps drive step up to a 99 ps kept slew and
# by the 10 ps ramp step from 250 ps, by a 25th of the slew between.
test deck-step-3 {slower rows step by a 25th of the kept slew within the two bounds} -body {
    set lines [lrange [lsearch -all -inline [split [deck_rows delay] \n] "let p1_0_step = *"] 0 2]
    lmap slew {50e-12 98.9e-12 99e-12 99.1e-12 150e-12 249e-12 251e-12 500e-12} {deck_step_value $lines $slew}
} -result {3.960000e-12 3.960000e-12 3.960000e-12 3.964000e-12 6.000000e-12 9.960000e-12 1.000000e-11 1.000000e-11}

# 2 ps against the 1.67 ps and 10 ps of the rule on the two rows
test deck-step-4 {step_override keeps nothing and sets every step} -body {
    set sizing [dict replace $deck_arc_sizing step_override 2e-12]
    lmap deck [list [deck_rows delay -sizing $sizing] [deck_rows enable -sizing $sizing]] {
        set lines [split $deck \n]
        list [llength [lsearch -all $lines {*keep*}]] [lsort -unique [lsearch -all -inline $lines {let *_step = *}]] \
            [llength [lsearch -all $lines {let *_step = 2.000000e-12}]]
    }
} -result {{0 {{let p0_0_step = 2.000000e-12} {let p0_1_step = 2.000000e-12} {let p1_0_step = 2.000000e-12} {let p1_1_step = 2.000000e-12}} 8} {0 {{let p0_0_step = 2.000000e-12} {let p0_1_step = 2.000000e-12} {let p1_0_step = 2.000000e-12} {let p1_1_step = 2.000000e-12}} 4}}

# Unloaded edge 2.2 * 2e3 * 2f / 10 = 0.88 ps, below both ramp steps
test deck-step-5 {disable keeps nothing and every row steps by the fixed rule} -body {
    lmap start {1 0} {
        set deck [deck_rows disable -start $start]
        list [llength [lsearch -all [split $deck \n] {*keep*}]] [deck_steps $deck]
    }
} -result {{0 {p0_0 8.800000e-13 p0_1 8.800000e-13 p1_0 8.800000e-13 p1_1 8.800000e-13}} {0 {p0_0 8.800000e-13 p0_1 8.800000e-13 p1_0 8.800000e-13 p1_1 8.800000e-13}}}

test deck-step-6 {enable keeps and uses its one edge} -body {
    lmap edge {rise fall} {
        set deck [deck_rows enable -edge $edge]
        list [deck_keeps $deck] [deck_step_bounds $deck p0_0] [deck_step_bounds $deck p1_0] [deck_step_bounds $deck p1_1]
    }
} -result {{{{{set keep_rise_0 = $&p0_0_slew_rise} p0_0_slew_rise} {{set keep_rise_1 = $&p0_1_slew_rise} p0_1_slew_rise}} 1.666667e-12 {{$keep_rise_0} {/ 25} 3.960000e-12 1.000000e-11} {{$keep_rise_1} {/ 25} 1.584000e-11 1.000000e-11}} {{{{set keep_fall_0 = $&p0_0_slew_fall} p0_0_slew_fall} {{set keep_fall_1 = $&p0_1_slew_fall} p0_1_slew_fall}} 1.320000e-12 {{$keep_fall_0} {/ 25} 1.320000e-12 1.000000e-11} {{$keep_fall_1} {/ 25} 5.280000e-12 1.000000e-11}}}

test deck-step-7 {no slew_steps: one row renders, a second row does not} -body {
    set sizing [dict remove $deck_arc_sizing slew_steps]
    list [llength [deck_keeps [deck_arc delay 1 $sizing]]] [llength [deck_keeps [deck_arc enable 1 $sizing]]] \
        [catch {deck_rows delay -sizing $sizing}] [catch {deck_rows enable -sizing $sizing}]
} -result {4 2 1 1}

# A bad divisor would only show in ngspice, after the first row had run, or
# not at all (a negative one leaves the drive step).
test deck-step-8 {slew_steps that is not a positive number} -body {
    lmap steps {abc 0 -25 1} {
        set sizing [dict replace $deck_arc_sizing slew_steps $steps]
        list [catch {deck_rows delay -sizing $sizing}] [catch {deck_rows enable -sizing $sizing}]
    }
} -result {{1 1} {1 1} {1 1} {0 0}}

# Uses of keep variables, and how many of them were not last set by row 0
# from their own column and edge
proc deck_keep_order {deck} {
    set kept {}
    set uses 0
    set faults 0
    foreach line [split $deck \n] {
        if {[regexp {^set (keep_(\w+)_(\d+)) = \$&p(\d+)_(\d+)_slew_(\w+)$} $line -> name edge column row point slew_edge]} {
            if {$edge eq $slew_edge && $column eq $point} {
                dict set kept $name $row
            } else {
                dict unset kept $name
            }
            continue
        }
        if {![regexp {^let p(\d+)_\d+_step = } $line -> row]} {
            continue
        }
        foreach name [regexp -all -inline {\$keep_\w+} $line] {
            incr uses
            set name [string range $name 1 end]
            if {![dict exists $kept $name] || [dict get $kept $name] != 0} {
                incr faults
            }
        }
    }
    return [list $uses $faults]
}

# Two slower rows to show that every use counts, and the same deck with its
# lines reversed to show that the order is read
test deck-step-9 {every kept slew is set on row 0 before its first use} -body {
    set grid {index_1 {0.01 0.1 0.5} index_2 {0.001 0.01}}
    set delay [deck_arc delay 1 "" negative_unate $grid]
    list [deck_keep_order $delay] [deck_keep_order [deck_arc delay 1 "" positive_unate $grid]] \
        [deck_keep_order [deck_arc enable 1 "" positive_unate $grid fall]] \
        [deck_keep_order [deck_arc enable 0 "" positive_unate $grid rise]] \
        [deck_keep_order [join [lreverse [split $delay \n]] \n]]
} -result {{8 0} {8 0} {4 0} {4 0} {8 8}}

# Enable start after a bus turnaround

# Times of the bus sequence in ps: pull on, full, release, off and the start
# of the enable ramp
proc deck_bus {slew load {changes {}}} {
    set sizing [dict merge $::deck_arc_sizing {bus_hold 1.5e-9 bus_edge 30e-12 bus_gap 40e-12 bus_resistance 5e3} $changes]
    set sequence [::lagchar::deck::bus_sequence $::deck_arc_corner $sizing $slew $load]
    regexp {\[ 0 0 (\S+) 0 (\S+) (\S+) (\S+) \S+ (\S+) 0 \]} [dict get $sequence tokens BUS] -> on held conductance release off
    return [list {*}[lmap value [list $on $held $release $off [dict get $sequence tstart]] {format %.1f [expr {$value * 1e12}]}] \
        [format %.4g $conductance]]
}

# A 0.6 ns slew ramps over 1 ns. At 1 fF the settle window is 4 * 20 kOhm *
# 3 fF = 240 ps, so the 1.5 ns hold stands: on at 20 ps, full at 50 ps,
# released at 1550 ps, off at 1580 ps, and the enable starts 40 ps and half
# its ramp later, at 2120 ps. At 16.75 fF the window is exactly 1.5 ns, and at
# 20 fF it is 4 * 20 kOhm * 22 fF = 1760 ps.
test deck-bus-1 {bus sequence against times worked out above, below, at and past the settle window} -body {
    list [deck_bus 0.6e-9 1e-15] [deck_bus 0.6e-9 16.75e-15] [deck_bus 0.6e-9 20e-15]
} -result {{20.0 50.0 1550.0 1580.0 2120.0 0.0002} {20.0 50.0 1550.0 1580.0 2120.0 0.0002} {20.0 50.0 1810.0 1840.0 2380.0 0.0002}}

test deck-bus-2 {a missing or garbled bus setting stops} -body {
    list [deck_stop {deck_bus 0.6e-9 1e-15 {bus_gap x}}] [deck_stop {deck_bus 0.6e-9 1e-15 {bus_resistance 0}}] \
        [deck_stop {::lagchar::deck::bus_sequence $::deck_arc_corner [dict remove $::deck_arc_sizing bus_hold] 0.6e-9 1e-15}]
} -result {{deck: bus_gap is not a positive number} {deck: bus_resistance is not a positive number} {deck: bus_hold is not a positive number}}

# The bus start pulls Z through a conductance source and starts the enable
# ramp late; the idle start holds Z by an initial condition
test deck-bus-3 {bus and idle starts of an enable deck} -body {
    set bus [dict merge $::deck_arc_sizing {enable_start bus bus_hold 1.5e-9 bus_edge 30e-12 bus_gap 40e-12 bus_resistance 5e3}]
    set idle [dict replace $bus enable_start idle]
    set grid {index_1 {0.6} index_2 {0.001}}
    set bus_deck [deck_arc enable 1 $bus positive_unate $grid]
    set idle_deck [deck_arc enable 1 $idle positive_unate $grid]
    list [regexp -line {^bbus Z 0 i=v\(bus\)\*\(v\(Z\)-0\.000000e\+00\)$} $bus_deck] \
        [regexp -line {^alter @vin\[pwl\] = \[ 0 1\.800000e\+00 2\.120000e-09 } $bus_deck] \
        [regexp {\.ic} $bus_deck] [regexp -line {^\.ic v\(Z\)=0\.000000e\+00$} $idle_deck] \
        [regexp {bus} $idle_deck] [deck_stop {deck_arc enable 1 [dict replace $bus enable_start dc] positive_unate $grid}] \
        [deck_stop {deck_arc enable 1 [dict remove $bus enable_start] positive_unate $grid}]
} -result {1 1 0 1 0 {deck: enable start "dc" is neither bus nor idle} {deck: an enable deck needs its enable_start, bus or idle}}

# Pin capacitance deck: a slow ramp, the run ending two steps past the
# 50% point, where the charge integral stops
test deck-pincap-1 {each measured pin is ramped slowly and its charge read to 50%} -body {
    set sizing [dict replace $::deck_arc_sizing pincap_steps 4000]
    set deck [::lagchar::deck::pincap $::deck_arc_template $::deck_arc_corner cell_t {A {TE_B 0} TE_B {A 1}} {A TE_B} {Z} \
        1e-15 24e-9 $sizing]
    list [regexp -line {^v_A A 0 pwl\(0 0 1 0\)$} $deck] \
        [regexp -line {^alter @v_A\[pwl\] = \[ 0 0\.000000e\+00 2\.000000e-11 0\.000000e\+00 4\.002000e-08 1\.800000e\+00 \]$} $deck] \
        [regexp -line {^tran 1\.000000e-11 2\.004000e-08 0 1\.000000e-11$} $deck] \
        [regexp -line {^meas tran c_A_charge_rise integ i\(v_A\) from=0 to=2\.002000e-08$} $deck] \
        [regexp -line {^meas tran c_TE_B_charge_fall integ i\(v_TE_B\) from=0 to=2\.002000e-08$} $deck]
} -result {1 1 1 1 1}

file delete -force $deck_folder
cleanupTests

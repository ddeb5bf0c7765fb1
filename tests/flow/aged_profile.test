source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The larger test profile at tt_025C_1v80, judged from its stress record.
# The test extracts the cells into its own build folder and keeps its own
# cache there, so that it runs the same inside a copy of the project.
set aged_profile_build [file join $::project_root build test aged_profile]
set aged_profile_bound 0.15

# State of one output rise: the side state with the related input at the
# level it ends at
proc aged_profile_rise_state {arc} {
    switch -- [dict get $arc timing_type] {
        combinational {
            set end [expr {[dict get $arc sense] eq "positive_unate"}]
        }
        three_state_enable {
            if {[dict get $arc edge] ne "rise"} {
                return ""
            }
            set end [dict get $arc end]
        }
        default {
            return ""
        }
    }
    return [dict replace [dict get $arc side] [dict get $arc related] $end]
}

proc aged_profile_setup {build} {
    set config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
    set corner [::lagchar::characterise::corner_settings $config tt_025C_1v80 $build]
    set cells [dict get $corner cells]
    set sizing [dict get $config sizing]

    # Extraction
    set folder [file join $build netlists]
    ::lagchar::extract::run $cells $folder
    foreach cell $cells {
        set differences [::lagchar::netlist::check_cell $cell [file join $folder $cell.spice]]
        if {[llength $differences]} {
            error "$cell differs from the kit schematic: [join $differences {; }]"
        }
    }
    set template [::lagchar::characterise::template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    ::lagchar::characterise::netlists $corner $build

    # Stress records and shifts
    set profile [::lagchar::stress::load_profile [file join $::cases_dir stress_test_profile.tcl]]
    set stressed_corner [dict replace $corner name tt_025C_1v80_test_profile]
    set records [::lagchar::stress::records $stressed_corner $profile $template $build]
    set shifts {}
    dict for {cell record} $records {
        dict set shifts $cell [::lagchar::stress::shifts $record]
    }
    set aged [dict replace $corner shifts $shifts]

    # Affected rises at the fastest slew and the largest load
    set edges {}
    set jobs {}
    foreach cell $cells {
        set parsed [::lagchar::netlist::parse_subckt \
            [::lagchar::read_text [file join [dict get $corner netlist_dir] $cell.spice]] $cell]
        set record [dict get $records $cell]
        foreach arc [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]] {
            set state [aged_profile_rise_state $arc]
            if {$state eq ""} {
                continue
            }
            set stressed {}
            foreach device [::lagchar::netlist::pull_up_devices $parsed $cell [dict get $arc output] $state] {
                if {[dict get $record $device stressed]} {
                    lappend stressed $device
                }
            }
            if {![llength $stressed]} {
                continue
            }
            set grid [::lagchar::characterise::arc_grid $template $corner $arc]
            set point [dict create index_1 [lrange [dict get $grid index_1] 0 0] \
                index_2 [lrange [dict get $grid index_2] end end]]
            set arc_sizing [::lagchar::characterise::drive_sizing $corner $sizing [list $arc]]
            dict set arc_sizing enable_start bus
            set parse [list ::lagchar::measure::deck_values 1 1 [::lagchar::measure::deck_spec $arc] \
                [dict get $corner vdd] [::lagchar::measure::limits $arc_sizing]]
            set name $cell/[dict get $arc id]
            foreach {label settings} [list fresh $corner aged $aged] {
                lappend jobs [dict create name $name/$label parse $parse \
                    deck [::lagchar::characterise::arc_deck $template $settings $arc $point $arc_sizing]]
            }
            dict set edges $cell [dict get $arc id] $stressed
        }
    }
    set results [::lagchar::pool::run $jobs -build $build -workers 2]
    return [dict create records $records edges $edges results $results]
}

set aged_profile_started [clock milliseconds]
set aged_profile_failed [catch {aged_profile_setup $aged_profile_build} aged_profile]
puts [format "aged profile: set-up in %.1f s" [expr {([clock milliseconds] - $aged_profile_started) / 1000.0}]]

proc aged_profile_get {args} {
    if {$::aged_profile_failed} {
        error "set-up failed: $::aged_profile"
    }
    return [dict get $::aged_profile {*}$args]
}

# Move of one rise in percent, or why there is none
proc aged_profile_move {name} {
    set delays {}
    foreach label {fresh aged} {
        set result [aged_profile_get results $name/$label]
        if {[dict get $result status] ne "ok"} {
            return "$label deck failed: [dict get $result reason]"
        }
        lappend delays [dict get $result values p0_0_delay_rise]
    }
    lassign $delays fresh aged
    return [format %+.1f [expr {100.0 * ($aged - $fresh) / $fresh}]]
}

test aged-profile-nfets {every nfet shift in the stress record is 0} -body {
    set shifted {}
    dict for {cell record} [aged_profile_get records] {
        dict for {device entry} $record {
            if {[string match *nfet* [dict get $entry model]] && [dict get $entry dvt] != 0} {
                lappend shifted [format "%s %s %.2f mV" [string map {sky130_fd_sc_hd__ ""} $cell] \
                    $device [expr {[dict get $entry dvt] * 1e3}]]
            }
        }
    }
    set shifted
} -result {}

test aged-profile-pfets {the stressed-pfet list is not empty} -body {
    set count 0
    set cells 0
    dict for {cell record} [aged_profile_get records] {
        incr cells
        dict for {device entry} $record {
            if {[string match *pfet* [dict get $entry model]] && [dict get $entry stressed]} {
                incr count
            }
        }
    }
    puts "aged profile: $count stressed pfets in $cells cells"
    expr {$count > 0}
} -result 1

# We judge only the output rises whose pull-up holds a pfet that the record
# marks as stressed. A weaker pfet moves the fall from a slow input either
# way, and an output whose pfets are not stressed, such as fa_1's under a
# state with every input low, need not move at all.
if {!$aged_profile_failed} {
    set aged_profile_cells [dict keys [dict get $aged_profile edges]]
} else {
    set aged_profile_cells {}
}
foreach cell $aged_profile_cells {
    set short [string map {sky130_fd_sc_hd__ ""} $cell]
    test aged-profile-rise-$short "$short: every output rise whose pull-up holds a stressed pfet slows by at least 15%" -body {
        set missed {}
        dict for {id stressed} [aged_profile_get edges $cell] {
            set move [aged_profile_move $cell/$id]
            puts "aged profile: $short $id rise $move% (stressed $stressed)"
            if {![string is double -strict $move] || $move < 100.0 * $aged_profile_bound} {
                lappend missed [expr {[string is double -strict $move] ? "$id $move%" : "$id $move"}]
            }
        }
        set missed
    } -result {}
}

cleanupTests

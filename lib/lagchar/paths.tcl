# late and early path checks of derate files with OpenSTA

namespace eval ::lagchar::paths {
    variable script [file join $::lagchar::root sta path_delays.tcl]
    variable lists [file join $::lagchar::root sta paths]
    variable edges {rise fall}
    variable kinds {late early}
}

proc ::lagchar::paths::chain_bus_netlist {} {
    return [file join $::lagchar::root synth chain_bus.v]
}

# Fixed path list of a design (adder_mux, chain_bus)
proc ::lagchar::paths::path_list {design} {
    variable lists
    return [file join $lists $design.tcl]
}

proc ::lagchar::paths::input_file {path what} {
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        ::lagchar::fail "paths: cannot read $what $path"
    }
    return $path
}

# A path list as {name from to case} entries, with 0 or 1 held on each
# side input
proc ::lagchar::paths::read_list {path} {
    set path [input_file $path "path list"]
    if {[catch {::lagchar::file_variables $path {paths}} values]} {
        ::lagchar::fail "paths: path list $path: [lindex [split $values \n] 0]"
    }
    set entries [lindex $values 0]
    if {[catch {llength $entries} count] || $count == 0} {
        ::lagchar::fail "paths: path list $path holds no path"
    }
    set names {}
    foreach entry $entries {
        if {[catch {llength $entry} size] || $size != 4} {
            ::lagchar::fail "paths: path list $path: [list $entry] is not name, from, to and case"
        }
        lassign $entry name from to case
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name in $names} {
            ::lagchar::fail "paths: path list $path: path name \"$name\" is not a new word"
        }
        lappend names $name
        if {[catch {dict size $case} size] || 2 * $size != [llength $case]} {
            ::lagchar::fail "paths: path list $path: case of $name is not pins and values, each pin once"
        }
        foreach object [list $from $to {*}[dict keys $case]] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_/\[\]]*$} $object]} {
                ::lagchar::fail "paths: path list $path: $name names \"$object\", which is not a port or pin"
            }
        }
        foreach value [dict values $case] {
            if {$value ni {0 1}} {
                ::lagchar::fail "paths: path list $path: case of $name holds \"$value\", not 0 or 1"
            }
        }
    }
    return $entries
}

# OpenSTA run

# Every log line must be a Warning 469 (a derate factor above 2.0), which
# is a finding, so that any other warning or error fails the run
proc ::lagchar::paths::log_findings {text label log} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "Warning 469: *" $line]} {
            lappend found $line
        } elseif {[string match "Error*" $line]} {
            ::lagchar::fail "paths: $label: OpenSTA stopped on [::lagchar::mapping::shown $line], see $log"
        } elseif {[string match "Warning*" $line]} {
            ::lagchar::fail "paths: $label: OpenSTA warned [::lagchar::mapping::shown $line], see $log"
        } else {
            ::lagchar::fail "paths: $label: unexpected OpenSTA line [::lagchar::mapping::shown $line], see $log"
        }
    }
    return $found
}

# The record that path_delays.tcl wrote, every path and edge with a late
# and an early arrival
proc ::lagchar::paths::read_result {path entries label} {
    variable edges
    variable kinds
    if {![file isfile $path]} {
        ::lagchar::fail "paths: $label: OpenSTA wrote no record $path"
    }
    set record [string trim [::lagchar::read_text $path]]
    if {[catch {dict size $record}] || ![dict exists $record paths]} {
        ::lagchar::fail "paths: $label: record $path is not a dict with paths"
    }
    foreach entry $entries {
        set name [lindex $entry 0]
        foreach edge $edges {
            foreach kind $kinds {
                if {![dict exists $record paths $name $edge $kind arrival]
                        || ![dict exists $record paths $name $edge $kind stages]} {
                    ::lagchar::fail "paths: $label: record $path has no $kind $edge arrival of $name"
                }
                set arrival [dict get $record paths $name $edge $kind arrival]
                if {![::lagchar::finite $arrival]} {
                    ::lagchar::fail "paths: $label: $kind $edge arrival of $name is \"$arrival\""
                }
            }
        }
    }
    if {[dict size [dict get $record paths]] != [llength $entries]} {
        ::lagchar::fail "paths: $label: record $path holds [dict size [dict get $record paths]] paths, not [llength $entries]"
    }
    return $record
}

# OpenSTA run of a script with its settings file named in an environment
# variable. The check command reads the log (text, label, path), and what
# it returns comes back as the findings.
proc ::lagchar::paths::run_sta {prefix sta script variable folder title settings label check} {
    set folder [file normalize $folder]
    ::lagchar::make_folder $folder
    set settings_path [file join $folder settings.tcl]
    set record [file join $folder record.tcl]
    set log [file join $folder sta.log]
    file delete $record $log
    ::lagchar::write_record $settings_path $title [dict replace $settings record $record]

    set failed [catch {exec env $variable=$settings_path {*}$sta -no_init -no_splash -exit $script \
        < /dev/null >& $log} message options]
    if {![file isfile $log]} {
        ::lagchar::fail "$prefix: $label: OpenSTA wrote no log $log"
    }
    set findings [{*}$check [::lagchar::read_text $log] $label $log]
    if {$failed} {
        ::lagchar::fail "$prefix: $label: sta [::lagchar::mapping::exit_reason $options], see $log"
    }
    return [dict create record $record log $log findings $findings]
}

# Late and early arrivals (ps) of every path of a list, for both start
# edges, with the libraries read in order and the derate file, if not "",
# sourced after them
proc ::lagchar::paths::run {libraries derate netlist top paths folder} {
    variable script
    if {![llength $libraries]} {
        ::lagchar::fail "paths: no library to read"
    }
    set libraries [lmap library $libraries {input_file $library library}]
    set netlist [input_file $netlist netlist]
    if {$derate ne ""} {
        set derate [input_file $derate "derate file"]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
        ::lagchar::fail "paths: top \"$top\" is not a module name"
    }
    set path_list [input_file $paths "path list"]
    set entries [read_list $path_list]
    set sta [auto_execok sta]
    if {$sta eq ""} {
        ::lagchar::fail "paths: sta is not on the PATH"
    }
    set script_path [input_file $script "OpenSTA script"]

    set label "$top on [join [lmap library $libraries {file tail $library}] {, }]"
    if {$derate ne ""} {
        append label " with [file tail $derate]"
    }
    set run [run_sta paths $sta $script_path LAGCHAR_PATH_SETTINGS $folder "path check settings" \
        [dict create libraries $libraries derate $derate netlist $netlist top $top path_list $path_list] \
        $label ::lagchar::paths::log_findings]

    set record [read_result [dict get $run record] $entries $label]
    dict set record warnings_469 [dict get $run findings]
    dict set record log [dict get $run log]
    return $record
}

# Judgement

# Derated base paths against the corner's own paths, per path and start
# edge, with no tolerance
proc ::lagchar::paths::compare {derated corner} {
    variable edges
    set result {}
    set names [dict keys [dict get $derated paths]]
    if {[lsort $names] ne [lsort [dict keys [dict get $corner paths]]]} {
        ::lagchar::fail "paths: the derated and corner records time different paths"
    }
    foreach name $names {
        set base_path [dict get $derated paths $name]
        set corner_path [dict get $corner paths $name]
        foreach field {from to case} {
            if {[dict get $base_path $field] ne [dict get $corner_path $field]} {
                ::lagchar::fail "paths: $name has $field [list [dict get $base_path $field]] derated and [list [dict get $corner_path $field]] at the corner"
            }
        }
        foreach edge $edges {
            set late_base [dict get $base_path $edge late arrival]
            set late_corner [dict get $corner_path $edge late arrival]
            set early_base [dict get $base_path $edge early arrival]
            set early_corner [dict get $corner_path $edge early arrival]
            if {$late_corner <= 0} {
                ::lagchar::fail "paths: $name $edge: the corner's late arrival is $late_corner ps, so its pessimism is not defined"
            }
            dict set result $name $edge [dict create \
                late_base $late_base late_corner $late_corner late_pass [expr {$late_base >= $late_corner}] \
                early_base $early_base early_corner $early_corner early_pass [expr {$early_base <= $early_corner}] \
                pessimism [expr {double($late_base) / $late_corner - 1.0}]]
        }
    }
    return $result
}

# Library cells on a path from one start edge, late and early together
proc ::lagchar::paths::cells_on {record path edge} {
    variable kinds
    if {![dict exists $record paths $path $edge]} {
        ::lagchar::fail "paths: the record has no $edge path $path"
    }
    set cells {}
    foreach kind $kinds {
        foreach stage [dict get $record paths $path $edge $kind stages] {
            lappend cells [dict get $stage cell]
        }
    }
    return [lsort -unique $cells]
}

# Sum of the stage delays (ps), each times its cell's factor for its input
# edge, with factors as {cell {rise factor fall factor} ...}
proc ::lagchar::paths::hand_delay {stages factors} {
    set sum 0.0
    foreach stage $stages {
        set cell [dict get $stage cell]
        set edge [dict get $stage from_edge]
        if {![dict exists $factors $cell $edge]} {
            ::lagchar::fail "paths: no $edge factor for $cell"
        }
        set factor [dict get $factors $cell $edge]
        if {![::lagchar::finite $factor]} {
            ::lagchar::fail "paths: $edge factor of $cell is \"$factor\""
        }
        set sum [expr {$sum + [dict get $stage delay] * $factor}]
    }
    return $sum
}

# Late and early arrivals of fixed paths, run inside OpenSTA

# Input transition (ns) and output load (pF)
set input_transition 0.05
set output_load 0.005

set error_prefix paths
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The one port, or instance pin, of that exact name
proc design_object {name label} {
    set objects [get_ports -quiet $name]
    if {![llength $objects] && [string first / $name] >= 0} {
        set objects [get_pins -quiet $name]
    }
    if {[llength $objects] != 1 || [get_full_name [lindex $objects 0]] ne $name} {
        stop "$label: $name is not one port or pin of the design"
    }
    return [lindex $objects 0]
}

# Picoseconds from the seconds that OpenSTA's path objects hold
proc picoseconds {seconds label} {
    if {![string is double -strict $seconds] || $seconds != $seconds || abs($seconds) > 1.0} {
        stop "$label: arrival \"$seconds\" is not a finite time"
    }
    return [expr {$seconds * 1e12}]
}

# Cell stages of a path, one per pair of an instance's input and output
# point. Between instances the arrival must not move, because no
# parasitics are read.
proc path_stages {points label} {
    set stages {}
    set previous ""
    foreach point $points {
        set pin [$point pin]
        set arrival [picoseconds [$point arrival] $label]
        set edge [edge_name [$point edge] $label]
        if {$previous ne ""} {
            lassign $previous previous_pin previous_arrival previous_edge
            set delay [expr {$arrival - $previous_arrival}]
            set instance [$pin instance]
            if {![$pin is_top_level_port] && ![$previous_pin is_top_level_port]
                    && [$previous_pin is_load] && [$pin is_driver]
                    && [get_full_name [$previous_pin instance]] eq [get_full_name $instance]} {
                lappend stages [dict create instance [get_full_name $instance] \
                    cell [get_property $instance ref_name] from [$previous_pin port_name] \
                    to [$pin port_name] from_edge $previous_edge to_edge $edge delay $delay]
            } elseif {$delay != 0} {
                stop "$label: [get_full_name $previous_pin] to [get_full_name $pin] takes $delay ps outside a cell"
            }
        }
        set previous [list $pin $arrival $edge]
    }
    return $stages
}

# Worst path of one kind from one start edge, with its stages
proc timed_path {from to edge kind label} {
    set delay [dict get {late max early min} $kind]
    set label "$label $edge $kind"
    set end [path_end $from $to $edge $delay $label "constrained paths"]
    set points [get_property $end points]
    if {[llength $points] < 2} {
        stop "$label: the path has [llength $points] points"
    }
    set last [path_last $points $from $to $edge $label]
    set arrival [picoseconds [$end data_arrival_time] $label]
    set stages [path_stages $points $label]
    if {![llength $stages]} {
        stop "$label: the path passes no cell"
    }
    return [path_result $arrival $last $stages $label]
}

# Settings
if {![info exists ::env(LAGCHAR_PATH_SETTINGS)]} {
    stop "LAGCHAR_PATH_SETTINGS does not name a settings file"
}
source $::env(LAGCHAR_PATH_SETTINGS)
source $path_list

# Design
foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
link_design $top

# Constraints. OpenSTA 3.1.0 reports only paths that start at an input
# delay and end at an output delay of some clock (without them
# find_timing_paths gives no path, or only with -unconstrained), so every
# port is timed against a virtual clock with zero delays.
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

# Derate file. OpenSTA's unknown handler runs the one command that a
# misspelled name begins (set_timing_derat runs set_timing_derate), so the
# file is sourced with a handler that refuses every unknown command.
proc refuse_unknown {args} {
    error "unknown command \"[lindex $args 0]\""
}
if {$derate ne ""} {
    set handler [namespace unknown]
    namespace unknown refuse_unknown
    set failed [catch {source $derate} message]
    namespace unknown $handler
    if {$failed} {
        stop "derate file $derate: [lindex [split $message \n] 0]"
    }
}

# Paths
set result {}
foreach path $paths {
    lassign $path name from_name to_name case
    set label "$top path $name"
    set from [design_object $from_name $label]
    set to [design_object $to_name $label]
    set held {}
    foreach {pin value} $case {
        set object [design_object $pin $label]
        set_case_analysis $value $object
        lappend held $object
    }

    set timed [dict create from $from_name to $to_name case $case]
    foreach edge {rise fall} {
        foreach kind {late early} {
            dict set timed $edge $kind [timed_path $from $to $edge $kind $label]
        }
    }
    dict set result $name $timed

    foreach object $held {
        unset_case_analysis $object
    }
}

# Record
set record_text [list design $top libraries $libraries derate $derate netlist $netlist paths $result]
write_file $record $record_text

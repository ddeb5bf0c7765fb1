# Arrivals and stages of an eight-stage path, run inside OpenSTA

set error_prefix loaded
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Load (fF) and delay (ps) of every driver pin on the worst path of one
# input edge, from the Cap column of the path report. A net's capacitance
# in the Tcl API spans both edges, and no pin or point gives the load of
# one edge.
proc driver_loads {from to edge label} {
    sta::redirect_string_begin
    set failed [catch {report_checks -${edge}_from $from -to $to -path_delay max -group_path_count 1 \
        -endpoint_path_count 1 -fields {cap} -digits 6 -no_line_splits -format full} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        stop "$label: report_checks: $message"
    }
    set loads {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s+\S+\s+[v^]\s+(\S+) \(\S+\)$} $line -> load delay pin]} {
            dict set loads $pin [list [finite_number $load "$label load of $pin"] \
                [finite_number $delay "$label delay of $pin"]]
        }
    }
    return $loads
}

# Stages of one input edge in path order
proc loaded_path {from to edge} {
    global stages
    set label "$edge input"

    # The report deletes the path ends found before it, so it comes first
    set loads [driver_loads $from $to $edge $label]
    set end [path_end $from $to $edge max $label paths]
    set points [get_property $end points]
    set expected [expr {2 * [llength $stages] + 2}]
    if {[llength $points] != $expected} {
        stop "$label: the path has [llength $points] points, not $expected"
    }
    set last [path_last $points $from $to $edge $label]
    set arrival [picoseconds [$end data_arrival_time] "$label arrival"]

    set result {}
    set index 0
    foreach stage $stages {
        incr index
        lassign $stage name cell input_port output_port
        set input [lindex $points [expr {2 * $index - 1}]]
        set output [lindex $points [expr {2 * $index}]]
        set input_pin [$input pin]
        set output_pin [$output pin]
        set instance [$output_pin instance]
        if {[get_full_name $input_pin] ne "$name/$input_port" || [get_full_name $output_pin] ne "$name/$output_port"} {
            stop "$label: stage $index runs from [get_full_name $input_pin] to [get_full_name $output_pin]"
        }
        if {[get_property $instance ref_name] ne $cell} {
            stop "$label: $name is a [get_property $instance ref_name], not $cell"
        }
        set input_edge [edge_name [$input edge] $label]
        set output_edge [edge_name [$output edge] $label]
        set delay [expr {[picoseconds [$output arrival] "$label $name"] - [picoseconds [$input arrival] "$label $name"]}]
        set pin_name [get_full_name $output_pin]
        if {![dict exists $loads $pin_name]} {
            stop "$label: the path report gives no load of $pin_name"
        }
        lassign [dict get $loads $pin_name] load reported
        if {abs($reported - $delay) > 1e-3} {
            stop "$label: the path report gives $pin_name a delay of $reported ps, not $delay ps"
        }
        if {$load <= 0} {
            stop "$label: $pin_name drives $load fF"
        }
        lappend result [dict create instance $name from_edge $input_edge to_edge $output_edge delay $delay \
            input_slew [pin_slew $input_pin $input_edge $label] \
            output_slew [pin_slew $output_pin $output_edge $label] \
            load $load]
    }
    return [path_result $arrival $last $result $label]
}

# Settings
if {![info exists ::env(LAGCHAR_LOADED_SETTINGS)]} {
    stop "LAGCHAR_LOADED_SETTINGS does not name a settings file"
}
source $::env(LAGCHAR_LOADED_SETTINGS)
finite_number $slew_ps "input slew"

# Design
read_liberty $library
set_cmd_units -time ps -capacitance fF
read_verilog $netlist
link_design $top

set from [get_ports $input]
set to [get_ports $output]
foreach {name port} [list $input $from $output $to] {
    if {[llength $port] != 1} {
        stop "$top has no port $name"
    }
}

# Constraints. Paths start and end at delays of a virtual clock, as in
# path_delays.tcl, so that find_timing_paths gives constrained paths.
create_clock -name virtual -period 1e6
set_input_delay 0 -clock virtual $from
set_output_delay 0 -clock virtual $to
set_input_transition $slew_ps $from
set_load 0 $to
foreach {name value} $held {
    set port [get_ports $name]
    if {[llength $port] != 1} {
        stop "$top has no held port $name"
    }
    set_case_analysis $value $port
}

# The case analysis still leaves each side arc in the slew calculation, as
# in ring.tcl, so the side arcs of the stages are disabled as well. Those
# of the loads stay in: with every arc of the disabled ebufn_2 on the bus
# disabled, OpenSTA gave the bus's loads a slew of 0, and its own arcs
# from constant pins give the bus a slew within 0.1 ps of the driver's on
# the kit's tt library.
foreach stage $stages {
    lassign $stage name cell input_port output_port side_pins
    foreach pin $side_pins {
        set_disable_timing -from $pin -to $output_port [get_cells $name]
    }
}

# Paths
set timed {}
foreach edge {rise fall} {
    dict set timed $edge [loaded_path $from $to $edge]
}

# Record
write_file $record [list library $library netlist $netlist top $top slew $slew_ps \
    units {time ps capacitance fF} paths $timed]

# Period of the nor2_1 ring from the open chain, run inside OpenSTA

set error_prefix chain
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Stages of one start edge: input edge, delay and slews of every instance,
# in chain order
proc chain_path {from to edge} {
    global cell stages
    set label "$edge start"
    set end [path_end $from $to $edge max $label paths]
    set points [get_property $end points]
    set expected [expr {2 * $stages + 2}]
    if {[llength $points] != $expected} {
        stop "$label: the path has [llength $points] points, not $expected"
    }
    set last [path_last $points $from $to $edge $label]
    set arrival [picoseconds [$end data_arrival_time] "$label arrival"]

    # points run a, then A and Y of each stage, then y
    set result {}
    for {set index 1} {$index <= $stages} {incr index} {
        set input [lindex $points [expr {2 * $index - 1}]]
        set output [lindex $points [expr {2 * $index}]]
        set input_pin [$input pin]
        set output_pin [$output pin]
        set instance [$output_pin instance]
        set name [get_full_name $instance]
        if {$name ne "stage$index" || [get_full_name $input_pin] ne "stage$index/A"
                || [get_full_name $output_pin] ne "stage$index/Y"} {
            stop "$label: stage $index runs from [get_full_name $input_pin] to [get_full_name $output_pin]"
        }
        if {[get_property $instance ref_name] ne $cell} {
            stop "$label: $name is a [get_property $instance ref_name], not $cell"
        }
        set input_edge [edge_name [$input edge] $label]
        set output_edge [edge_name [$output edge] $label]
        if {$input_edge eq $output_edge} {
            stop "$label: $name passes a $input_edge edge uninverted"
        }
        set delay [expr {[picoseconds [$output arrival] "$label $name"] - [picoseconds [$input arrival] "$label $name"]}]
        lappend result [dict create instance $name from_edge $input_edge to_edge $output_edge delay $delay \
            input_slew [pin_slew $input_pin $input_edge $label] \
            output_slew [pin_slew $output_pin $output_edge $label]]
    }
    return [path_result $arrival $last $result $label]
}

# Settings
if {![info exists ::env(LAGCHAR_CHAIN_SETTINGS)]} {
    stop "LAGCHAR_CHAIN_SETTINGS does not name a settings file"
}
source $::env(LAGCHAR_CHAIN_SETTINGS)
if {![string is integer -strict $iterations] || $iterations < 1} {
    stop "iteration count \"$iterations\" is not a positive whole number"
}

# Design. Command units follow the first library read, so the first slew
# index, in library units, is taken to seconds before they are set.
read_liberty $library
set start_slew [expr {[sta::time_ui_sta [finite_number $first_slew "first slew index"]] * 1e12}]
set_cmd_units -time ps -capacitance fF
read_verilog $netlist
link_design $top

set input [get_ports a]
set output [get_ports y]
set enable [get_ports enb]
foreach {name port} [list a $input y $output enb $enable] {
    if {[llength $port] != 1} {
        stop "$top has no port $name"
    }
}
if {[llength [get_cells *]] != $stages} {
    stop "$top holds [llength [get_cells *]] instances, not $stages"
}

# Load of the last stage. The capacitance property of a library port is
# its rise capacitance, in the command unit.
set pin_port [[get_pins stage1/A] liberty_port]
if {$pin_port eq "NULL" || $pin_port eq ""} {
    stop "stage1/A has no library port"
}
set pin_capacitance [finite_number [get_property $pin_port capacitance] "$cell A capacitance"]
if {$pin_capacitance <= 0} {
    stop "$cell A capacitance is $pin_capacitance fF"
}

# Constraints. Paths start and end at delays of a virtual clock, as in
# path_delays.tcl, so that find_timing_paths gives constrained paths.
create_clock -name virtual -period 1e6
set_input_delay 0 -clock virtual $input
set_output_delay 0 -clock virtual $output
set_case_analysis 0 $enable
set_load $pin_capacitance $output

# The case analysis still leaves each B to Y arc in the slew calculation,
# which takes the larger of its slew (from the zero slew on enb) and the A
# to Y slew at every Y, so those arcs are disabled as well.
set_disable_timing -from B -to Y [get_cells *]

# Slew iteration. Stage 1 of the ring takes stage 11's output, so each
# input edge gets the output slew of the same edge.
set rise_slew $start_slew
set fall_slew $start_slew
set iteration 0
while 1 {
    incr iteration
    set_input_transition -rise $rise_slew $input
    set_input_transition -fall $fall_slew $input
    set timed {}
    foreach edge {rise fall} {
        dict set timed $edge [chain_path $input $output $edge]
    }
    set rise_out [pin_slew $output rise output]
    set fall_out [pin_slew $output fall output]
    set change [expr {max(abs($rise_out - $rise_slew), abs($fall_out - $fall_slew))}]
    if {$change < $settle} {
        break
    }
    if {$iteration >= $iterations} {
        stop "iteration limit $iterations reached with the input slews still moving by [format %.4f $change] ps"
    }
    set rise_slew $rise_out
    set fall_slew $fall_out
}

# Record
set rise_arrival [dict get $timed rise arrival]
set fall_arrival [dict get $timed fall arrival]
set record_text [list library $library netlist $netlist cell $cell units {time ps capacitance fF} \
    pin_capacitance $pin_capacitance load $pin_capacitance first_slew $start_slew \
    iterations $iteration last_change $change input_slew [dict create rise $rise_slew fall $fall_slew] \
    output_slew [dict create rise $rise_out fall $fall_out] paths $timed \
    period [expr {$rise_arrival + $fall_arrival}]]
write_file $record $record_text

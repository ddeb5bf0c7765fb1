# Procedures shared by the OpenSTA scripts

# Each script sets error_prefix (chain, paths) before it sources this file
proc stop {message} {
    global error_prefix
    error "$error_prefix: $message"
}

proc edge_name {symbol label} {
    switch -- $symbol {
        ^ { return rise }
        v { return fall }
        default { stop "$label: OpenSTA gave the edge \"$symbol\"" }
    }
}

# The one worst path end from a start edge, with noun naming the paths in
# the message on any other count
proc path_end {from to edge delay label noun} {
    set ends [find_timing_paths -${edge}_from $from -to $to -path_delay $delay \
        -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} {
        stop "$label: OpenSTA found [llength $ends] $noun, not one"
    }
    set end [lindex $ends 0]
    if {[$end is_unconstrained]} {
        stop "$label: the path is unconstrained"
    }
    return $end
}

# Last point of a path, once the first is the start edge at from and the
# last is at to
proc path_last {points from to edge label} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[get_full_name [$first pin]] ne [get_full_name $from]
            || [edge_name [$first edge] $label] ne $edge
            || [get_full_name [$last pin]] ne [get_full_name $to]} {
        stop "$label: OpenSTA gave a path from [get_full_name [$first pin]] to [get_full_name [$last pin]]"
    }
    return $last
}

# Timed path, whose stage delays must add up to its arrival
proc path_result {arrival last stages label} {
    set sum 0.0
    foreach stage $stages {
        set sum [expr {$sum + [dict get $stage delay]}]
    }
    if {abs($sum - $arrival) > 1e-6} {
        stop "$label: stages add up to $sum ps, not the arrival $arrival ps"
    }
    return [dict create arrival $arrival end_edge [edge_name [$last edge] $label] stages $stages]
}

proc write_file {path text} {
    set temporary "$path.tmp[pid]"
    set channel [open $temporary w]
    puts $channel $text
    close $channel
    file rename -force $temporary $path
}

proc finite_number {value label} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        stop "$label: \"$value\" is not a finite number"
    }
    return $value
}

# Picoseconds from the seconds that OpenSTA's path objects hold
proc picoseconds {seconds label} {
    finite_number $seconds $label
    if {abs($seconds) > 1.0} {
        stop "$label: \"$seconds\" s is not a path time"
    }
    return [expr {$seconds * 1e12}]
}

# OpenSTA 3.1.0 path points hold no slew (only pin, edge, arrival,
# required, slack and tag), so slews come from the pin properties
# slew_max_rise and slew_max_fall, in the command unit (ps).
proc pin_slew {pin edge label} {
    set slew [finite_number [get_property $pin slew_max_$edge] "$label $edge slew of [get_full_name $pin]"]
    if {$slew <= 0} {
        stop "$label: $edge slew of [get_full_name $pin] is $slew ps"
    }
    return $slew
}

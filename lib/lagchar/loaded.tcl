# eight-stage paths at transistor level against OpenSTA

# Both cases share the stages. Each stage drives the next one and the
# loads of its case, whose other pins are held or left open, as are the
# spare outputs of a stage cell.
namespace eval ::lagchar::loaded {
    variable script [file join $::lagchar::root sta loaded_path.tcl]
    variable stages {
        {cell sky130_fd_sc_hd__clkinv_8 from A to Y side {} spare {}}
        {cell sky130_fd_sc_hd__nor2_1 from A to Y side {B 0} spare {}}
        {cell sky130_fd_sc_hd__a21oi_2 from B1 to Y side {A1 0 A2 0} spare {}}
        {cell sky130_fd_sc_hd__mux2i_1 from A0 to Y side {A1 0 S 0} spare {}}
        {cell sky130_fd_sc_hd__fa_1 from A to SUM side {B 0 CIN 0} spare {COUT}}
        {cell sky130_fd_sc_hd__ebufn_2 from A to Z side {TE_B 0} spare {}}
        {cell sky130_fd_sc_hd__mux2i_1 from S to Y side {A0 1 A1 0} spare {}}
        {cell sky130_fd_sc_hd__fa_1 from CIN to COUT side {A 1 B 0} spare {SUM}}
    }

    # Loads of each stage's net as {count cell pin side}. The loaded case
    # hangs clkinv_8 inputs on every net, so that its edges are slow. The
    # light case gives most nets the next stage alone and puts a second,
    # disabled ebufn_2 on the ebufn_2 net, as on a bus.
    variable cases {
        loaded {
            {{4 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{2 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{4 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{2 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{4 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{4 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{2 sky130_fd_sc_hd__clkinv_8 A {}}}
            {{4 sky130_fd_sc_hd__clkinv_8 A {}}}
        }
        light {
            {{1 sky130_fd_sc_hd__nor2_1 B {A 0}}}
            {}
            {{1 sky130_fd_sc_hd__fa_1 CIN {A 0 B 1}}}
            {}
            {}
            {{1 sky130_fd_sc_hd__ebufn_2 Z {A 1 TE_B 1}}}
            {}
            {{1 sky130_fd_sc_hd__clkinv_8 A {}}}
        }
    }
    variable power {VPWR VGND VPB VNB}
    variable edges {rise fall}
    variable slews_ns {0.05 1}
    variable bound 0.10

    # The falling input starts gap after the rising one, and the run ends
    # gap after that; the slowest path, at the aged ss corner, settles
    # within 13 ns. A net within settled times the supply of its rail has
    # settled. On the loaded path a 40 ps largest step gave the tt arrivals
    # within 1.2 ps of a 20 ps one, and that within 0.2 ps of a 2 ps one. The
    # light path's faster edges take 5 ps, within 0.25 ps of 2 ps at tt,
    # where 40 ps ran 13 ps long.
    variable settings {
        start 0.2e-9
        gap 16e-9
        max_step {loaded 40e-12 light 5e-12}
        settled 0.1
    }
}

proc ::lagchar::loaded::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc ::lagchar::loaded::stage_count {} {
    variable stages
    return [llength $stages]
}

# Net names, the path input net0 and the path end the last
proc ::lagchar::loaded::net {index} {
    return net$index
}

proc ::lagchar::loaded::side_port {index pin} {
    return side${index}_$pin
}

# Loads of a case, stage by stage
proc ::lagchar::loaded::case_loads {case} {
    variable cases
    if {![dict exists $cases $case]} {
        ::lagchar::fail "loaded: no path case \"$case\", only [join [dict keys $cases] " and "]"
    }
    return [dict get $cases $case]
}

proc ::lagchar::loaded::top {case} {
    case_loads $case
    return ${case}_path
}

# Every cell of the stages and of every case's loads, once
proc ::lagchar::loaded::cells {} {
    variable stages
    variable cases
    set cells {}
    foreach stage $stages {
        lappend cells [dict get $stage cell]
    }
    foreach loads [dict values $cases] {
        foreach stage_loads $loads {
            foreach load $stage_loads {
                lappend cells [lindex $load 1]
            }
        }
    }
    return [lsort -unique $cells]
}

# Ports of every cell in the netlists of a folder, in subcircuit order
proc ::lagchar::loaded::cell_ports {directory} {
    set ports {}
    foreach cell [cells] {
        dict set ports $cell [::lagchar::deck::subckt_ports [file join $directory $cell.spice] $cell]
    }
    return $ports
}

# Instances

# A node for every port of an instance, or fail naming the ports the cell
# has and the ones the path gives it
proc ::lagchar::loaded::connected {name cell ports nodes} {
    variable power
    foreach port $power {
        dict set nodes $port $port
    }
    if {[lsort $ports] ne [lsort [dict keys $nodes]]} {
        ::lagchar::fail "loaded: $name: $cell has the ports [join $ports " "], not [join [lsort [dict keys $nodes]] " "]"
    }
    return [list $name $cell $nodes]
}

# Load instances of one stage's net as {name cell {port node ...} side},
# named load<stage>_<count>. Held pins go to side ports and the other pins
# to open nodes, all named after the instance and pin.
proc ::lagchar::loaded::load_instances {index stage_loads ports} {
    variable power
    set result {}
    set count 0
    foreach load $stage_loads {
        if {[llength $load] != 4 || ![string is integer -strict [lindex $load 0]] || [lindex $load 0] < 1} {
            ::lagchar::fail "loaded: load \"$load\" of stage $index is not {count cell pin side}"
        }
        lassign $load number cell pin side
        if {![dict exists $ports $cell]} {
            ::lagchar::fail "loaded: no ports of $cell"
        }
        for {set copy 0} {$copy < $number} {incr copy} {
            set name load${index}_[incr count]
            set nodes [dict create $pin [net $index]]
            foreach port [dict get $ports $cell] {
                if {$port ni $power && $port ne $pin} {
                    dict set nodes $port ${name}_$port
                }
            }
            lappend result [list {*}[connected $name $cell [dict get $ports $cell] $nodes] $side]
        }
    }
    return $result
}

# Stage and load instances of a case as {name cell {port node ...} side},
# stage by stage, with the ports of each cell from cell_ports
proc ::lagchar::loaded::instances {case ports} {
    variable stages
    set loads [case_loads $case]
    if {[llength $loads] != [llength $stages]} {
        ::lagchar::fail "loaded: case $case gives loads of [llength $loads] stages, not [llength $stages]"
    }
    set result {}
    set index 0
    foreach stage $stages stage_loads $loads {
        incr index
        set cell [dict get $stage cell]
        if {![dict exists $ports $cell]} {
            ::lagchar::fail "loaded: no ports of $cell"
        }
        set nodes [dict create [dict get $stage from] [net [expr {$index - 1}]] [dict get $stage to] [net $index]]
        foreach pin [dict keys [dict get $stage side]] {
            dict set nodes $pin [side_port $index $pin]
        }
        foreach pin [dict get $stage spare] {
            dict set nodes $pin spare${index}_$pin
        }
        lappend result [list {*}[connected stage$index $cell [dict get $ports $cell] $nodes] [dict get $stage side]]
        lappend result {*}[load_instances $index $stage_loads $ports]
    }
    return $result
}

# Ports of the held pins of a case as {port value ...}, each stage's side
# pins before those of its loads
proc ::lagchar::loaded::held_levels {case ports} {
    set result {}
    foreach instance [instances $case $ports] {
        lassign $instance name cell nodes side
        dict for {pin value} $side {
            if {$value ni {0 1}} {
                ::lagchar::fail "loaded: $name holds $pin at \"$value\", not 0 or 1"
            }
            if {![dict exists $nodes $pin]} {
                ::lagchar::fail "loaded: $name holds $pin, which $cell does not have"
            }
            dict set result [dict get $nodes $pin] $value
        }
    }
    return $result
}

# Structural Verilog

proc ::lagchar::loaded::verilog {case ports} {
    variable power
    set top [top $case]
    set instances [instances $case $ports]
    set input [net 0]
    set output [net [stage_count]]
    set sides [dict keys [held_levels $case $ports]]

    set wires {}
    foreach instance $instances {
        dict for {port node} [lindex $instance 2] {
            if {$port ni $power && $node ni [list $input $output {*}$sides] && $node ni $wires} {
                lappend wires $node
            }
        }
    }
    set lines [list "// $case path of lagchar, timed by OpenSTA" \
        "module $top ([join [list $input {*}$sides $output] ", "]);"]
    foreach port [list $input {*}$sides] {
        lappend lines "  input $port;"
    }
    lappend lines "  output $output;"
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    lappend lines ""
    foreach instance $instances {
        lassign $instance name cell nodes side
        set pins {}
        foreach port [dict get $ports $cell] {
            if {$port ni $power} {
                lappend pins ".$port\([dict get $nodes $port]\)"
            }
        }
        lappend lines "  $cell $name ([join $pins ", "]);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# Deck

# One transient: the input rises at start and falls gap later, each a
# straight ramp of slew times the corner's ramp factor. Every net is
# measured at half the supply and at the slew thresholds of both edges, and
# where it stands when the input falls and gap after that, two steps before
# the run ends so that the last measure lies inside it.
proc ::lagchar::loaded::deck {case corner template slew} {
    case_loads $case
    set step [dict get [setting max_step] $case]
    if {![::lagchar::finite $slew] || $slew <= 0} {
        ::lagchar::fail "loaded: input slew \"$slew\" is not a positive number"
    }
    set number ::lagchar::deck::number
    set vdd [dict get $corner vdd]
    set directory [dict get $corner signoff_netlist_dir]
    set ports [cell_ports $directory]

    set includes [lmap cell [cells] {format ".include \"%s\"" [file join $directory $cell.spice]}]
    set sides [lmap {port value} [held_levels $case $ports] {
        format "v%s %s 0 %s" $port $port [$number [expr {$value ? $vdd : 0.0}]]
    }]
    set lines {}
    foreach instance [instances $case $ports] {
        lassign $instance name cell nodes side
        set words [list x$name]
        foreach port [dict get $ports $cell] {
            lappend words [dict get $nodes $port]
        }
        lappend lines "[join $words " "] $cell"
    }

    set ramp [expr {$slew * [dict get $corner ramp_factor]}]
    set gap [setting gap]
    set rise_start [setting start]
    set fall_start [expr {$rise_start + $gap}]
    set tstop [expr {$fall_start + $gap}]
    if {$ramp >= $gap} {
        ::lagchar::fail "loaded: the input ramp of [format %.4g $ramp] s does not end within the gap of [format %.4g $gap] s"
    }

    set levels {}
    foreach edge {rise fall} {
        dict set levels half_$edge [$number [expr {$vdd / 2.0}]]
        dict set levels low_$edge [::lagchar::deck::threshold $template slew_lower_threshold_pct_$edge $vdd]
        dict set levels high_$edge [::lagchar::deck::threshold $template slew_upper_threshold_pct_$edge $vdd]
    }
    set measures {}
    for {set index 0} {$index <= [stage_count]} {incr index} {
        set node [net $index]
        dict for {level value} $levels {
            set edge [lindex [split $level _] 1]
            lappend measures "meas tran ${node}_$level when v($node)=$value $edge=1" "print ${node}_$level"
        }
        foreach {name time} [list at_fall $fall_start at_end $tstop] {
            lappend measures "meas tran ${node}_$name find v($node) at=[$number $time]" "print ${node}_$name"
        }
    }

    return [::lagchar::deck::render [::lagchar::deck::template_text loaded_path.sp] [dict create \
        CASE $case \
        CORNER [dict get $corner name] \
        PROCESS [dict get $corner process] \
        TEMP [dict get $corner temp] \
        SLEW [$number $slew] \
        MODELS [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        INCLUDES [join $includes \n] \
        VDD [$number $vdd] \
        VPB [$number [dict get $corner vpb]] \
        VNB [$number [dict get $corner vnb]] \
        INPUT [net 0] \
        RISE_START [$number $rise_start] \
        RISE_END [$number [expr {$rise_start + $ramp}]] \
        FALL_START [$number $fall_start] \
        FALL_END [$number [expr {$fall_start + $ramp}]] \
        SIDE_SOURCES [join $sides \n] \
        INSTANCES [join $lines \n] \
        STEP [$number $step] \
        TSTOP [$number [expr {$tstop + 2 * $step}]] \
        MEASURES [join $measures \n]]]
}

# Names of the values that a deck prints
proc ::lagchar::loaded::measure_names {} {
    set names {}
    for {set index 0} {$index <= [stage_count]} {incr index} {
        foreach level {half_rise low_rise high_rise half_fall low_fall high_fall at_fall at_end} {
            lappend names [net $index]_$level
        }
    }
    return $names
}

# Output

# Values printed as "name = value", a flat dict of numbers. The meas line
# that ngspice writes itself pads the name with spaces and is passed over.
proc ::lagchar::loaded::parse {names output} {
    set values {}
    foreach line [split $output \n] {
        set line [string trim $line]
        set word [string tolower [lindex [split $line " \t="] 0]]
        if {$word ni $names || [regexp {^\S+  +=  } $line]} {
            continue
        }
        if {![regexp {^\S+ = (\S+)$} $line -> value] || ![::lagchar::finite $value]} {
            ::lagchar::fail "loaded: line \"$line\" does not read as $word = number"
        }
        if {[dict exists $values $word]} {
            ::lagchar::fail "loaded: $word printed twice"
        }
        dict set values $word $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            ::lagchar::fail "loaded: the run printed no $name"
        }
    }
    return $values
}

# Crossings, delays and slews of both input edges from a deck's values. The
# rising input owns the crossings before the input falls and the falling
# one those after. Each net must cross once in each, reach its rail before
# the input falls and come back by the end. Times in seconds, slews in
# library terms (the threshold span over the derate).
proc ::lagchar::loaded::spice_timing {values fall_start vdd derate} {
    set settled [expr {[setting settled] * $vdd}]
    set result {}
    for {set index 0} {$index <= [stage_count]} {incr index} {
        set node [net $index]
        set first {}
        foreach edge {rise fall} {
            if {[dict get $values ${node}_half_$edge] < $fall_start} {
                lappend first $edge
            }
        }
        if {[llength $first] != 1} {
            ::lagchar::fail "loaded: $node crosses half the supply [llength $first] times before the input falls, not once"
        }
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        if {$index == 0 && $first ne "rise"} {
            ::lagchar::fail "loaded: the input falls first"
        }
        foreach input_edge {rise fall} edge [list $first $second] {
            set half [dict get $values ${node}_half_$edge]
            set low [dict get $values ${node}_low_$edge]
            set high [dict get $values ${node}_high_$edge]
            foreach time [list $low $high] {
                if {($input_edge eq "rise") != ($time < $fall_start)} {
                    ::lagchar::fail "loaded: $node crosses a slew threshold of its $edge on the other input edge"
                }
            }
            set span [expr {$edge eq "rise" ? $high - $low : $low - $high}]
            if {$span <= 0} {
                ::lagchar::fail "loaded: $node passes its slew thresholds out of order on its $edge"
            }
            dict set result $input_edge nets $index [dict create edge $edge time $half slew [expr {$span / $derate}]]
        }
        foreach {name edge when} [list at_fall $first "when the input falls" at_end $second "at the end"] {
            set level [dict get $values ${node}_$name]
            set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {abs($level - $rail) > $settled} {
                ::lagchar::fail "loaded: $node stands at [format %.4f $level] V $when, not within [format %.4f $settled] V of [format %.4f $rail] V"
            }
        }
    }
    set last [stage_count]
    foreach input_edge {rise fall} {
        dict set result $input_edge arrival [expr {[dict get $result $input_edge nets $last time] \
            - [dict get $result $input_edge nets 0 time]}]
    }
    return $result
}

# OpenSTA run

# The log must be empty, so that any warning or error fails the run
proc ::lagchar::loaded::check_log {text label log} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "Error*" $line]} {
            ::lagchar::fail "loaded: $label: OpenSTA stopped on [::lagchar::mapping::shown $line], see $log"
        } elseif {[string match "Warning*" $line]} {
            ::lagchar::fail "loaded: $label: OpenSTA warned [::lagchar::mapping::shown $line], see $log"
        }
        ::lagchar::fail "loaded: $label: unexpected OpenSTA line [::lagchar::mapping::shown $line], see $log"
    }
}

proc ::lagchar::loaded::number_field {record field label} {
    if {![dict exists $record {*}$field]} {
        ::lagchar::fail "loaded: $label has no $field"
    }
    set value [dict get $record {*}$field]
    if {![::lagchar::finite $value]} {
        ::lagchar::fail "loaded: $field of $label is \"$value\", not a number"
    }
    return $value
}

# The record that loaded_path.tcl wrote, both input edges through every stage
proc ::lagchar::loaded::read_result {path label} {
    variable edges
    if {![file isfile $path]} {
        ::lagchar::fail "loaded: $label: OpenSTA wrote no record $path"
    }
    set record [string trim [::lagchar::read_text $path]]
    if {[catch {dict size $record}] || ![dict exists $record paths]} {
        ::lagchar::fail "loaded: $label: record $path is not a dict with paths"
    }
    foreach edge $edges {
        number_field $record [list paths $edge arrival] "$label record"
        if {![dict exists $record paths $edge stages]
                || [catch {llength [dict get $record paths $edge stages]} count] || $count != [stage_count]} {
            ::lagchar::fail "loaded: $label: record $path does not give [stage_count] stages from a $edge input"
        }
        foreach stage [dict get $record paths $edge stages] {
            foreach field {instance from_edge to_edge} {
                if {[catch {dict exists $stage $field} found] || !$found} {
                    ::lagchar::fail "loaded: $label: a $edge input stage in $path has no $field"
                }
            }
            foreach field {delay input_slew output_slew load} {
                number_field $stage $field "$label [dict get $stage instance] on a $edge input"
            }
        }
    }
    return $record
}

# OpenSTA arrivals of both input edges of a case on a library at one input
# slew (s), times in ps and loads in fF
proc ::lagchar::loaded::sta_run {case ports library netlist slew folder} {
    variable script
    variable stages
    set top [top $case]
    foreach {path what} [list $library library $netlist netlist $script "OpenSTA script"] {
        if {![file isfile $path] || ![file readable $path]} {
            ::lagchar::fail "loaded: cannot read $what $path"
        }
    }
    set sta [auto_execok sta]
    if {$sta eq ""} {
        ::lagchar::fail "loaded: sta is not on the PATH"
    }
    set points {}
    set index 0
    foreach stage $stages {
        incr index
        lappend points [list stage$index [dict get $stage cell] [dict get $stage from] [dict get $stage to] \
            [dict keys [dict get $stage side]]]
    }
    set label "$top on [file tail $library] at [format %g [expr {$slew * 1e9}]] ns"
    set run [::lagchar::paths::run_sta loaded $sta [file normalize $script] LAGCHAR_LOADED_SETTINGS $folder \
        "$case path settings" [dict create library [file normalize $library] netlist [file normalize $netlist] \
            top $top input [net 0] output [net [stage_count]] slew_ps [expr {$slew * 1e12}] \
            held [held_levels $case $ports] stages $points] \
        $label ::lagchar::loaded::check_log]
    set record [read_result [dict get $run record] $label]
    dict set record log [dict get $run log]
    return $record
}

# Judgement

# OpenSTA's arrival against the transistor-level one, within bound either way
proc ::lagchar::loaded::path_error {sta spice} {
    variable bound
    foreach {name value} [list OpenSTA $sta "transistor-level" $spice] {
        if {![::lagchar::finite $value] || $value <= 0} {
            ::lagchar::fail "loaded: $name arrival \"$value\" is not a positive number"
        }
    }
    set difference [expr {double($sta) - $spice}]
    return [dict create sta [expr {double($sta)}] spice [expr {double($spice)}] \
        error_pct [expr {100.0 * $difference / $spice}] pass [expr {abs($difference) <= $bound * $spice}]]
}

# Whether a when condition, a product of pins and negated pins, holds at
# the side levels. A pin that the sides leave open fails.
proc ::lagchar::loaded::when_holds {when side} {
    if {$when eq ""} {
        return 1
    }
    set holds 1
    foreach term [split [string map {" " "" ( "" ) ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negated pin]} {
            ::lagchar::fail "loaded: when \"$when\" is not a product of pins"
        }
        if {![dict exists $side $pin]} {
            ::lagchar::fail "loaded: when \"$when\" names $pin, which no side level holds"
        }
        if {[dict get $side $pin] == ($negated eq "!")} {
            set holds 0
        }
    }
    return $holds
}

# Slew and load against the last index_1 and index_2 points of each table
# (all in library units); the least last points bound them
proc ::lagchar::loaded::table_verdict {slew load tables} {
    if {![llength $tables]} {
        ::lagchar::fail "loaded: no table to hold the stage"
    }
    foreach {name value} [list slew $slew load $load] {
        if {![::lagchar::finite $value] || $value < 0} {
            ::lagchar::fail "loaded: stage $name \"$value\" is not a number of at least 0"
        }
    }
    set slew_limit ""
    set load_limit ""
    foreach table $tables {
        foreach {axis name} {index_1 slew_limit index_2 load_limit} {
            if {![dict exists $table $axis] || ![llength [dict get $table $axis]]} {
                ::lagchar::fail "loaded: a stage table has no $axis"
            }
            set last [lindex [dict get $table $axis] end]
            if {![::lagchar::finite $last]} {
                ::lagchar::fail "loaded: a stage table ends its $axis at \"$last\""
            }
            if {[set $name] eq "" || $last < [set $name]} {
                set $name $last
            }
        }
    }
    return [dict create slew $slew load $load slew_limit $slew_limit load_limit $load_limit \
        slew_inside [expr {$slew <= $slew_limit}] load_inside [expr {$load <= $load_limit}] \
        inside [expr {$slew <= $slew_limit && $load <= $load_limit}]]
}

# Delay and transition tables of a stage's output edge in the written
# groups of its cell: the groups of its pins whose sense passes its edges,
# the default ones and those whose when holds at its side levels
proc ::lagchar::loaded::stage_tables {groups stage from_edge to_edge} {
    set label "[dict get $stage cell] [dict get $stage to] from [dict get $stage from]"
    set senses [expr {$from_edge eq $to_edge ? {positive_unate non_unate} : {negative_unate non_unate}}]
    set tables {}
    foreach group $groups {
        if {[dict get $group output] ne [dict get $stage to] || [dict get $group related_pin] ne [dict get $stage from]
                || [dict get $group timing_type] ne "combinational" || [dict get $group timing_sense] ni $senses
                || ![when_holds [dict get $group when] [dict get $stage side]]} {
            continue
        }
        foreach kind [list cell_$to_edge ${to_edge}_transition] {
            if {![dict exists $group tables $kind]} {
                ::lagchar::fail "loaded: $label has a group without $kind"
            }
            lappend tables [dict get $group tables $kind]
        }
    }
    if {![llength $tables]} {
        ::lagchar::fail "loaded: $label has no table of a $from_edge to $to_edge at [dict get $stage side]"
    }
    return $tables
}

# Runs

# Transistor-level decks of a case at one corner, one per input slew (ns)
proc ::lagchar::loaded::jobs {case corner template slews_ns} {
    set name [dict get $corner name]
    return [lmap slew $slews_ns {
        dict create name "$case/$name/$slew ns" deck [deck $case $corner $template [expr {$slew * 1e-9}]] \
            parse [list ::lagchar::loaded::parse [measure_names]]
    }]
}

# Records of a case at one corner, each input slew (all of them, or those
# given) and edge: arrivals in ps both ways, the error, and per stage the
# delays both ways, OpenSTA's slews and load, the transistor-level output
# slew and whether the stage lies inside its tables
proc ::lagchar::loaded::run {case config name build {slews_ns ""}} {
    variable stages
    variable edges
    set top [top $case]
    if {$slews_ns eq ""} {
        set slews_ns $::lagchar::loaded::slews_ns
    }
    foreach slew $slews_ns {
        if {$slew ni $::lagchar::loaded::slews_ns} {
            ::lagchar::fail "loaded: input slew $slew ns is not one of the case's [join $::lagchar::loaded::slews_ns { and }] ns"
        }
    }
    set build [file normalize $build]
    lassign [::lagchar::characterise::prepare $config $name $build \
        [::lagchar::offgrid::recorded $build $name]] corner template
    set library [file join $build lib $name.lib]
    if {![file isfile $library]} {
        ::lagchar::fail "loaded: corner $name needs the library $library"
    }
    set folder [file join $build $case $name]
    ::lagchar::make_folder $folder
    set netlist [file join $folder $top.v]
    set ports [cell_ports [dict get $corner signoff_netlist_dir]]
    ::lagchar::write_atomic $netlist [verilog $case $ports]

    # Transistor level, every slew in one pool run
    set results [::lagchar::pool::run [jobs $case $corner $template $slews_ns] -build $build]

    set units [::lagchar::derate::library_units $library]
    set groups {}
    foreach cell [lsort -unique [lmap stage $stages {dict get $stage cell}]] {
        dict set groups $cell [::lagchar::offgrid::written_groups $library $cell]
    }
    set fall_start [expr {[setting start] + [setting gap]}]
    set derate [dict get $template slew_derate_from_library]

    set records {}
    foreach slew $slews_ns {
        set result [dict get $results "$case/$name/$slew ns"]
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "loaded: $case/$name/$slew ns failed: [dict get $result reason]"
        }
        set spice [spice_timing [dict get $result values] $fall_start [dict get $corner vdd] $derate]
        set timed [sta_run $case $ports $library $netlist [expr {$slew * 1e-9}] [file join $folder slew_${slew}_ns]]

        foreach edge $edges {
            set path [dict get $timed paths $edge]
            set nets [dict get $spice $edge nets]
            set judged [path_error [dict get $path arrival] [expr {[dict get $spice $edge arrival] * 1e12}]]
            set stage_records {}
            set index 0
            foreach stage $stages sta_stage [dict get $path stages] {
                incr index
                set output [dict get $nets $index]
                if {[dict get $output edge] ne [dict get $sta_stage to_edge]} {
                    ::lagchar::fail "loaded: $case $name $slew ns $edge: stage $index output makes a [dict get $output edge]\
                        at transistor level and a [dict get $sta_stage to_edge] in OpenSTA"
                }
                set tables [stage_tables [dict get $groups [dict get $stage cell]] $stage \
                    [dict get $sta_stage from_edge] [dict get $sta_stage to_edge]]
                set verdict [table_verdict [expr {[dict get $sta_stage input_slew] / [dict get $units time_ps]}] \
                    [expr {[dict get $sta_stage load] / 1000.0 / [dict get $units load_pf]}] $tables]
                set spice_delay [expr {([dict get $output time] - [dict get $nets [expr {$index - 1}] time]) * 1e12}]
                lappend stage_records [dict create index $index instance [dict get $sta_stage instance] \
                    cell [dict get $stage cell] from [dict get $stage from] to [dict get $stage to] \
                    from_edge [dict get $sta_stage from_edge] to_edge [dict get $sta_stage to_edge] \
                    sta_delay [dict get $sta_stage delay] spice_delay $spice_delay \
                    input_slew [dict get $sta_stage input_slew] output_slew [dict get $sta_stage output_slew] \
                    spice_output_slew [expr {[dict get $output slew] * 1e12}] load [dict get $sta_stage load] \
                    slew_limit_ps [expr {[dict get $verdict slew_limit] * [dict get $units time_ps]}] \
                    load_limit_ff [expr {[dict get $verdict load_limit] * [dict get $units load_pf] * 1000.0}] \
                    slew_inside [dict get $verdict slew_inside] load_inside [dict get $verdict load_inside] \
                    inside [dict get $verdict inside]]
            }
            lappend records [dict create case $case corner $name slew_ns $slew edge $edge \
                spice_ps [dict get $judged spice] sta_ps [dict get $judged sta] \
                error_pct [dict get $judged error_pct] pass [dict get $judged pass] \
                cached [dict get $result cached] stages $stage_records]
        }
    }
    return $records
}

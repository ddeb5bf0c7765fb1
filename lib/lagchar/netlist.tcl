# Cell netlist parsing and device comparison
namespace eval ::lagchar::netlist {
    variable tolerance 1e-6

    # The kit models set ".option scale=1.0u", so a bare W or L number in
    # either netlist is in microns. The kit writes 0.65 um as 650000u (which
    # SPICE reads as 0.65) and Magic writes it as 0.65.
    variable length_scale 1e-6
}

# SPICE number with an optional scale suffix
proc ::lagchar::netlist::number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> mantissa suffix]} {
        ::lagchar::fail "netlist: $text is not a number"
    }
    set suffix [string tolower $suffix]
    set factor 1.0
    foreach {prefix value} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            set factor $value
            break
        }
    }
    return [expr {double($mantissa) * $factor}]
}

# Logical lines of a text, continuation lines joined and comments dropped
proc ::lagchar::netlist::logical_lines {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[string match {\**} $line]} {
            continue
        }
        regsub {\s[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                ::lagchar::fail "netlist: continuation line with nothing to continue: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Lines of one subcircuit, from its .subckt line to its .ends line
proc ::lagchar::netlist::subckt_lines {text cell} {
    set start {}
    set body {}
    foreach line [logical_lines $text] {
        set words [split_words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$start ne ""} {
                ::lagchar::fail "netlist: $cell is defined twice"
            }
            set start $line
            set inside 1
            continue
        }
        if {![info exists inside]} {
            continue
        }
        if {$keyword eq ".ends"} {
            unset inside
            continue
        }
        lappend body $line
    }
    if {$start eq ""} {
        ::lagchar::fail "netlist: no .subckt $cell"
    }
    if {[info exists inside]} {
        ::lagchar::fail "netlist: $cell has no .ends"
    }
    return [list $start $body]
}

proc ::lagchar::netlist::split_words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Port list of one subcircuit
proc ::lagchar::netlist::ports {text cell} {
    return [port_list [lindex [subckt_lines $text $cell] 0] $cell]
}

proc ::lagchar::netlist::port_list {start cell} {
    return [lindex [subckt_header $start $cell] 0]
}

# Ports and parameter defaults of a .subckt line. The only parameters are the
# threshold shifts of an instrumented netlist (dvt_X0=0).
proc ::lagchar::netlist::subckt_header {start cell} {
    set ports {}
    set parameters {}
    foreach word [lrange [split_words $start] 2 end] {
        if {[string first = $word] < 0} {
            if {[dict size $parameters]} {
                ::lagchar::fail "netlist: $cell has a port after its parameters"
            }
            lappend ports $word
            continue
        }
        if {![regexp {^(dvt_\S+)=(\S+)$} $word -> name value]} {
            ::lagchar::fail "netlist: $cell has the parameter $word on its .subckt line"
        }
        if {[catch {number $value} number]} {
            ::lagchar::fail "netlist: $cell: parameter $name is not a number: $value"
        }
        dict set parameters $name $number
    }
    if {[llength $ports] == 0} {
        ::lagchar::fail "netlist: $cell has no ports"
    }
    return [list $ports $parameters]
}

proc ::lagchar::netlist::parse_subckt {text cell} {
    lassign [subckt_lines $text $cell] start body
    lassign [subckt_header $start $cell] ports parameters
    set devices {}
    set capacitors {}
    set sources {}
    foreach line $body {
        set words [split_words $line]
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            x - m {
                lappend devices [parse_transistor $cell $line $words]
            }
            v {
                if {[llength $words] != 4 || ![regexp {^\{(-?)(dvt_\S+)\}$} [lindex $words 3] -> minus parameter]} {
                    ::lagchar::fail "netlist: $cell: cannot parse shift source line: $line"
                }
                if {![dict exists $parameters $parameter]} {
                    ::lagchar::fail "netlist: $cell: $parameter has no default on the .subckt line"
                }
                if {[dict exists $sources [lindex $words 1]]} {
                    ::lagchar::fail "netlist: $cell: two shift sources drive [lindex $words 1]"
                }
                dict set sources [lindex $words 1] [dict create name $name gate [lindex $words 2] \
                    parameter $parameter sign [expr {$minus eq "-" ? -1 : 1}]]
            }
            c {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} value]} {
                    ::lagchar::fail "netlist: $cell: cannot parse capacitor line: $line"
                }
                lappend capacitors [dict create name $name \
                    node1 [lindex $words 1] node2 [lindex $words 2] value $value]
            }
            default {
                ::lagchar::fail "netlist: $cell: cannot parse line: $line"
            }
        }
    }
    set devices [resolve_shifts $cell $devices $sources]
    return [dict create ports $ports devices $devices capacitors $capacitors parameters $parameters]
}

# A device gate behind a shift source takes the source's outer node, so that
# the device reads as it does in the plain netlist, with its shift noted
proc ::lagchar::netlist::resolve_shifts {cell devices sources} {
    set used {}
    set resolved {}
    foreach device $devices {
        set gate [dict get $device g]
        if {[dict exists $sources $gate]} {
            if {[dict exists $used $gate]} {
                ::lagchar::fail "netlist: $cell: shift source [dict get $sources $gate name] drives two gates"
            }
            dict set used $gate 1
            set source [dict get $sources $gate]
            dict set device g [dict get $source gate]
            dict set device shift [dict create parameter [dict get $source parameter] sign [dict get $source sign]]
        }
        lappend resolved $device
    }
    dict for {node source} $sources {
        if {![dict exists $used $node]} {
            ::lagchar::fail "netlist: $cell: shift source [dict get $source name] drives no gate"
        }
    }
    return $resolved
}

# Instrumented netlist: every transistor gets a source in series with its
# gate, valued by the parameter dvt_NAME with the given shifts as defaults
# (0 where none is given), written as the decks write them on the X line. A positive shift raises the threshold magnitude,
# so a pfet gate is raised by it and an nfet gate lowered.
proc ::lagchar::netlist::instrument {text cell {shifts {}}} {
    lassign [subckt_lines $text $cell] start body
    set parsed [parse_subckt $text $cell]
    if {[dict size [dict get $parsed parameters]]} {
        ::lagchar::fail "netlist: $cell is instrumented already"
    }
    set names [lmap device [dict get $parsed devices] {dict get $device name}]
    dict for {name value} $shifts {
        if {$name ni $names} {
            ::lagchar::fail "netlist: $cell has no device $name to shift"
        }
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "netlist: $cell: shift of $name is not a number: $value"
        }
    }
    set nodes {}
    foreach device [dict get $parsed devices] {
        foreach terminal {d g s b} {
            dict set nodes [dict get $device $terminal] 1
        }
    }
    foreach port [dict get $parsed ports] {
        dict set nodes $port 1
    }

    set defaults {}
    foreach name $names {
        set value 0
        if {[dict exists $shifts $name]} {
            set value [format %.6e [dict get $shifts $name]]
        }
        lappend defaults dvt_$name=$value
    }
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            break
        }
        if {[string match {\**} $line]} {
            lappend lines $line
        }
    }
    lappend lines "* every gate is driven through a source valued by dvt_NAME, which raises the threshold magnitude"
    lappend lines "$start [join $defaults " "]"
    foreach line $body {
        set words [split_words $line]
        set name [lindex $words 0]
        if {[string tolower [string index $name 0]] ni {x m}} {
            lappend lines $line
            continue
        }
        set device [lindex [dict get $parsed devices] [lsearch -exact $names $name]]
        set inner ${name}_g
        if {[dict exists $nodes $inner]} {
            ::lagchar::fail "netlist: $cell already has a node $inner"
        }
        set sign [expr {[string match *pfet* [dict get $device model]] ? "" : "-"}]
        if {$sign eq "-" && ![string match *nfet* [dict get $device model]]} {
            ::lagchar::fail "netlist: $cell: $name is neither an nfet nor a pfet ([dict get $device model])"
        }
        lappend lines [join [lreplace $words 2 2 $inner] " "]
        lappend lines "V$name $inner [dict get $device g] \{${sign}dvt_$name\}"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Transistor line, as an X subcircuit call or an M device
proc ::lagchar::netlist::parse_transistor {cell line words} {
    variable length_scale
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters] == 0} {
            lappend positional $word
        } else {
            ::lagchar::fail "netlist: $cell: cannot parse device line: $line"
        }
    }
    if {[llength $positional] != 5} {
        ::lagchar::fail "netlist: $cell: cannot parse device line (not four nodes and a model): $line"
    }
    lassign $positional drain gate source bulk model

    # A multiplier such as m or nf would change the width that counts, so
    # we fail on any parameter outside the size and diffusion geometry.
    set values {}
    foreach word $parameters {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            ::lagchar::fail "netlist: $cell: cannot parse device line: $line"
        }
        set key [string tolower $key]
        if {$key ni {w l ad as pd ps}} {
            ::lagchar::fail "netlist: $cell: unknown device parameter $key in: $line"
        }
        if {[catch {number $value} number]} {
            ::lagchar::fail "netlist: $cell: cannot parse device line: $line"
        }
        dict set values $key $number
    }
    if {![dict exists $values w] || ![dict exists $values l]} {
        ::lagchar::fail "netlist: $cell: device has no w or l: $line"
    }
    return [dict create name [lindex $words 0] model $model \
        d $drain g $gate s $source b $bulk \
        w [expr {[dict get $values w] * $length_scale}] \
        l [expr {[dict get $values l] * $length_scale}]]
}

proc ::lagchar::netlist::close_enough {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc ::lagchar::netlist::merge_fingers {devices} {
    set merged {}
    foreach device $devices {
        set model [string tolower [dict get $device model]]
        set gate [string tolower [dict get $device g]]
        set bulk [string tolower [dict get $device b]]
        set ends [lsort [list [string tolower [dict get $device d]] \
            [string tolower [dict get $device s]]]]
        set found -1
        set index 0
        foreach group $merged {
            if {[dict get $group key] eq [list $model $gate $bulk $ends]
                    && [close_enough [dict get $group l] [dict get $device l]]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            lappend merged [dict merge $device [dict create \
                key [list $model $gate $bulk $ends] fingers 1 \
                names [list [dict get $device name]]]]
            continue
        }
        set group [lindex $merged $found]
        dict set group w [expr {[dict get $group w] + [dict get $device w]}]
        dict incr group fingers
        dict lappend group names [dict get $device name]
        lset merged $found $group
    }

    set result {}
    foreach group $merged {
        lappend result [dict remove $group key]
    }
    return $result
}

# Microns for a difference line
proc ::lagchar::netlist::microns {metres} {
    return "[format %.6g [expr {$metres * 1e6}]]u"
}

proc ::lagchar::netlist::compare {extracted schematic} {
    set differences {}

    # Ports
    set extracted_ports [dict get $extracted ports]
    set schematic_ports [dict get $schematic ports]
    if {$extracted_ports ne $schematic_ports} {
        if {[lsort $extracted_ports] eq [lsort $schematic_ports]} {
            lappend differences "port order: $extracted_ports in extraction, $schematic_ports in schematic"
        } else {
            lappend differences "ports: $extracted_ports in extraction, $schematic_ports in schematic"
        }
    }

    # Merged device counts
    set extracted_merged [merge_fingers [dict get $extracted devices]]
    set schematic_merged [merge_fingers [dict get $schematic devices]]
    if {[llength $extracted_merged] != [llength $schematic_merged]} {
        lappend differences "merged devices: [llength $extracted_merged] in extraction,\
            [llength $schematic_merged] in schematic"
    }

    # Devices by model, total width and length
    set classes {}
    foreach side {extraction schematic} merged [list $extracted_merged $schematic_merged] {
        foreach device $merged {
            set model [string tolower [dict get $device model]]
            set width [dict get $device w]
            set length [dict get $device l]
            set found -1
            set index 0
            foreach class $classes {
                if {[dict get $class model] eq $model
                        && [close_enough [dict get $class w] $width]
                        && [close_enough [dict get $class l] $length]} {
                    set found $index
                    break
                }
                incr index
            }
            if {$found < 0} {
                lappend classes [dict create model $model w $width l $length \
                    extraction 0 schematic 0]
                set found [expr {[llength $classes] - 1}]
            }
            set class [lindex $classes $found]
            dict incr class $side
            lset classes $found $class
        }
    }
    set classes [lsort -command compare_classes $classes]
    foreach class $classes {
        set in_extraction [dict get $class extraction]
        set in_schematic [dict get $class schematic]
        if {$in_extraction != $in_schematic} {
            lappend differences "[dict get $class model]\
                W=[microns [dict get $class w]] L=[microns [dict get $class l]]:\
                $in_extraction in extraction, $in_schematic in schematic"
        }
    }
    return $differences
}

# Order of difference lines, by model, then width, then length
proc ::lagchar::netlist::compare_classes {a b} {
    set order [string compare [dict get $a model] [dict get $b model]]
    foreach key {w l} {
        if {$order == 0} {
            set order [expr {[dict get $a $key] < [dict get $b $key] ? -1
                : [dict get $a $key] > [dict get $b $key] ? 1 : 0}]
        }
    }
    return $order
}

proc ::lagchar::netlist::check_cell {cell netlist_path} {
    if {![file readable $netlist_path]} {
        ::lagchar::fail "netlist: cannot read $netlist_path"
    }
    set kit_path [::lagchar::kit_file spice]
    if {![file readable $kit_path]} {
        ::lagchar::fail "netlist: cannot read $kit_path"
    }
    set extracted [parse_subckt [::lagchar::read_text $netlist_path] $cell]
    set schematic [parse_subckt [::lagchar::read_text $kit_path] $cell]
    return [compare $extracted $schematic]
}

# Drive of one output

proc ::lagchar::netlist::device_type {cell device} {
    set model [string tolower [dict get $device model]]
    if {[string match *nfet* $model]} {
        return nfet
    } elseif {[string match *pfet* $model]} {
        return pfet
    }
    ::lagchar::fail "netlist: $cell: device [dict get $device name] is neither an nfet nor a pfet ($model)"
}

# Conductance in squares (W/L) between an output and its rail through the
# nfets (to VGND) or the pfets (to VPWR) that can conduct in one input
# state. A device whose gate is an input held at a level that turns it off
# is left out. Every other device counts as fully on, the related input's
# and those on internal nodes alike, so the figure can only overstate the
# drive. Series and parallel devices combine as resistors would.
proc ::lagchar::netlist::output_squares {parsed cell output kind state} {
    set rail [dict get {nfet VGND pfet VPWR} $kind]
    set ports [dict get $parsed ports]
    foreach port [list $output $rail] {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            ::lagchar::fail "netlist: $cell has no port $port"
        }
    }
    set output [string tolower $output]
    set rail [string tolower $rail]

    # conducting devices as branches between nodes
    set branches {}
    foreach device [dict get $parsed devices] {
        set type [device_type $cell $device]
        if {$type ne $kind} {
            continue
        }
        set gate [dict get $device g]
        set held ""
        dict for {pin value} $state {
            if {[string equal -nocase $pin $gate]} {
                set held $value
            }
        }
        if {$held ne "" && $held == ($kind eq "pfet")} {
            continue
        }
        set ends [list [string tolower [dict get $device d]] [string tolower [dict get $device s]]]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            lappend branches [list {*}$ends [expr {[dict get $device w] / [dict get $device l]}]]
        }
    }

    # nodal equations with the output at 1 and the rail at 0
    set inner {}
    foreach branch $branches {
        foreach node [lrange $branch 0 1] {
            if {$node ni [list $output $rail] && ![dict exists $inner $node]} {
                dict set inner $node [dict size $inner]
            }
        }
    }
    set size [dict size $inner]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach branch $branches {
        lassign $branch first second conductance
        foreach {here there} [list $first $second $second $first] {
            if {![dict exists $inner $here]} {
                continue
            }
            set row [dict get $inner $here]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $conductance}]
            if {[dict exists $inner $there]} {
                set column [dict get $inner $there]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
            } elseif {$there eq $output} {
                lset matrix $row $size [expr {[lindex $matrix $row $size] + $conductance}]
            }
        }
    }
    set voltages [solve $matrix $size]

    # current out of the output node
    set total 0.0
    foreach branch $branches {
        lassign $branch first second conductance
        foreach {here there} [list $first $second $second $first] {
            if {$here ne $output || $there eq $output} {
                continue
            }
            set voltage [expr {$there eq $rail ? 0.0 : [dict exists $inner $there]
                ? [lindex $voltages [dict get $inner $there]] : 0.0}]
            set total [expr {$total + $conductance * (1.0 - $voltage)}]
        }
    }
    return $total
}

# Gaussian elimination with partial pivoting on an augmented matrix. A node
# with no path to either end has a zero row, and is left at 0 V.
proc ::lagchar::netlist::solve {matrix size} {
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            continue
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0.0} {
                continue
            }
            for {set index $column} {$index <= $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] \
                    - $factor * [lindex $matrix $column $index]}]
            }
        }
    }
    set voltages {}
    for {set row 0} {$row < $size} {incr row} {
        set diagonal [lindex $matrix $row $row]
        lappend voltages [expr {abs($diagonal) < 1e-12 ? 0.0 : [lindex $matrix $row $size] / $diagonal}]
    }
    return $voltages
}

# Squares of the nfet and pfet networks on one output in one input state
proc ::lagchar::netlist::output_drive {text cell output {state {}}} {
    set parsed [parse_subckt $text $cell]
    set squares {}
    foreach kind {nfet pfet} {
        dict set squares $kind [output_squares $parsed $cell $output $kind $state]
    }
    if {[dict get $squares nfet] <= 0 && [dict get $squares pfet] <= 0} {
        ::lagchar::fail "netlist: $cell: nothing drives $output"
    }
    return $squares
}

# Pull-up network of one output

# Logic levels of the nodes of a static CMOS cell in one input state, found
# switch by switch: a node tied to VPWR through on pfets and not to VGND
# through on nfets is high, and the reverse low. A node with no such level
# (floating, or driven both ways) is left out of the result.
proc ::lagchar::netlist::node_levels {parsed cell state} {
    set levels [dict create vpwr 1 vgnd 0]
    dict for {pin value} $state {
        dict set levels [string tolower $pin] $value
    }
    set fixed [dict keys $levels]
    set switches {}
    foreach device [dict get $parsed devices] {
        set type [device_type $cell $device]
        lappend switches [list $type [string tolower [dict get $device g]] \
            [string tolower [dict get $device d]] [string tolower [dict get $device s]]]
    }

    # Each pass gives at least one more node a level, or ends
    for {set pass 0} {$pass <= [llength $switches]} {incr pass} {
        set reached {}
        foreach {type rail on} {pfet vpwr 0 nfet vgnd 1} {
            set found [dict create $rail 1]
            set frontier [list $rail]
            while {[llength $frontier]} {
                set next {}
                foreach node $frontier {
                    foreach switch $switches {
                        lassign $switch kind gate drain source
                        if {$kind ne $type || ![dict exists $levels $gate] || [dict get $levels $gate] != $on} {
                            continue
                        }
                        foreach {here there} [list $drain $source $source $drain] {
                            if {$here eq $node && ![dict exists $found $there] && $there ni $fixed} {
                                dict set found $there 1
                                lappend next $there
                            }
                        }
                    }
                }
                set frontier $next
            }
            dict set reached $type $found
        }
        set changed 0
        foreach node [lsort -unique [concat [dict keys [dict get $reached pfet]] [dict keys [dict get $reached nfet]]]] {
            set high [dict exists $reached pfet $node]
            if {$node in $fixed || $high == [dict exists $reached nfet $node]} {
                continue
            }
            if {![dict exists $levels $node]} {
                dict set levels $node $high
                set changed 1
            }
        }
        if {!$changed} {
            break
        }
    }
    return $levels
}

# Pfets on a conducting path from VPWR to one output in one input state, in
# netlist order. A path does not pass through another port. A pfet whose
# gate has no level counts as on, so the list can only overstate the
# pull-up, as output_squares does.
proc ::lagchar::netlist::pull_up_devices {parsed cell output state} {
    set ports [dict get $parsed ports]
    foreach port [list $output VPWR] {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            ::lagchar::fail "netlist: $cell has no port $port"
        }
    }
    set output [string tolower $output]
    set levels [node_levels $parsed $cell $state]

    # conducting pfets as branches
    set branches {}
    set order {}
    foreach device [dict get $parsed devices] {
        set name [dict get $device name]
        lappend order $name
        if {![string match *pfet* [string tolower [dict get $device model]]]} {
            continue
        }
        set gate [string tolower [dict get $device g]]
        if {[dict exists $levels $gate] && [dict get $levels $gate] == 1} {
            continue
        }
        set drain [string tolower [dict get $device d]]
        set source [string tolower [dict get $device s]]
        if {$drain ne $source} {
            lappend branches [list $name $drain $source]
        }
    }

    # every simple path from VPWR, depth first
    set blocked [lmap port $ports {string tolower $port}]
    set on_path {}
    set stack [list [list vpwr [list vpwr] {}]]
    while {[llength $stack]} {
        set stack [lassign $stack top]
        lassign $top node visited names
        foreach branch $branches {
            lassign $branch name drain source
            foreach {here there} [list $drain $source $source $drain] {
                if {$here ne $node || $there in $visited} {
                    continue
                }
                if {$there eq $output} {
                    foreach device [list {*}$names $name] {
                        dict set on_path $device 1
                    }
                } elseif {$there ni $blocked} {
                    lappend stack [list $there [list {*}$visited $there] [list {*}$names $name]]
                }
            }
        }
    }
    return [lmap name $order {expr {[dict exists $on_path $name] ? $name : [continue]}}]
}

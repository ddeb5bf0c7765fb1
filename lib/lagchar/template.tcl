# Liberty template reader. Table values are dropped, but for cell_body,
# which the off-grid check uses to read back a written library.

namespace eval ::lagchar::template {
    variable tokens {}
    variable places {}
    variable cursor 0
    variable text ""
    variable slice_start 0
    variable slice_end 0
    variable slice_label ""

    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    variable unit_fields {
        time_unit               time                {fs ps ns us ms s}
        voltage_unit            voltage             {uV mV V kV}
        current_unit            current             {pA nA uA mA A}
        leakage_power_unit      leakage_power       {fW pW nW uW mW W}
        pulling_resistance_unit pulling_resistance  {ohm kohm Mohm}
    }
    variable threshold_fields {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
}

proc ::lagchar::template::fail {field problem} {
    ::lagchar::fail "template: $field: $problem"
}

# Quote a value from the file for a one-line message
proc ::lagchar::template::shown {value} {
    set value [regsub -all {\s+} [string trim $value] " "]
    if {[string length $value] > 40} {
        set value "[string range $value 0 36]..."
    }
    return "\"$value\""
}

proc ::lagchar::template::is_number {value} {
    variable number_pattern
    return [regexp $number_pattern $value]
}

# Tokenizer

proc ::lagchar::template::tokenize {start end label} {
    variable tokens
    variable places
    variable cursor
    variable text
    variable slice_start
    variable slice_end
    variable slice_label
    variable token_pattern

    set slice [string range $text $start $end]
    set slice_start $start
    set slice_end $end
    set slice_label $label
    set tokens {}
    set places {}
    set cursor 0
    foreach pair [regexp -all -inline -indices $token_pattern $slice] {
        lassign $pair first last
        set token [string range $slice $first $last]
        if {$token eq "\\" || [string match {/\**} $token]} {
            continue
        }
        lappend tokens $token
        lappend places $first
    }
}

proc ::lagchar::template::line_of {offset} {
    variable text
    set before [string range $text 0 [expr {$offset - 1}]]
    return [expr {[string length $before] - [string length [string map {"\n" ""} $before]] + 1}]
}

proc ::lagchar::template::syntax_fail {problem {index ""}} {
    variable places
    variable cursor
    variable text
    variable slice_start
    variable slice_end
    variable slice_label
    if {$index eq ""} {
        set index $cursor
    }
    if {$index < [llength $places]} {
        set offset [expr {$slice_start + [lindex $places $index]}]
    } else {
        set offset [expr {$slice_start + [string length [string trimright [string range $text $slice_start $slice_end]]]}]
    }
    fail $slice_label "line [line_of $offset]: $problem"
}

# Parser
#
# Nodes are {s NAME VALUE} for simple attributes, {c NAME ARGS} for complex
# attributes and {g TYPE ARGS BODY} for groups. Names listed in drop are
# parsed and thrown away, which is how table values stay out of the result.

proc ::lagchar::template::is_word {token} {
    return [expr {$token ne "" && [string first [string index $token 0] "{}();:,\""] < 0}]
}

proc ::lagchar::template::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [regsub -all {\\\r?\n} [string range $token 1 end-1] ""]
    }
    return $token
}

proc ::lagchar::template::check_token {token} {
    switch -- $token {
        "\"" { syntax_fail "unterminated string" }
        "/"  { syntax_fail "unterminated comment" }
    }
}

proc ::lagchar::template::parse_body {closing drop {opened ""} {name ""}} {
    variable tokens
    variable cursor
    set count [llength $tokens]
    set body {}
    while {$cursor < $count} {
        set token [lindex $tokens $cursor]
        if {$token eq "\}"} {
            incr cursor
            if {$closing eq "open" && $cursor < $count} {
                syntax_fail "text after the end of the library"
            }
            return $body
        }
        set node [parse_statement $drop]
        if {$node ne ""} {
            lappend body $node
        }
    }
    if {$closing eq "group"} {
        syntax_fail "unbalanced braces, $name group not closed" $opened
    }
    return $body
}

proc ::lagchar::template::parse_statement {drop} {
    variable tokens
    variable cursor
    set count [llength $tokens]
    set start $cursor
    set name [lindex $tokens $cursor]
    check_token $name
    if {![is_word $name]} {
        syntax_fail "unexpected [shown $name]"
    }
    if {$cursor + 1 >= $count} {
        syntax_fail "$name ends the text"
    }
    incr cursor
    set mark [lindex $tokens $cursor]
    check_token $mark

    if {$mark eq ":"} {
        incr cursor
        set words {}
        while {$cursor < $count} {
            set token [lindex $tokens $cursor]
            check_token $token
            if {$token eq ";"} {
                break
            }
            if {$token in {"{" "}" ":"}} {
                syntax_fail "missing \";\" after $name" $start
            }
            lappend words [unquote $token]
            incr cursor
        }
        if {$cursor >= $count} {
            syntax_fail "missing \";\" after $name" $start
        }
        if {![llength $words]} {
            syntax_fail "$name has no value" $start
        }
        incr cursor
        if {$name in $drop} {
            return ""
        }
        return [list s $name [join $words " "]]
    }

    if {$mark ne "("} {
        syntax_fail "cannot read [shown "$name $mark"]" $start
    }
    incr cursor
    set arguments {}
    set expect_value 1
    while {1} {
        if {$cursor >= $count} {
            syntax_fail "unclosed \"(\" after $name" $start
        }
        set token [lindex $tokens $cursor]
        check_token $token
        incr cursor
        if {$token eq ")"} {
            break
        }
        if {$token eq ","} {
            if {$expect_value} {
                syntax_fail "empty argument in $name" $start
            }
            set expect_value 1
            continue
        }
        if {$token in {"{" "}" ";" ":" "("}} {
            syntax_fail "unexpected [shown $token] in the arguments of $name" [expr {$cursor - 1}]
        }
        lappend arguments [unquote $token]
        set expect_value 0
    }

    set token [lindex $tokens $cursor]
    if {$token eq "\{"} {
        incr cursor
        set body [parse_body group $drop $start $name]
        return [list g $name $arguments $body]
    }
    if {$token eq ";"} {
        incr cursor
    }
    if {$name in $drop} {
        return ""
    }
    return [list c $name $arguments]
}

# Body access

# Simple attributes of one group, with the names given twice kept aside so a
# reader can refuse a field the file contradicts
proc ::lagchar::template::simple_attributes {body} {
    set attributes {}
    set repeated {}
    foreach node $body {
        if {[lindex $node 0] ne "s"} {
            continue
        }
        lassign $node kind name value
        if {[dict exists $attributes $name] && [dict get $attributes $name] ne $value} {
            dict set repeated $name 1
        }
        dict set attributes $name $value
    }
    return [list $attributes $repeated]
}

proc ::lagchar::template::complex_arguments {body name} {
    set found {}
    foreach node $body {
        if {[lindex $node 0] eq "c" && [lindex $node 1] eq $name} {
            lappend found [lindex $node 2]
        }
    }
    return $found
}

proc ::lagchar::template::groups {body type} {
    set found {}
    foreach node $body {
        if {[lindex $node 0] eq "g" && [lindex $node 1] eq $type} {
            lappend found $node
        }
    }
    return $found
}

proc ::lagchar::template::field {attributes field {label ""}} {
    lassign $attributes values repeated
    if {$label eq ""} {
        set label $field
    }
    if {[dict exists $repeated $field]} {
        fail $label "given twice with different values"
    }
    if {![dict exists $values $field]} {
        fail $label "missing"
    }
    return [dict get $values $field]
}

proc ::lagchar::template::number_field {attributes field {label ""}} {
    if {$label eq ""} {
        set label $field
    }
    set value [field $attributes $field $label]
    if {![is_number $value]} {
        fail $label "cannot read [shown $value]"
    }
    return [expr {double($value)}]
}

# An index vector comes as one or more strings of numbers split by commas
proc ::lagchar::template::index_vector {arguments label} {
    set numbers [regexp -all -inline {[^,\s]+} [join $arguments " "]]
    if {![llength $numbers]} {
        fail $label "empty"
    }
    set previous ""
    foreach number $numbers {
        if {![is_number $number]} {
            fail $label "cannot read [shown $number]"
        }
        if {$previous ne "" && $number <= $previous} {
            fail $label "not increasing at $number after $previous"
        }
        set previous $number
    }
    return $numbers
}

proc ::lagchar::template::one_index {body name label} {
    set found [complex_arguments $body $name]
    if {[llength $found] > 1} {
        fail $label "given twice"
    }
    if {![llength $found]} {
        return ""
    }
    return [index_vector [lindex $found 0] $label]
}

# Header

proc ::lagchar::template::read_units {attributes body} {
    variable unit_fields
    set units {}
    foreach {field key suffixes} $unit_fields {
        set value [field $attributes $field]
        if {![regexp {^(1|10|100)(?:\.0*)?([A-Za-z]+)$} $value -> scale suffix]
                || $suffix ni $suffixes} {
            fail $field "cannot read [shown $value]"
        }
        dict set units $key $value
    }

    set found [complex_arguments $body capacitive_load_unit]
    if {![llength $found]} {
        fail capacitive_load_unit "missing"
    }
    if {[llength $found] > 1} {
        fail capacitive_load_unit "given twice"
    }
    set arguments [lindex $found 0]
    lassign $arguments scale suffix
    if {[llength $arguments] != 2 || ![is_number $scale] || $scale <= 0
            || $suffix ni {ff pf}} {
        fail capacitive_load_unit "cannot read [shown [join $arguments ", "]]"
    }
    dict set units capacitive_load [list [expr {double($scale)}] $suffix]
    return $units
}

proc ::lagchar::template::read_thresholds {attributes} {
    variable threshold_fields
    set thresholds {}
    foreach field $threshold_fields {
        set value [number_field $attributes $field]
        if {$value < 0.0 || $value > 100.0} {
            fail $field "$value is not a percentage"
        }
        dict set thresholds $field $value
    }
    foreach edge {rise fall} {
        set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
        set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            fail slew_lower_threshold_pct_$edge "$lower is not below the upper threshold $upper"
        }
    }
    return $thresholds
}

proc ::lagchar::template::read_driver_waveform {body} {
    set found [groups $body normalized_driver_waveform]
    if {![llength $found]} {
        fail normalized_driver_waveform "missing"
    }
    if {[llength $found] > 1} {
        fail normalized_driver_waveform "more than one group, we read only one"
    }
    lassign [lindex $found 0] kind type arguments group_body
    set label normalized_driver_waveform

    set index_1 [one_index $group_body index_1 "$label index_1"]
    set index_2 [one_index $group_body index_2 "$label index_2"]
    foreach name {index_1 index_2} {
        if {[set $name] eq ""} {
            fail "$label $name" "missing"
        }
    }

    set found [complex_arguments $group_body values]
    if {[llength $found] != 1} {
        fail "$label values" [expr {[llength $found] ? "given twice" : "missing"}]
    }
    set rows {}
    foreach row [lindex $found 0] {
        set numbers [regexp -all -inline {[^,\s]+} $row]
        foreach number $numbers {
            if {![is_number $number]} {
                fail "$label values" "cannot read [shown $number]"
            }
        }
        if {[llength $numbers] != [llength $index_2]} {
            fail "$label values" "row of [llength $numbers] against [llength $index_2] in index_2"
        }
        lappend rows $numbers
    }
    if {[llength $rows] != [llength $index_1]} {
        fail "$label values" "[llength $rows] rows against [llength $index_1] in index_1"
    }

    lassign [simple_attributes $group_body] values
    set waveform_name [expr {[dict exists $values driver_waveform_name]
        ? [dict get $values driver_waveform_name] : ""}]
    return [dict create name [lindex $arguments 0] waveform_name $waveform_name \
        index_1 $index_1 index_2 $index_2 values $rows]
}

proc ::lagchar::template::read_table_templates {body} {
    set templates {}
    foreach group [groups $body lu_table_template] {
        lassign $group kind type arguments group_body
        set name [lindex $arguments 0]
        if {$name eq ""} {
            fail lu_table_template "group without a name"
        }
        if {[dict exists $templates $name]} {
            fail "lu_table_template $name" "given twice"
        }
        lassign [simple_attributes $group_body] values
        set entry {}
        foreach axis {1 2 3} {
            if {[dict exists $values variable_$axis]} {
                dict set entry variable_$axis [dict get $values variable_$axis]
            }
        }
        foreach axis {1 2 3} {
            set index [one_index $group_body index_$axis "lu_table_template $name index_$axis"]
            if {$index ne ""} {
                dict set entry index_$axis $index
            }
        }
        dict set templates $name $entry
    }
    return $templates
}

proc ::lagchar::template::read_operating_conditions {attributes body} {
    set name [field $attributes default_operating_conditions]
    if {$name eq ""} {
        fail default_operating_conditions "empty"
    }
    set chosen {}
    foreach group [groups $body operating_conditions] {
        if {[lindex $group 2 0] eq $name} {
            lappend chosen $group
        }
    }
    set label "operating_conditions $name"
    if {![llength $chosen]} {
        fail $label "missing"
    }
    if {[llength $chosen] > 1} {
        fail $label "given twice"
    }
    set group_attributes [simple_attributes [lindex $chosen 0 3]]
    set conditions [dict create name $name]
    foreach field {voltage process temperature} {
        dict set conditions $field [number_field $group_attributes $field "$label $field"]
    }
    if {[dict get $conditions voltage] <= 0.0} {
        fail "$label voltage" "[dict get $conditions voltage] is not above zero"
    }
    lassign $group_attributes values
    if {[dict exists $values tree_type]} {
        dict set conditions tree_type [dict get $values tree_type]
    }
    return $conditions
}

# Library name, simple attributes and parsed body of the header, the text
# up to the first cell
proc ::lagchar::template::header_body {} {
    variable text
    variable tokens
    variable cursor

    set first [first_cell]
    tokenize 0 [expr {$first < 0 ? [string length $text] - 1 : $first - 1}] header
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "("} {
        syntax_fail "file does not start with a library group" 0
    }
    incr cursor
    set node [parse_statement_head library]
    set body [parse_body open {}]
    return [list [lindex $node 0] [simple_attributes $body] $body]
}

proc ::lagchar::template::read_header {} {
    lassign [header_body] library attributes body
    set header [dict create library $library]
    dict set header units [read_units $attributes $body]
    dict set header thresholds [read_thresholds $attributes]

    set derate [number_field $attributes slew_derate_from_library]
    if {$derate <= 0.0 || $derate > 1.0} {
        fail slew_derate_from_library "$derate is outside 0 to 1"
    }
    dict set header slew_derate_from_library $derate

    dict set header driver_waveform [read_driver_waveform $body]
    dict set header lu_table_templates [read_table_templates $body]
    set conditions [read_operating_conditions $attributes $body]
    dict set header operating_conditions $conditions
    dict set header default_operating_conditions [dict get $conditions name]

    set nominal {}
    foreach field {process temperature voltage} {
        dict set nominal $field [number_field $attributes nom_$field]
    }
    dict set header nom $nominal

    set voltages {}
    foreach arguments [complex_arguments $body voltage_map] {
        lassign $arguments name value
        if {[llength $arguments] != 2 || ![is_number $value]} {
            fail voltage_map "cannot read [shown [join $arguments ", "]]"
        }
        if {[dict exists $voltages $name]} {
            fail "voltage_map $name" "given twice"
        }
        dict set voltages $name $value
    }
    dict set header voltage_map $voltages
    return $header
}

# The library group head "library (NAME) {" is read here because its body is
# cut off at the first cell and has no closing brace to parse.
proc ::lagchar::template::parse_statement_head {name} {
    variable tokens
    variable cursor
    set arguments {}
    incr cursor
    while {[lindex $tokens $cursor] ni {")" ""}} {
        set token [lindex $tokens $cursor]
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
        incr cursor
    }
    if {[lindex $tokens $cursor] ne ")" || [lindex $tokens [expr {$cursor + 1}]] ne "\{"} {
        syntax_fail "cannot read the $name group head"
    }
    incr cursor 2
    if {[llength $arguments] != 1} {
        syntax_fail "$name group needs one name"
    }
    return $arguments
}

# Cell location

proc ::lagchar::template::group_end {open} {
    variable text
    set depth 1
    set next_open [string first "\{" $text [expr {$open + 1}]]
    set next_close [string first "\}" $text [expr {$open + 1}]]
    while {$next_close >= 0} {
        if {$next_open >= 0 && $next_open < $next_close} {
            incr depth
            set next_open [string first "\{" $text [expr {$next_open + 1}]]
        } else {
            incr depth -1
            if {$depth == 0} {
                return $next_close
            }
            set next_close [string first "\}" $text [expr {$next_close + 1}]]
        }
    }
    return -1
}

# Start of "cell (NAME) {" at or after from, and the offset of its brace
proc ::lagchar::template::find_cell {name from} {
    variable text
    while {[set hit [string first $name $text $from]] >= 0} {
        set from [expr {$hit + 1}]
        set window_start [expr {max(0, $hit - 40)}]
        set before [string range $text $window_start [expr {$hit - 1}]]
        set head_pattern {[\s;{}]cell\s*\(\s*"?$}
        if {$window_start == 0} {
            set head_pattern {(?:^|[\s;{}])cell\s*\(\s*"?$}
        }
        if {![regexp $head_pattern $before head]} {
            continue
        }
        set after [string range $text [expr {$hit + [string length $name]}] [expr {$hit + [string length $name] + 40}]]
        if {![regexp -indices {^"?\s*\)\s*\{} $after brace]} {
            continue
        }
        set start [expr {$hit - [string length $head] + ([string index $head 0] ne "c")}]
        set open [expr {$hit + [string length $name] + [lindex $brace 1]}]
        return [list $start $open]
    }
    return {}
}

proc ::lagchar::template::first_cell {} {
    variable text
    if {[regexp -indices {(?:^|[\s;{}])cell\s*\(} $text match]} {
        set start [lindex $match 0]
        if {[string index $text $start] ne "c"} {
            incr start
        }
        return $start
    }
    return -1
}

# Cells

# Body of the one group of a cell in the text, with the named attributes
# dropped
proc ::lagchar::template::cell_group_body {name drop} {
    variable tokens
    variable cursor

    set label "cell $name"
    set place [find_cell $name 0]
    if {![llength $place]} {
        fail $label "missing"
    }
    lassign $place start open
    set end [group_end $open]
    if {$end < 0} {
        fail $label "unbalanced braces, group not closed"
    }
    if {[llength [find_cell $name [expr {$end + 1}]]]} {
        fail $label "given twice"
    }

    tokenize $start $end $label
    set cursor 0
    set node [parse_statement $drop]
    if {$cursor != [llength $tokens]} {
        syntax_fail "unbalanced braces, group ends early"
    }
    return [lindex $node 3]
}

proc ::lagchar::template::read_cell {name header} {
    set label "cell $name"
    set body [cell_group_body $name {values}]

    set attributes [simple_attributes $body]
    set area [number_field $attributes area "$label area"]
    set cell [dict create area $area \
        cell_footprint [field $attributes cell_footprint "$label cell_footprint"]]

    set voltages [dict get $header voltage_map]
    set pg_pins {}
    foreach group [groups $body pg_pin] {
        lassign $group kind type arguments group_body
        set pin [lindex $arguments 0]
        set pin_label "$label pg_pin $pin"
        set pin_attributes [simple_attributes $group_body]
        set entry [dict create \
            pg_type [field $pin_attributes pg_type "$pin_label pg_type"] \
            voltage_name [field $pin_attributes voltage_name "$pin_label voltage_name"]]
        if {![dict exists $voltages [dict get $entry voltage_name]]} {
            fail "$pin_label voltage_name" "[dict get $entry voltage_name] is not in voltage_map"
        }
        lassign $pin_attributes values
        foreach optional {related_bias_pin physical_connection} {
            if {[dict exists $values $optional]} {
                dict set entry $optional [dict get $values $optional]
            }
        }
        dict set pg_pins $pin $entry
    }
    dict set cell pg_pins $pg_pins

    if {[llength [groups $body cell]]} {
        fail $label "holds another cell group, a closing brace is missing"
    }
    foreach type {bus bundle} {
        if {[llength [groups $body $type]]} {
            fail $label "has $type groups, which we do not read"
        }
    }

    set pins {}
    set pin_order {}
    set timing_groups {}
    foreach group [groups $body pin] {
        lassign $group kind type arguments group_body
        foreach pin $arguments {
            set pin_label "$label pin $pin"
            if {[dict exists $pins $pin]} {
                fail $pin_label "given twice"
            }
            set pin_attributes [simple_attributes $group_body]
            set direction [field $pin_attributes direction "$pin_label direction"]
            if {$direction ni {input output inout internal}} {
                fail "$pin_label direction" "cannot read [shown $direction]"
            }
            set entry [dict create direction $direction]
            lassign $pin_attributes values
            if {$direction eq "output"} {
                if {![dict exists $values function] && [dict exists $values state_function]} {
                    fail "$pin_label function" "missing, the pin has only a state_function"
                }
                dict set entry function [field $pin_attributes function "$pin_label function"]
            } elseif {[dict exists $values function]} {
                dict set entry function [dict get $values function]
            }
            if {[dict exists $values three_state]} {
                dict set entry three_state [dict get $values three_state]
            }
            dict set pins $pin $entry
            if {$direction ne "internal"} {
                lappend pin_order $pin
            }
            if {$direction in {output inout}} {
                foreach timing [groups $group_body timing] {
                    lappend timing_groups $pin [lindex $timing 3]
                }
            }
        }
    }
    if {![llength $pin_order]} {
        fail $label "no pins"
    }
    dict set cell pins $pins
    dict set cell pin_order $pin_order
    dict set cell grids [read_grids $label $pins $timing_groups [dict get $header lu_table_templates]]
    return $cell
}

# Two timing groups may give the same key, for example arcs from one pin that
# differ by when or timing_sense. We then lengthen both keys by the timing
# sense and then by the when condition instead of letting one replace the other.
proc ::lagchar::template::read_grids {label pins timing_groups templates} {
    set entries {}
    foreach {output timing_body} $timing_groups {
        set timing_attributes [simple_attributes $timing_body]
        lassign $timing_attributes values
        set timing_label "$label pin $output timing"
        set related_pins [regexp -all -inline {\S+} [field $timing_attributes related_pin "$timing_label related_pin"]]
        set timing_type [expr {[dict exists $values timing_type] ? [dict get $values timing_type] : "combinational"}]
        set sense [expr {[dict exists $values timing_sense] ? [dict get $values timing_sense] : ""}]
        set when [expr {[dict exists $values when] ? [dict get $values when] : ""}]
        if {![llength $related_pins]} {
            fail "$timing_label related_pin" "empty"
        }
        foreach related $related_pins {
            if {![dict exists $pins $related]} {
                fail "$timing_label related_pin" "$related is not a pin of the cell"
            }
            foreach table $timing_body {
                if {[lindex $table 0] ne "g"} {
                    continue
                }
                lassign $table kind table_kind arguments table_body
                set table_label "$timing_label $related $timing_type $table_kind"
                lappend entries [list $output $related $timing_type $table_kind] $sense $when \
                    [read_table $table_label $arguments $table_body $templates]
            }
        }
    }

    set counts {}
    foreach {key sense when grid} $entries {
        dict incr counts $key
        dict incr counts [list {*}$key $sense]
    }
    set grids {}
    foreach {key sense when grid} $entries {
        if {[dict get $counts $key] > 1} {
            lappend key $sense
            if {[dict get $counts $key] > 1} {
                lappend key $when
            }
        }
        if {[dict exists $grids $key]} {
            fail $label "two timing groups share [shown $key]"
        }
        dict set grids $key $grid
    }
    return $grids
}

proc ::lagchar::template::read_table {label arguments body templates} {
    set template [lindex $arguments 0]
    if {$template eq ""} {
        fail $label "no template"
    }
    set grid [dict create template $template]
    if {$template ne "scalar" && ![dict exists $templates $template]} {
        fail $label "template $template is not a lu_table_template"
    }
    foreach axis {1 2 3} {
        set index [one_index $body index_$axis "$label index_$axis"]
        if {$index eq "" && $template ne "scalar"
                && [dict exists $templates $template index_$axis]} {
            set index [dict get $templates $template index_$axis]
        }
        if {$axis < 3 || $index ne ""} {
            dict set grid index_$axis $index
        }
    }
    return $grid
}

# Entry points

proc ::lagchar::template::read {liberty_path cells} {
    variable text
    if {![file isfile $liberty_path]} {
        fail liberty "$liberty_path is not a file"
    }
    set text [::lagchar::read_text $liberty_path]

    try {
        set opens [expr {[string length $text] - [string length [string map {"\{" ""} $text]]}]
        set closes [expr {[string length $text] - [string length [string map {"\}" ""} $text]]}]
        if {$opens != $closes} {
            fail braces "unbalanced, $opens \"\{\" against $closes \"\}\""
        }

        set result [read_header]

        set cell_facts {}
        foreach name $cells {
            if {[dict exists $cell_facts $name]} {
                continue
            }
            dict set cell_facts $name [read_cell $name $result]
        }
        dict set result cells $cell_facts
    } finally {
        set text ""
        variable tokens {}
        variable places {}
    }
    return $result
}

# Units of a Liberty file, from its header alone
proc ::lagchar::template::units {liberty_path} {
    variable text
    if {![file isfile $liberty_path]} {
        fail liberty "$liberty_path is not a file"
    }
    set text [::lagchar::read_text $liberty_path]
    try {
        lassign [header_body] library attributes body
        return [read_units $attributes $body]
    } finally {
        set text ""
        variable tokens {}
        variable places {}
    }
}

# Parsed body of one cell, table values kept
proc ::lagchar::template::cell_body {liberty_path cell} {
    variable text
    if {![file isfile $liberty_path]} {
        fail liberty "$liberty_path is not a file"
    }
    set text [::lagchar::read_text $liberty_path]
    try {
        set body [cell_group_body $cell {}]
    } finally {
        set text ""
        variable tokens {}
        variable places {}
    }
    return $body
}

# Extra words name the timing_sense, then the when condition, for the keys
# that read_grids had to lengthen
proc ::lagchar::template::grid {template cell output related timing_type kind args} {
    set key [list $output $related $timing_type $kind {*}$args]
    if {![dict exists $template cells $cell]} {
        fail "cell $cell" "not read"
    }
    set grids [dict get $template cells $cell grids]
    if {![dict exists $grids $key]} {
        set longer [llength [dict keys $grids [list {*}$key *]]]
        if {$longer} {
            fail "cell $cell" "$longer $kind tables for $output from $related ($timing_type), name the timing_sense"
        }
        fail "cell $cell" "no $kind table for $output from $related ($timing_type)"
    }
    set entry [dict get $grids $key]
    return [list [dict get $entry index_1] [dict get $entry index_2]]
}

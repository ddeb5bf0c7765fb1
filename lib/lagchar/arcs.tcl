# Timing arcs from Liberty output functions
namespace eval ::lagchar::arcs {
    variable table_pairs {cell_rise rise_transition cell_fall fall_transition}
}

# Boolean expressions

# The tree is a nested list such as {or {var A} {not {const 0}}}, with node
# kinds const, var, not, and, xor and or. Binary operators group to the left.
proc ::lagchar::arcs::parse {expression} {
    set tokens [tokenize $expression]
    if {[llength $tokens] == 1} {
        parse_error $expression "empty"
    }
    set state [dict create expression $expression tokens $tokens position 0]
    set tree [parse_or state]
    if {[lindex [peek state] 0] ne "end"} {
        parse_error $expression "unbalanced parenthesis"
    }
    return $tree
}

proc ::lagchar::arcs::parse_error {expression reason} {
    ::lagchar::fail "arcs: cannot parse function \"$expression\": $reason"
}

proc ::lagchar::arcs::tokenize {expression} {
    set tokens {}
    set length [string length $expression]
    set index 0
    while {$index < $length} {
        set char [string index $expression $index]
        if {[string is space $char]} {
            incr index
            continue
        }
        if {[regexp -start $index {\A[A-Za-z0-9_]+} $expression word]} {
            if {$word in {0 1}} {
                lappend tokens [list const $word]
            } elseif {[string is digit [string index $word 0]]} {
                parse_error $expression "bad name \"$word\""
            } else {
                lappend tokens [list name $word]
            }
            incr index [string length $word]
            continue
        }
        switch -- $char {
            !       { lappend tokens [list not $char] }
            '       { lappend tokens [list postfix_not $char] }
            & - *   { lappend tokens [list and $char] }
            | - +   { lappend tokens [list or $char] }
            ^       { lappend tokens [list xor $char] }
            (       { lappend tokens [list open $char] }
            )       { lappend tokens [list close $char] }
            default { parse_error $expression "unknown character \"$char\"" }
        }
        incr index
    }
    lappend tokens [list end ""]
    return $tokens
}

proc ::lagchar::arcs::peek {state_name} {
    upvar 1 $state_name state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

proc ::lagchar::arcs::take {state_name} {
    upvar 1 $state_name state
    set token [lindex [dict get $state tokens] [dict get $state position]]
    dict incr state position
    return $token
}

proc ::lagchar::arcs::parse_or {state_name} {
    upvar 1 $state_name state
    set tree [parse_xor state]
    while {[lindex [peek state] 0] eq "or"} {
        take state
        set tree [list or $tree [parse_xor state]]
    }
    return $tree
}

proc ::lagchar::arcs::parse_xor {state_name} {
    upvar 1 $state_name state
    set tree [parse_and state]
    while {[lindex [peek state] 0] eq "xor"} {
        take state
        set tree [list xor $tree [parse_and state]]
    }
    return $tree
}

# A space between two operands is an AND in Liberty, so any token that can
# start an operand also continues the product.
proc ::lagchar::arcs::parse_and {state_name} {
    upvar 1 $state_name state
    set tree [parse_unary state]
    while 1 {
        set kind [lindex [peek state] 0]
        if {$kind eq "and"} {
            take state
        } elseif {$kind ni {name const open not}} {
            break
        }
        set tree [list and $tree [parse_unary state]]
    }
    return $tree
}

proc ::lagchar::arcs::parse_unary {state_name} {
    upvar 1 $state_name state
    if {[lindex [peek state] 0] eq "not"} {
        take state
        return [list not [parse_unary state]]
    }
    set tree [parse_primary state]
    while {[lindex [peek state] 0] eq "postfix_not"} {
        take state
        set tree [list not $tree]
    }
    return $tree
}

proc ::lagchar::arcs::parse_primary {state_name} {
    upvar 1 $state_name state
    set expression [dict get $state expression]
    set position [dict get $state position]
    lassign [take state] kind text
    switch -- $kind {
        name  { return [list var $text] }
        const { return [list const $text] }
        open {
            set tree [parse_or state]
            if {[lindex [take state] 0] ne "close"} {
                parse_error $expression "unbalanced parenthesis"
            }
            return $tree
        }
        end {
            set previous [lindex [dict get $state tokens] $position-1 1]
            parse_error $expression "missing operand after \"$previous\""
        }
        default {
            parse_error $expression "unexpected \"$text\""
        }
    }
}

proc ::lagchar::arcs::inputs {tree} {
    switch -- [lindex $tree 0] {
        const { return {} }
        var   { return [list [lindex $tree 1]] }
        not   { return [inputs [lindex $tree 1]] }
        and - or - xor {
            return [lsort -unique [concat \
                [inputs [lindex $tree 1]] [inputs [lindex $tree 2]]]]
        }
        default { ::lagchar::fail "arcs: bad expression tree \"$tree\"" }
    }
}

# Both sides of a binary operator are evaluated, so a pin missing from the
# assignment fails even where the other side would decide the result.
proc ::lagchar::arcs::evaluate {tree assignment} {
    switch -- [lindex $tree 0] {
        const { return [lindex $tree 1] }
        var {
            set name [lindex $tree 1]
            if {![dict exists $assignment $name]} {
                ::lagchar::fail "arcs: no value for $name"
            }
            set value [dict get $assignment $name]
            if {$value ni {0 1}} {
                ::lagchar::fail "arcs: value of $name is \"$value\", not 0 or 1"
            }
            return $value
        }
        not {
            return [expr {![evaluate [lindex $tree 1] $assignment]}]
        }
        and - or - xor {
            set left [evaluate [lindex $tree 1] $assignment]
            set right [evaluate [lindex $tree 2] $assignment]
            switch -- [lindex $tree 0] {
                and { return [expr {$left & $right}] }
                or  { return [expr {$left | $right}] }
                xor { return [expr {$left ^ $right}] }
            }
        }
        default { ::lagchar::fail "arcs: bad expression tree \"$tree\"" }
    }
}

# Arc list

proc ::lagchar::arcs::enumerate {cell pins} {
    set input_pins {}
    set outputs {}
    dict for {pin info} $pins {
        if {![dict exists $info direction]} {
            ::lagchar::fail "arcs: $cell $pin: pin has no direction"
        }
        switch -- [dict get $info direction] {
            input  { lappend input_pins $pin }
            output { lappend outputs $pin }
            default {
                ::lagchar::fail "arcs: $cell $pin: direction\
                    \"[dict get $info direction]\" is not input or output"
            }
        }
    }

    set arcs {}
    set ids {}
    foreach output [lsort $outputs] {
        set info [dict get $pins $output]
        if {![regexp {^[A-Za-z0-9_]+$} $output]} {
            ::lagchar::fail "arcs: $cell $output: pin name is not safe in a file name"
        }
        if {[dict exists $info three_state]
                && [string trim [dict get $info three_state]] ne ""} {
            ::lagchar::fail "arcs: $cell $output: three-state outputs are not built yet"
        }
        if {![dict exists $info function]} {
            ::lagchar::fail "arcs: $cell $output: output has no function"
        }
        set tree [parse [dict get $info function]]
        set used [inputs $tree]
        foreach name $used {
            if {$name ni $input_pins} {
                ::lagchar::fail "arcs: $cell $output: function uses $name,\
                    which is not an input of the cell"
            }
        }

        foreach related $used {
            set others [lsearch -all -inline -exact -not $used $related]
            set count [llength $others]

            # Side states count up with the first pin as the high bit
            for {set code 0} {$code < (1 << $count)} {incr code} {
                set side {}
                set bit [expr {$count - 1}]
                foreach pin $others {
                    dict set side $pin [expr {($code >> $bit) & 1}]
                    incr bit -1
                }
                set low [evaluate $tree [dict replace $side $related 0]]
                set high [evaluate $tree [dict replace $side $related 1]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high < $low ? "negative_unate" : "positive_unate"}]

                set literals {}
                set conditions {}
                set id_parts [list $output $related]
                dict for {pin value} $side {
                    lappend literals [expr {$value ? $pin : "!$pin"}]
                    lappend conditions "$pin == 1'b$value"
                    lappend id_parts $pin$value
                }
                set id [join $id_parts _]
                if {$id in $ids} {
                    ::lagchar::fail "arcs: $cell: two arcs share the id $id"
                }
                lappend ids $id

                lappend arcs [dict create cell $cell output $output \
                    related $related sense $sense timing_type combinational \
                    side $side when [join $literals &] \
                    sdf_cond [join $conditions " && "] id $id]
            }
        }
    }
    return $arcs
}

# Timing groups

# A pair with one side state for a sense gets a single group without a
# when, since a when group identical to its default adds nothing.
proc ::lagchar::arcs::groups {arcs} {
    set buckets [dict create]
    foreach arc $arcs {
        set key [list [dict get $arc output] [dict get $arc related] \
            [dict get $arc sense] [dict get $arc timing_type]]
        dict lappend buckets $key $arc
    }

    # lsort is stable, so sorting from the last field up gives the full order
    set keys [dict keys $buckets]
    foreach field {3 2 1 0} {
        set keys [lsort -index $field $keys]
    }

    set result {}
    foreach key $keys {
        lassign $key output related sense timing_type
        set members [dict get $buckets $key]
        set base [dict create output $output related $related sense $sense \
            timing_type $timing_type]
        if {[llength $members] == 1} {
            lappend result [dict merge $base [dict create kind single \
                arc_ids [list [dict get [lindex $members 0] id]] \
                when "" sdf_cond ""]]
            continue
        }
        set all_ids {}
        foreach arc $members {
            lappend all_ids [dict get $arc id]
            lappend result [dict merge $base [dict create kind when \
                arc_ids [list [dict get $arc id]] \
                when [dict get $arc when] sdf_cond [dict get $arc sdf_cond]]]
        }
        lappend result [dict merge $base [dict create kind default \
            arc_ids $all_ids when "" sdf_cond ""]]
    }
    return $result
}

# Default arc tables

proc ::lagchar::arcs::table_shape {table label} {
    set rows [llength $table]
    if {$rows == 0} {
        ::lagchar::fail "arcs: $label is empty"
    }
    set columns [llength [lindex $table 0]]
    foreach row $table {
        if {[llength $row] != $columns || $columns == 0} {
            ::lagchar::fail "arcs: $label has rows of different lengths"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                ::lagchar::fail "arcs: $label holds \"$value\", which is not a number"
            }
        }
    }
    return [list $rows $columns]
}

# At each point the default takes the slowest side state, and the output
# transition comes from that same state so the pair stays consistent.
proc ::lagchar::arcs::merge_default {tables} {
    variable table_pairs
    if {[llength $tables] == 0} {
        ::lagchar::fail "arcs: no side state tables to merge"
    }

    # Kinds and shapes
    set kinds [lsort [dict keys [lindex $tables 0]]]
    foreach kind $kinds {
        if {$kind ni $table_pairs} {
            ::lagchar::fail "arcs: unknown table kind \"$kind\""
        }
    }
    set shapes [dict create]
    set index 0
    foreach table $tables {
        set these [lsort [dict keys $table]]
        if {$these ne $kinds} {
            ::lagchar::fail "arcs: side state $index has tables {$these},\
                side state 0 has {$kinds}"
        }
        foreach kind $kinds {
            set shape [table_shape [dict get $table $kind] "side state $index $kind"]
            if {![dict exists $shapes $kind]} {
                dict set shapes $kind $shape
            } elseif {[dict get $shapes $kind] ne $shape} {
                ::lagchar::fail "arcs: side state $index $kind is\
                    [join $shape x], side state 0 is\
                    [join [dict get $shapes $kind] x]"
            }
        }
        incr index
    }

    set merged [dict create]
    foreach {delay transition} $table_pairs {
        set has_delay [expr {$delay in $kinds}]
        set has_transition [expr {$transition in $kinds}]
        if {$has_transition && !$has_delay} {
            ::lagchar::fail "arcs: $transition has no $delay to follow"
        }
        if {!$has_delay} {
            continue
        }
        lassign [dict get $shapes $delay] rows columns
        if {$has_transition && [dict get $shapes $transition] ne [list $rows $columns]} {
            ::lagchar::fail "arcs: $transition is\
                [join [dict get $shapes $transition] x], $delay is ${rows}x$columns"
        }

        set delay_rows {}
        set transition_rows {}
        for {set row 0} {$row < $rows} {incr row} {
            set delay_row {}
            set transition_row {}
            for {set column 0} {$column < $columns} {incr column} {

                # Strict comparison keeps the first state on a tie
                set slowest -1
                set index 0
                foreach table $tables {
                    set value [lindex [dict get $table $delay] $row $column]
                    if {$slowest < 0 || $value > $largest} {
                        set slowest $index
                        set largest $value
                    }
                    incr index
                }
                lappend delay_row $largest
                if {$has_transition} {
                    lappend transition_row [lindex \
                        [dict get [lindex $tables $slowest] $transition] $row $column]
                }
            }
            lappend delay_rows $delay_row
            lappend transition_rows $transition_row
        }
        dict set merged $delay $delay_rows
        if {$has_transition} {
            dict set merged $transition $transition_rows
        }
    }
    return $merged
}

# Timing arcs from Liberty output functions
namespace eval ::lagchar::arcs {
    variable table_pairs {cell_rise rise_transition cell_fall fall_transition}
    variable timing_types {combinational three_state_disable three_state_enable}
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

# Every assignment of the pins, counted up with the first pin as the high bit
proc ::lagchar::arcs::assignments {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set assignment $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend result $assignment
    }
    return $result
}

proc ::lagchar::arcs::check_inputs {cell output what names input_pins} {
    foreach name $names {
        if {$name ni $input_pins} {
            ::lagchar::fail "arcs: $cell $output: $what uses $name,\
                which is not an input of the cell"
        }
    }
}

# Decks read the pins to hold from levels, which repeats side
proc ::lagchar::arcs::arc {cell output related sense timing_type side edge label} {
    set literals {}
    set conditions {}
    set id_parts [list $output $related {*}$label]
    dict for {pin value} $side {
        lappend literals [expr {$value ? $pin : "!$pin"}]
        lappend conditions "$pin == 1'b$value"
        lappend id_parts $pin$value
    }
    return [dict create cell $cell output $output related $related \
        sense $sense timing_type $timing_type side $side \
        when [join $literals &] sdf_cond [join $conditions " && "] \
        id [join $id_parts _] edge $edge levels $side]
}

# A plain output passes the condition {const 0}. On a three-state output the
# side states also hold the condition's pins, kept where the output is driven.
proc ::lagchar::arcs::combinational_arcs {cell output function condition} {
    set used [inputs $function]
    set controls [inputs $condition]
    set arcs {}
    foreach related $used {
        set others [lsort [concat \
            [lsearch -all -inline -exact -not $used $related] $controls]]
        foreach side [assignments $others] {
            if {[evaluate $condition $side]} {
                continue
            }
            set low [evaluate $function [dict replace $side $related 0]]
            set high [evaluate $function [dict replace $side $related 1]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high < $low ? "negative_unate" : "positive_unate"}]
            lappend arcs [arc $cell $output $related $sense combinational \
                $side both {}]
        }
    }
    return $arcs
}

# Liberty files the 0->Z disable under rise and 1->Z under fall, so the
# disable edge is the opposite of the level the output held.
proc ::lagchar::arcs::three_state_arcs {cell output function condition} {
    set used [inputs $function]
    set controls [inputs $condition]
    set arcs {}
    foreach related $controls {
        set others [lsort [concat \
            [lsearch -all -inline -exact -not $controls $related] $used]]
        set enables {}
        set disables {}
        foreach side [assignments $others] {
            set low [evaluate $condition [dict replace $side $related 0]]
            set high [evaluate $condition [dict replace $side $related 1]]
            if {$low == $high} {
                continue
            }

            # Enabling edge drives the condition false
            if {$low} {
                set enable_sense positive_unate
                set disable_sense negative_unate
                set enable_start 0
            } else {
                set enable_sense negative_unate
                set disable_sense positive_unate
                set enable_start 1
            }
            set enable_end [expr {!$enable_start}]

            set driven [evaluate $function $side]
            set enable [arc $cell $output $related $enable_sense \
                three_state_enable $side [expr {$driven ? "rise" : "fall"}] enable]
            dict set enable start $enable_start
            dict set enable end $enable_end
            lappend enables $enable

            set disable [arc $cell $output $related $disable_sense \
                three_state_disable $side [expr {$driven ? "fall" : "rise"}] disable]
            dict set disable start $enable_end
            dict set disable end $enable_start
            lappend disables $disable
        }
        lappend arcs {*}$enables {*}$disables
    }
    return $arcs
}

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
    foreach output [lsort $outputs] {
        set info [dict get $pins $output]
        if {![regexp {^[A-Za-z0-9_]+$} $output]} {
            ::lagchar::fail "arcs: $cell $output: pin name is not safe in a file name"
        }
        if {![dict exists $info function]} {
            ::lagchar::fail "arcs: $cell $output: output has no function"
        }
        set function [parse [dict get $info function]]
        set used [inputs $function]
        check_inputs $cell $output function $used $input_pins

        if {![dict exists $info three_state]} {
            lappend arcs {*}[combinational_arcs $cell $output $function {const 0}]
            continue
        }

        # Three-state condition
        set condition [parse [dict get $info three_state]]
        set controls [inputs $condition]
        check_inputs $cell $output "three-state condition" $controls $input_pins
        foreach pin $controls {
            if {$pin in $used} {
                ::lagchar::fail "arcs: $cell $output: pin $pin is in both the function\
                    and the three-state condition, which is not built"
            }
        }
        set values {}
        foreach assignment [assignments $controls] {
            lappend values [evaluate $condition $assignment]
        }
        if {[llength [lsort -unique $values]] == 1} {
            ::lagchar::fail "arcs: $cell $output: three-state condition is constant"
        }

        lappend arcs {*}[combinational_arcs $cell $output $function $condition]
        lappend arcs {*}[three_state_arcs $cell $output $function $condition]
    }

    set ids {}
    foreach arc $arcs {
        set id [dict get $arc id]
        if {$id in $ids} {
            ::lagchar::fail "arcs: $cell: two arcs share the id $id"
        }
        lappend ids $id
    }
    return $arcs
}

# Timing groups

# One deck measures one edge of a three-state arc, so the group takes one
# arc per output edge, rise first.
proc ::lagchar::arcs::edges_group {base members} {
    set by_edge [dict create]
    foreach arc $members {
        set edge [dict get $arc edge]
        if {$edge ni {rise fall}} {
            ::lagchar::fail "arcs: [dict get $arc id]: three-state arc has edge \"$edge\""
        }
        if {[dict exists $by_edge $edge]} {
            ::lagchar::fail "arcs: [dict get $arc cell] [dict get $arc output] from\
                [dict get $arc related] [dict get $arc timing_type]: several side\
                states for one output edge are not built"
        }
        dict set by_edge $edge [dict get $arc id]
    }
    set ids {}
    foreach edge {rise fall} {
        if {[dict exists $by_edge $edge]} {
            lappend ids [dict get $by_edge $edge]
        }
    }
    return [dict merge $base [dict create kind edges arc_ids $ids when "" sdf_cond ""]]
}

# A pair with one side state for a sense gets a single group without a
# when, since a when group identical to its default adds nothing.
proc ::lagchar::arcs::groups {arcs} {
    variable timing_types
    set buckets [dict create]
    foreach arc $arcs {
        set rank [lsearch -exact $timing_types [dict get $arc timing_type]]
        if {$rank < 0} {
            ::lagchar::fail "arcs: [dict get $arc id]: unknown timing type\
                \"[dict get $arc timing_type]\""
        }
        set key [list [dict get $arc output] [dict get $arc related] $rank \
            [dict get $arc sense]]
        dict lappend buckets $key $arc
    }

    # lsort is stable, so sorting from the last field up gives the full order
    set keys [dict keys $buckets]
    foreach {field mode} {3 -ascii 2 -integer 1 -ascii 0 -ascii} {
        set keys [lsort -index $field $mode $keys]
    }

    set result {}
    foreach key $keys {
        lassign $key output related rank sense
        set timing_type [lindex $timing_types $rank]

        # Ids of one bucket differ only in their side state digits, so id
        # order is side state order whatever order the arcs came in
        set members [lmap pair [lsort -index 0 [lmap arc [dict get $buckets $key] {
            list [dict get $arc id] $arc
        }]] {lindex $pair 1}]
        set base [dict create output $output related $related sense $sense \
            timing_type $timing_type]
        if {$timing_type ne "combinational"} {
            lappend result [edges_group $base $members]
            continue
        }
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

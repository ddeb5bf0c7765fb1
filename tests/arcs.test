source [file join [file dirname [file normalize [info script]]] common.tcl]

# Output column of the truth table, inputs counted up with the first as the high bit
proc truth_table {expression} {
    set tree [::lagchar::arcs::parse $expression]
    set names [::lagchar::arcs::inputs $tree]
    set count [llength $names]
    set column ""
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set assignment $name [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        append column [::lagchar::arcs::evaluate $tree $assignment]
    }
    return $column
}

proc arc_fields {arcs fields} {
    set result {}
    foreach arc $arcs {
        set row {}
        foreach field $fields {
            lappend row [dict get $arc $field]
        }
        lappend result $row
    }
    return $result
}

proc input_pins {args} {
    set pins {}
    foreach pin $args {
        dict set pins $pin {direction input}
    }
    return $pins
}

set a21oi_pins [dict merge [input_pins A1 A2 B1] \
    {Y {direction output function "(!A1&!B1) | (!A2&!B1)"}}]
set mux_pins [dict merge [input_pins A0 A1 S] \
    {X {direction output function "(A0&!S) | (A1&S)"}}]

# Parse trees

test arcs-parse-1 {name and constants} -body {
    list [::lagchar::arcs::parse A] [::lagchar::arcs::parse " B_N "] \
        [::lagchar::arcs::parse 0] [::lagchar::arcs::parse 1] \
        [::lagchar::arcs::parse A1x]
} -result {{var A} {var B_N} {const 0} {const 1} {var A1x}}

test arcs-parse-2 {prefix and postfix NOT} -body {
    list [::lagchar::arcs::parse !A] [::lagchar::arcs::parse A'] \
        [::lagchar::arcs::parse "(A&B)'"] [::lagchar::arcs::parse !!A] \
        [::lagchar::arcs::parse A'']
} -result {{not {var A}} {not {var A}} {not {and {var A} {var B}}} {not {not {var A}}} {not {not {var A}}}}

test arcs-parse-3 {every AND form} -body {
    list [::lagchar::arcs::parse A&B] [::lagchar::arcs::parse A*B] \
        [::lagchar::arcs::parse "A B"] [::lagchar::arcs::parse "A !B"] \
        [::lagchar::arcs::parse "A (B)"]
} -result {{and {var A} {var B}} {and {var A} {var B}} {and {var A} {var B}} {and {var A} {not {var B}}} {and {var A} {var B}}}

test arcs-parse-4 {OR and XOR forms} -body {
    list [::lagchar::arcs::parse A|B] [::lagchar::arcs::parse A+B] \
        [::lagchar::arcs::parse A^B]
} -result {{or {var A} {var B}} {or {var A} {var B}} {xor {var A} {var B}}}

test arcs-parse-5 {AND binds tighter than OR} -body {
    list [::lagchar::arcs::parse "A | B & C"] [::lagchar::arcs::parse "A & B | C"] \
        [::lagchar::arcs::parse "A B + C"]
} -result {{or {var A} {and {var B} {var C}}} {or {and {var A} {var B}} {var C}} {or {and {var A} {var B}} {var C}}}

test arcs-parse-6 {NOT binds tighter than XOR} -body {
    list [::lagchar::arcs::parse "!A ^ B"] [::lagchar::arcs::parse "A' ^ B"]
} -result {{xor {not {var A}} {var B}} {xor {not {var A}} {var B}}}

test arcs-parse-7 {XOR sits between AND and OR} -body {
    list [::lagchar::arcs::parse "A ^ B & C"] [::lagchar::arcs::parse "A | B ^ C"] \
        [::lagchar::arcs::parse "A ^ B | C"]
} -result {{xor {var A} {and {var B} {var C}}} {or {var A} {xor {var B} {var C}}} {or {xor {var A} {var B}} {var C}}}

test arcs-parse-8 {binary operators group to the left} -body {
    list [::lagchar::arcs::parse "A ^ B ^ C"] [::lagchar::arcs::parse "A & B & C"]
} -result {{xor {xor {var A} {var B}} {var C}} {and {and {var A} {var B}} {var C}}}

test arcs-parse-9 {parentheses override precedence} -body {
    ::lagchar::arcs::parse "(A | B) & C"
} -result {and {or {var A} {var B}} {var C}}

test arcs-parse-10 {inputs are sorted and unique} -body {
    list [::lagchar::arcs::inputs [::lagchar::arcs::parse "(B & A) | !B & C1 | 1"]] \
        [::lagchar::arcs::inputs [::lagchar::arcs::parse "0"]]
} -result {{A B C1} {}}

# Evaluation

test arcs-evaluate-1 {truth table of each operator} -body {
    list [truth_table !A] [truth_table A'] [truth_table A&B] [truth_table A*B] \
        [truth_table "A B"] [truth_table A|B] [truth_table A+B] [truth_table A^B]
} -result {10 10 0001 0001 0001 0111 0111 0110}

test arcs-evaluate-2 {precedence in truth tables} -body {
    list [truth_table "A | B & C"] [truth_table "!A ^ B"] [truth_table "A ^ B & C"] \
        [truth_table "A | B ^ C"] [truth_table "(A | B) & C"]
} -result {00011111 1001 00011110 01101111 00010101}

test arcs-evaluate-3 {constants} -body {
    list [::lagchar::arcs::evaluate [::lagchar::arcs::parse "A | 1"] {A 0}] \
        [::lagchar::arcs::evaluate [::lagchar::arcs::parse "A & 0"] {A 1}] \
        [::lagchar::arcs::evaluate [::lagchar::arcs::parse "1 ^ 1"] {}]
} -result {1 0 0}

test arcs-evaluate-4 {sky130 a21oi function} -body {
    truth_table "(!A1&!B1) | (!A2&!B1)"
} -result {10101000}

test arcs-evaluate-5 {missing pin fails even when the other side decides} -body {
    error_of {::lagchar::arcs::evaluate [::lagchar::arcs::parse "A | B"] {A 1}}
} -result {arcs: no value for B}

test arcs-evaluate-6 {value other than 0 or 1 fails} -body {
    error_of {::lagchar::arcs::evaluate [::lagchar::arcs::parse "A"] {A 2}}
} -result {arcs: value of A is "2", not 0 or 1}

# Garbled functions

test arcs-garbled-1 {unclosed parenthesis} -body {
    error_of {::lagchar::arcs::parse "(A & B"}
} -result {arcs: cannot parse function "(A & B": unbalanced parenthesis}

test arcs-garbled-2 {extra closing parenthesis} -body {
    error_of {::lagchar::arcs::parse "(A & B))"}
} -result {arcs: cannot parse function "(A & B))": unbalanced parenthesis}

test arcs-garbled-3 {trailing operators} -body {
    list [error_of {::lagchar::arcs::parse "A &"}] [error_of {::lagchar::arcs::parse "A |"}] \
        [error_of {::lagchar::arcs::parse "A ^"}] [error_of {::lagchar::arcs::parse "!"}]
} -result {{arcs: cannot parse function "A &": missing operand after "&"} {arcs: cannot parse function "A |": missing operand after "|"} {arcs: cannot parse function "A ^": missing operand after "^"} {arcs: cannot parse function "!": missing operand after "!"}}

test arcs-garbled-4 {leading and doubled operators} -body {
    list [error_of {::lagchar::arcs::parse "& A"}] [error_of {::lagchar::arcs::parse "A & | B"}] \
        [error_of {::lagchar::arcs::parse "()"}] [error_of {::lagchar::arcs::parse "'A"}]
} -result {{arcs: cannot parse function "& A": unexpected "&"} {arcs: cannot parse function "A & | B": unexpected "|"} {arcs: cannot parse function "()": unexpected ")"} {arcs: cannot parse function "'A": unexpected "'"}}

test arcs-garbled-5 {empty and blank strings} -body {
    list [error_of {::lagchar::arcs::parse ""}] [error_of {::lagchar::arcs::parse "   "}]
} -result {{arcs: cannot parse function "": empty} {arcs: cannot parse function "   ": empty}}

test arcs-garbled-6 {unknown character} -body {
    list [error_of {::lagchar::arcs::parse "A % B"}] [error_of {::lagchar::arcs::parse "A & B\[0\]"}]
} -result {{arcs: cannot parse function "A % B": unknown character "%"} {arcs: cannot parse function "A & B[0]": unknown character "["}}

test arcs-garbled-7 {name starting with a digit} -body {
    error_of {::lagchar::arcs::parse "A & 2B"}
} -result {arcs: cannot parse function "A & 2B": bad name "2B"}

test arcs-kit-1 {every function string in the kit Liberty parses} -body {
    set text [::lagchar::read_text [::lagchar::kit_file liberty]]
    set count 0
    foreach {match function} [regexp -all -inline {function : "([^"]*)"} $text] {
        ::lagchar::arcs::parse $function
        incr count
    }
    expr {$count > 100}
} -result 1

# Arc enumeration

test arcs-enumerate-1 {a21oi_2 gives five negative arcs} -body {
    arc_fields [::lagchar::arcs::enumerate sky130_fd_sc_hd__a21oi_2 $a21oi_pins] \
        {output related sense timing_type side when sdf_cond id}
} -result [list \
    {Y A1 negative_unate combinational {A2 1 B1 0} A2&!B1 {A2 == 1'b1 && B1 == 1'b0} Y_A1_A21_B10} \
    {Y A2 negative_unate combinational {A1 1 B1 0} A1&!B1 {A1 == 1'b1 && B1 == 1'b0} Y_A2_A11_B10} \
    {Y B1 negative_unate combinational {A1 0 A2 0} !A1&!A2 {A1 == 1'b0 && A2 == 1'b0} Y_B1_A10_A20} \
    {Y B1 negative_unate combinational {A1 0 A2 1} !A1&A2 {A1 == 1'b0 && A2 == 1'b1} Y_B1_A10_A21} \
    {Y B1 negative_unate combinational {A1 1 A2 0} A1&!A2 {A1 == 1'b1 && A2 == 1'b0} Y_B1_A11_A20}]

test arcs-enumerate-2 {arcs carry the cell name} -body {
    lsort -unique [arc_fields [::lagchar::arcs::enumerate sky130_fd_sc_hd__a21oi_2 $a21oi_pins] cell]
} -result sky130_fd_sc_hd__a21oi_2

test arcs-enumerate-3 {nor2_1} -body {
    arc_fields [::lagchar::arcs::enumerate sky130_fd_sc_hd__nor2_1 [dict merge \
        [input_pins A B] {Y {direction output function "(!A&!B)"}}]] \
        {output related sense side when sdf_cond id}
} -result [list \
    {Y A negative_unate {B 0} !B {B == 1'b0} Y_A_B0} \
    {Y B negative_unate {A 0} !A {A == 1'b0} Y_B_A0}]

test arcs-enumerate-4 {clkinv_8 has one arc with no side state} -body {
    ::lagchar::arcs::enumerate sky130_fd_sc_hd__clkinv_8 \
        {A {direction input} Y {direction output function "(!A)"}}
} -result [list [dict create cell sky130_fd_sc_hd__clkinv_8 output Y related A \
    sense negative_unate timing_type combinational side {} when "" sdf_cond "" id Y_A \
    edge both levels {}]]

test arcs-enumerate-5 {XOR gives both senses on each pin} -body {
    arc_fields [::lagchar::arcs::enumerate xor_test [dict merge \
        [input_pins A B] {X {direction output function "A ^ B"}}]] \
        {related sense when id}
} -result {{A positive_unate !B X_A_B0} {A negative_unate B X_A_B1} {B positive_unate !A X_B_A0} {B negative_unate A X_B_A1}}

test arcs-enumerate-6 {mux select is non-unate, data pins have two side states} -body {
    arc_fields [::lagchar::arcs::enumerate mux_test $mux_pins] {related sense when sdf_cond id}
} -result [list \
    {A0 positive_unate !A1&!S {A1 == 1'b0 && S == 1'b0} X_A0_A10_S0} \
    {A0 positive_unate A1&!S {A1 == 1'b1 && S == 1'b0} X_A0_A11_S0} \
    {A1 positive_unate !A0&S {A0 == 1'b0 && S == 1'b1} X_A1_A00_S1} \
    {A1 positive_unate A0&S {A0 == 1'b1 && S == 1'b1} X_A1_A01_S1} \
    {S positive_unate !A0&A1 {A0 == 1'b0 && A1 == 1'b1} X_S_A00_A11} \
    {S negative_unate A0&!A1 {A0 == 1'b1 && A1 == 1'b0} X_S_A01_A10}]

test arcs-enumerate-7 {input the function does not use gets no arcs} -body {
    arc_fields [::lagchar::arcs::enumerate unused_test [dict merge \
        [input_pins A B C] {Y {direction output function "(!A&!B)"}}]] {related side}
} -result {{A {B 0}} {B {A 0}}}

test arcs-enumerate-8 {outputs in sorted order with ids unique across outputs} -body {
    arc_fields [::lagchar::arcs::enumerate ha_test [dict merge [input_pins A B] \
        {SUM {direction output function "(A&!B) | (!A&B)"} COUT {direction output function "(A&B)"}}]] \
        {output related sense id}
} -result {{COUT A positive_unate COUT_A_B1} {COUT B positive_unate COUT_B_A1} {SUM A positive_unate SUM_A_B0} {SUM A negative_unate SUM_A_B1} {SUM B positive_unate SUM_B_A0} {SUM B negative_unate SUM_B_A1}}

test arcs-enumerate-9 {constant output has no arcs} -body {
    ::lagchar::arcs::enumerate conb_test {HI {direction output function "1"} LO {direction output function "0"}}
} -result {}

test arcs-enumerate-10 {three-state output gives arcs} -body {
    arc_fields [::lagchar::arcs::enumerate ebufn_test [dict merge [input_pins A TE_B] \
        {Z {direction output function "(A)" three_state "(TE_B)"}}]] {timing_type id}
} -result {{combinational Z_A_TE_B0} {three_state_enable Z_TE_B_enable_A0} {three_state_enable Z_TE_B_enable_A1} {three_state_disable Z_TE_B_disable_A0} {three_state_disable Z_TE_B_disable_A1}}

test arcs-enumerate-11 {function naming a pin the cell lacks fails} -body {
    error_of {::lagchar::arcs::enumerate bad_test [dict merge [input_pins A] \
        {Y {direction output function "(!A&!B)"}}]}
} -result {arcs: bad_test Y: function uses B, which is not an input of the cell}

test arcs-enumerate-12 {output without a function fails} -body {
    error_of {::lagchar::arcs::enumerate bad_test [dict merge [input_pins A] {Y {direction output}}]}
} -result {arcs: bad_test Y: output has no function}

test arcs-enumerate-13 {garbled function fails} -body {
    error_of {::lagchar::arcs::enumerate bad_test [dict merge [input_pins A B] \
        {Y {direction output function "(!A&!B"}}]}
} -result {arcs: cannot parse function "(!A&!B": unbalanced parenthesis}

test arcs-enumerate-14 {unknown direction fails} -body {
    error_of {::lagchar::arcs::enumerate bad_test {A {direction inout} Y {direction output function "!A"}}}
} -result {arcs: bad_test A: direction "inout" is not input or output}

test arcs-enumerate-15 {pin without direction fails} -body {
    error_of {::lagchar::arcs::enumerate bad_test {A {} Y {direction output function "!A"}}}
} -result {arcs: bad_test A: pin has no direction}

test arcs-enumerate-16 {combinational arcs run both edges and hold the side state} -body {
    set rows {}
    foreach arc [::lagchar::arcs::enumerate sky130_fd_sc_hd__a21oi_2 $a21oi_pins] {
        lappend rows [list [dict get $arc edge] \
            [expr {[dict get $arc levels] eq [dict get $arc side]}] \
            [dict exists $arc start] [dict exists $arc end]]
    }
    lsort -unique $rows
} -result {{both 1 0 0}}

# Three-state outputs

# Fields of each arc, with "-" for a key the arc does not have
proc fields_or_dash {arcs fields} {
    set result {}
    foreach arc $arcs {
        set row {}
        foreach field $fields {
            lappend row [expr {[dict exists $arc $field] ? [dict get $arc $field] : "-"}]
        }
        lappend result $row
    }
    return $result
}

proc three_state_pins {function condition args} {
    dict merge [input_pins {*}$args] \
        [dict create Z [dict create direction output function $function three_state $condition]]
}

set ebufn_pins {A {direction input} TE_B {direction input} Z {direction output function "(A)" three_state "(TE_B)"}}
set three_state_fields {related timing_type sense edge side start end id}
set group_fields {related timing_type sense kind arc_ids when sdf_cond}

test arcs-three-1 {ebufn_2 arcs} -body {
    ::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins
} -result [list \
    [dict create cell sky130_fd_sc_hd__ebufn_2 output Z related A sense positive_unate \
        timing_type combinational side {TE_B 0} when !TE_B sdf_cond {TE_B == 1'b0} \
        id Z_A_TE_B0 edge both levels {TE_B 0}] \
    [dict create cell sky130_fd_sc_hd__ebufn_2 output Z related TE_B sense negative_unate \
        timing_type three_state_enable side {A 0} when !A sdf_cond {A == 1'b0} \
        id Z_TE_B_enable_A0 edge fall levels {A 0} start 1 end 0] \
    [dict create cell sky130_fd_sc_hd__ebufn_2 output Z related TE_B sense negative_unate \
        timing_type three_state_enable side {A 1} when A sdf_cond {A == 1'b1} \
        id Z_TE_B_enable_A1 edge rise levels {A 1} start 1 end 0] \
    [dict create cell sky130_fd_sc_hd__ebufn_2 output Z related TE_B sense positive_unate \
        timing_type three_state_disable side {A 0} when !A sdf_cond {A == 1'b0} \
        id Z_TE_B_disable_A0 edge rise levels {A 0} start 0 end 1] \
    [dict create cell sky130_fd_sc_hd__ebufn_2 output Z related TE_B sense positive_unate \
        timing_type three_state_disable side {A 1} when A sdf_cond {A == 1'b1} \
        id Z_TE_B_disable_A1 edge fall levels {A 1} start 0 end 1]]

test arcs-three-2 {ebufn_2 groups} -body {
    ::lagchar::arcs::groups [::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins]
} -result [list \
    [dict create output Z related A sense positive_unate timing_type combinational \
        kind single arc_ids Z_A_TE_B0 when "" sdf_cond ""] \
    [dict create output Z related TE_B sense positive_unate timing_type three_state_disable \
        kind edges arc_ids {Z_TE_B_disable_A0 Z_TE_B_disable_A1} when "" sdf_cond ""] \
    [dict create output Z related TE_B sense negative_unate timing_type three_state_enable \
        kind edges arc_ids {Z_TE_B_enable_A1 Z_TE_B_enable_A0} when "" sdf_cond ""]]

test arcs-three-3 {ebufn_2 group order does not depend on arc order} -body {
    set arcs [::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins]
    expr {[::lagchar::arcs::groups $arcs] eq [::lagchar::arcs::groups [lreverse $arcs]]}
} -result 1

test arcs-three-4 {edges groups hold the same keys as the others} -body {
    lsort -unique [lmap group [::lagchar::arcs::groups \
        [::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins]] {
        lsort [dict keys $group]
    }]
} -result {{arc_ids kind output related sdf_cond sense timing_type when}}

test arcs-three-5 {active-high enable} -body {
    set arcs [::lagchar::arcs::enumerate t_test [three_state_pins A !EN A EN]]
    list [fields_or_dash $arcs $three_state_fields] \
        [arc_fields [::lagchar::arcs::groups $arcs] {related timing_type sense kind arc_ids}]
} -result [list [list \
    {A combinational positive_unate both {EN 1} - - Z_A_EN1} \
    {EN three_state_enable positive_unate fall {A 0} 0 1 Z_EN_enable_A0} \
    {EN three_state_enable positive_unate rise {A 1} 0 1 Z_EN_enable_A1} \
    {EN three_state_disable negative_unate rise {A 0} 1 0 Z_EN_disable_A0} \
    {EN three_state_disable negative_unate fall {A 1} 1 0 Z_EN_disable_A1}] [list \
    {A combinational positive_unate single Z_A_EN1} \
    {EN three_state_disable negative_unate edges {Z_EN_disable_A0 Z_EN_disable_A1}} \
    {EN three_state_enable positive_unate edges {Z_EN_enable_A1 Z_EN_enable_A0}}]]

test arcs-three-6 {einvp_1 pins as the kit gives them, inverting with postfix NOT} -body {
    fields_or_dash [::lagchar::arcs::enumerate sky130_fd_sc_hd__einvp_1 \
        {A {direction input} TE {direction input} Z {direction output function "(!A)" three_state "(TE')"}}] \
        $three_state_fields
} -result [list \
    {A combinational negative_unate both {TE 1} - - Z_A_TE1} \
    {TE three_state_enable positive_unate rise {A 0} 0 1 Z_TE_enable_A0} \
    {TE three_state_enable positive_unate fall {A 1} 0 1 Z_TE_enable_A1} \
    {TE three_state_disable negative_unate fall {A 0} 1 0 Z_TE_disable_A0} \
    {TE three_state_disable negative_unate rise {A 1} 1 0 Z_TE_disable_A1}]

test arcs-three-7 {two-input condition, either enable low gives high impedance} -body {
    set arcs [::lagchar::arcs::enumerate t_test [three_state_pins A "!EN1 | !EN2" A EN1 EN2]]
    list [fields_or_dash $arcs $three_state_fields] \
        [arc_fields [::lagchar::arcs::groups $arcs] {related timing_type sense kind arc_ids}]
} -result [list [list \
    {A combinational positive_unate both {EN1 1 EN2 1} - - Z_A_EN11_EN21} \
    {EN1 three_state_enable positive_unate fall {A 0 EN2 1} 0 1 Z_EN1_enable_A0_EN21} \
    {EN1 three_state_enable positive_unate rise {A 1 EN2 1} 0 1 Z_EN1_enable_A1_EN21} \
    {EN1 three_state_disable negative_unate rise {A 0 EN2 1} 1 0 Z_EN1_disable_A0_EN21} \
    {EN1 three_state_disable negative_unate fall {A 1 EN2 1} 1 0 Z_EN1_disable_A1_EN21} \
    {EN2 three_state_enable positive_unate fall {A 0 EN1 1} 0 1 Z_EN2_enable_A0_EN11} \
    {EN2 three_state_enable positive_unate rise {A 1 EN1 1} 0 1 Z_EN2_enable_A1_EN11} \
    {EN2 three_state_disable negative_unate rise {A 0 EN1 1} 1 0 Z_EN2_disable_A0_EN11} \
    {EN2 three_state_disable negative_unate fall {A 1 EN1 1} 1 0 Z_EN2_disable_A1_EN11}] [list \
    {A combinational positive_unate single Z_A_EN11_EN21} \
    {EN1 three_state_disable negative_unate edges {Z_EN1_disable_A0_EN21 Z_EN1_disable_A1_EN21}} \
    {EN1 three_state_enable positive_unate edges {Z_EN1_enable_A1_EN21 Z_EN1_enable_A0_EN21}} \
    {EN2 three_state_disable negative_unate edges {Z_EN2_disable_A0_EN11 Z_EN2_disable_A1_EN11}} \
    {EN2 three_state_enable positive_unate edges {Z_EN2_enable_A1_EN11 Z_EN2_enable_A0_EN11}}]]

test arcs-three-8 {two-input condition, both enables low give high impedance} -body {
    arc_fields [::lagchar::arcs::groups [::lagchar::arcs::enumerate t_test \
        [three_state_pins A "!EN1 & !EN2" A EN1 EN2]]] $group_fields
} -result [list \
    {A combinational positive_unate when Z_A_EN10_EN21 !EN1&EN2 {EN1 == 1'b0 && EN2 == 1'b1}} \
    {A combinational positive_unate when Z_A_EN11_EN20 EN1&!EN2 {EN1 == 1'b1 && EN2 == 1'b0}} \
    {A combinational positive_unate when Z_A_EN11_EN21 EN1&EN2 {EN1 == 1'b1 && EN2 == 1'b1}} \
    {A combinational positive_unate default {Z_A_EN10_EN21 Z_A_EN11_EN20 Z_A_EN11_EN21} {} {}} \
    {EN1 three_state_disable negative_unate edges {Z_EN1_disable_A0_EN20 Z_EN1_disable_A1_EN20} {} {}} \
    {EN1 three_state_enable positive_unate edges {Z_EN1_enable_A1_EN20 Z_EN1_enable_A0_EN20} {} {}} \
    {EN2 three_state_disable negative_unate edges {Z_EN2_disable_A0_EN10 Z_EN2_disable_A1_EN10} {} {}} \
    {EN2 three_state_enable positive_unate edges {Z_EN2_enable_A1_EN10 Z_EN2_enable_A0_EN10} {} {}}]

test arcs-three-9 {XOR condition gives both senses on each enable pin} -body {
    set arcs [::lagchar::arcs::enumerate t_test [three_state_pins A "EN1 ^ EN2" A EN1 EN2]]
    set forward [arc_fields [::lagchar::arcs::groups $arcs] {related timing_type sense kind arc_ids}]
    set backward [arc_fields [::lagchar::arcs::groups [lreverse $arcs]] {related timing_type sense kind arc_ids}]
    list [expr {$forward eq $backward}] $forward
} -result [list 1 [list \
    {A combinational positive_unate when Z_A_EN10_EN20} \
    {A combinational positive_unate when Z_A_EN11_EN21} \
    {A combinational positive_unate default {Z_A_EN10_EN20 Z_A_EN11_EN21}} \
    {EN1 three_state_disable negative_unate edges {Z_EN1_disable_A0_EN21 Z_EN1_disable_A1_EN21}} \
    {EN1 three_state_disable positive_unate edges {Z_EN1_disable_A0_EN20 Z_EN1_disable_A1_EN20}} \
    {EN1 three_state_enable negative_unate edges {Z_EN1_enable_A1_EN20 Z_EN1_enable_A0_EN20}} \
    {EN1 three_state_enable positive_unate edges {Z_EN1_enable_A1_EN21 Z_EN1_enable_A0_EN21}} \
    {EN2 three_state_disable negative_unate edges {Z_EN2_disable_A0_EN11 Z_EN2_disable_A1_EN11}} \
    {EN2 three_state_disable positive_unate edges {Z_EN2_disable_A0_EN10 Z_EN2_disable_A1_EN10}} \
    {EN2 three_state_enable negative_unate edges {Z_EN2_enable_A1_EN10 Z_EN2_enable_A0_EN10}} \
    {EN2 three_state_enable positive_unate edges {Z_EN2_enable_A1_EN11 Z_EN2_enable_A0_EN11}}]]

test arcs-three-10 {constant function gives one edge per group} -body {
    set arcs [::lagchar::arcs::enumerate t_test [three_state_pins 1 EN EN]]
    list [fields_or_dash $arcs $three_state_fields] \
        [arc_fields [::lagchar::arcs::groups $arcs] {related timing_type sense kind arc_ids}]
} -result [list [list \
    {EN three_state_enable negative_unate rise {} 1 0 Z_EN_enable} \
    {EN three_state_disable positive_unate fall {} 0 1 Z_EN_disable}] [list \
    {EN three_state_disable positive_unate edges Z_EN_disable} \
    {EN three_state_enable negative_unate edges Z_EN_enable}]]

test arcs-three-11 {garbled three-state conditions fail} -body {
    lmap condition {"(TE_B" "TE_B &" "" "   " "TE_B % A"} {
        error_of {::lagchar::arcs::enumerate t_test [three_state_pins A $condition A TE_B]}
    }
} -result [list \
    {arcs: cannot parse function "(TE_B": unbalanced parenthesis} \
    {arcs: cannot parse function "TE_B &": missing operand after "&"} \
    {arcs: cannot parse function "": empty} \
    {arcs: cannot parse function "   ": empty} \
    {arcs: cannot parse function "TE_B % A": unknown character "%"}]

test arcs-three-12 {constant three-state conditions fail} -body {
    lmap condition {0 1 "(1)" "EN | !EN" "EN & !EN" "EN & 0"} {
        error_of {::lagchar::arcs::enumerate t_test [three_state_pins A $condition A EN]}
    }
} -result [lrepeat 6 {arcs: t_test Z: three-state condition is constant}]

test arcs-three-13 {pin in both the function and the condition fails} -body {
    list [error_of {::lagchar::arcs::enumerate t_test [three_state_pins "A & TE_B" TE_B A TE_B]}] \
        [error_of {::lagchar::arcs::enumerate t_test [three_state_pins A "A | TE_B" A TE_B]}]
} -result [list \
    {arcs: t_test Z: pin TE_B is in both the function and the three-state condition, which is not built} \
    {arcs: t_test Z: pin A is in both the function and the three-state condition, which is not built}]

test arcs-three-14 {condition naming a pin that is not an input fails} -body {
    list [error_of {::lagchar::arcs::enumerate t_test [three_state_pins A OE A TE_B]}] \
        [error_of {::lagchar::arcs::enumerate t_test [three_state_pins A Z A TE_B]}]
} -result [list \
    {arcs: t_test Z: three-state condition uses OE, which is not an input of the cell} \
    {arcs: t_test Z: three-state condition uses Z, which is not an input of the cell}]

# EN1 matters wherever EN2 | EN3 holds, three side states for each level of A
test arcs-three-15 {several side states on one output edge fail in groups} -body {
    set arcs [::lagchar::arcs::enumerate t_test [three_state_pins A "EN1 & (EN2 | EN3)" A EN1 EN2 EN3]]
    list [llength [lsearch -all [fields_or_dash $arcs {related timing_type edge}] \
            {EN1 three_state_enable rise}]] \
        [error_of {::lagchar::arcs::groups $arcs}] \
        [error_of {::lagchar::arcs::groups [lreverse $arcs]}]
} -result [list 3 \
    {arcs: t_test Z from EN1 three_state_disable: several side states for one output edge are not built} \
    {arcs: t_test Z from EN1 three_state_disable: several side states for one output edge are not built}]

test arcs-three-16 {three-state arc without one output edge fails in groups} -body {
    set arc [lindex [::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins] 1]
    error_of {::lagchar::arcs::groups [list [dict replace $arc edge both]]}
} -result {arcs: Z_TE_B_enable_A0: three-state arc has edge "both"}

test arcs-three-17 {unknown timing type fails in groups} -body {
    set arc [lindex [::lagchar::arcs::enumerate sky130_fd_sc_hd__ebufn_2 $ebufn_pins] 0]
    error_of {::lagchar::arcs::groups [list [dict replace $arc timing_type setup_rising]]}
} -result {arcs: Z_A_TE_B0: unknown timing type "setup_rising"}

# We split each cell at its timing () groups so that a group's related_pin,
# timing_sense and timing_type stay together
test arcs-kit-2 {every three-state cell in the kit gives the kit's timing groups} -body {
    set path [::lagchar::kit_file liberty]
    set text [::lagchar::read_text $path]
    set names {}
    set starts {}
    foreach {whole name} [regexp -all -inline -indices {cell \("([^"]+)"\)} $text] {
        lappend names [string range $text {*}$name]
        lappend starts [lindex $whole 0]
    }
    lappend starts [string length $text]

    set expected {}
    foreach cell $names start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set block [string range $text $start $end-1]
        if {![string match "*three_state :*" $block]} {
            continue
        }
        set rows {}
        foreach timing [lrange [split [string map {"timing ()" \x01} $block] \x01] 1 end] {
            regexp {related_pin : "(\w+)"} $timing -> related
            regexp {timing_sense : "(\w+)"} $timing -> sense
            regexp {timing_type : "(\w+)"} $timing -> timing_type
            set shape [expr {$timing_type eq "combinational" ? {single 1} : {edges 2}}]
            lappend rows [list $related $timing_type $sense {*}$shape]
        }
        dict set expected $cell [lsort $rows]
    }

    set template [::lagchar::template::read $path [dict keys $expected]]
    set mismatches {}
    dict for {cell rows} $expected {
        set groups [::lagchar::arcs::groups [::lagchar::arcs::enumerate $cell \
            [dict get $template cells $cell pins]]]
        set ours [lsort [lmap group $groups {
            list {*}[lindex [arc_fields [list $group] {related timing_type sense kind}] 0] \
                [llength [dict get $group arc_ids]]
        }]]
        if {$ours ne $rows} {
            lappend mismatches $cell $ours $rows
        }
    }
    list [dict size $expected] $mismatches
} -result {13 {}}

# Timing groups

test arcs-groups-1 {a21oi_2 groups} -body {
    arc_fields [::lagchar::arcs::groups [::lagchar::arcs::enumerate sky130_fd_sc_hd__a21oi_2 $a21oi_pins]] \
        {output related sense timing_type kind arc_ids when sdf_cond}
} -result [list \
    {Y A1 negative_unate combinational single Y_A1_A21_B10 {} {}} \
    {Y A2 negative_unate combinational single Y_A2_A11_B10 {} {}} \
    {Y B1 negative_unate combinational when Y_B1_A10_A20 !A1&!A2 {A1 == 1'b0 && A2 == 1'b0}} \
    {Y B1 negative_unate combinational when Y_B1_A10_A21 !A1&A2 {A1 == 1'b0 && A2 == 1'b1}} \
    {Y B1 negative_unate combinational when Y_B1_A11_A20 A1&!A2 {A1 == 1'b1 && A2 == 1'b0}} \
    {Y B1 negative_unate combinational default {Y_B1_A10_A20 Y_B1_A10_A21 Y_B1_A11_A20} {} {}}]

test arcs-groups-2 {groups hold exactly the listed keys} -body {
    lsort [dict keys [lindex [::lagchar::arcs::groups \
        [::lagchar::arcs::enumerate sky130_fd_sc_hd__a21oi_2 $a21oi_pins]] 0]]
} -result {arc_ids kind output related sdf_cond sense timing_type when}

test arcs-groups-3 {XOR pairs get one single group per sense} -body {
    arc_fields [::lagchar::arcs::groups [::lagchar::arcs::enumerate xor_test [dict merge \
        [input_pins A B] {X {direction output function "A ^ B"}}]]] {related sense kind arc_ids}
} -result {{A negative_unate single X_A_B1} {A positive_unate single X_A_B0} {B negative_unate single X_B_A1} {B positive_unate single X_B_A0}}

test arcs-groups-4 {mux groups} -body {
    arc_fields [::lagchar::arcs::groups [::lagchar::arcs::enumerate mux_test $mux_pins]] \
        {related sense kind arc_ids}
} -result {{A0 positive_unate when X_A0_A10_S0} {A0 positive_unate when X_A0_A11_S0} {A0 positive_unate default {X_A0_A10_S0 X_A0_A11_S0}} {A1 positive_unate when X_A1_A00_S1} {A1 positive_unate when X_A1_A01_S1} {A1 positive_unate default {X_A1_A00_S1 X_A1_A01_S1}} {S negative_unate single X_S_A01_A10} {S positive_unate single X_S_A00_A11}}

test arcs-groups-5 {group order does not depend on arc order} -body {
    set arcs [::lagchar::arcs::enumerate ha_test [dict merge [input_pins A B] \
        {SUM {direction output function "(A&!B) | (!A&B)"} COUT {direction output function "(A&B)"}}]]
    set forward [arc_fields [::lagchar::arcs::groups $arcs] {output related sense kind}]
    set backward [arc_fields [::lagchar::arcs::groups [lreverse $arcs]] {output related sense kind}]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{COUT A positive_unate single} {COUT B positive_unate single} {SUM A negative_unate single} {SUM A positive_unate single} {SUM B negative_unate single} {SUM B positive_unate single}}}

test arcs-groups-6 {no arcs give no groups} -body {
    ::lagchar::arcs::groups {}
} -result {}

test arcs-groups-7 {when groups do not depend on arc order} -body {
    set arcs [::lagchar::arcs::enumerate mux_test $mux_pins]
    expr {[::lagchar::arcs::groups $arcs] eq [::lagchar::arcs::groups [lreverse $arcs]]}
} -result 1

# Default arc tables

# Two side states of a made-up function, 2 slews by 3 loads. State one is
# slower everywhere on the rise edge. On the fall edge state one is slower
# at the first load and state two at the other loads.
set state_one {
    cell_rise       {{0.30 0.40 0.50} {0.35 0.45 0.55}}
    rise_transition {{0.11 0.12 0.13} {0.14 0.15 0.16}}
    cell_fall       {{0.25 0.20 0.30} {0.40 0.21 0.31}}
    fall_transition {{0.61 0.62 0.63} {0.64 0.65 0.66}}
}
set state_two {
    cell_rise       {{0.10 0.20 0.30} {0.15 0.25 0.35}}
    rise_transition {{0.91 0.92 0.93} {0.94 0.95 0.96}}
    cell_fall       {{0.20 0.22 0.32} {0.30 0.23 0.33}}
    fall_transition {{0.81 0.82 0.83} {0.84 0.85 0.86}}
}
set expected_default {
    cell_rise       {{0.30 0.40 0.50} {0.35 0.45 0.55}}
    rise_transition {{0.11 0.12 0.13} {0.14 0.15 0.16}}
    cell_fall       {{0.25 0.22 0.32} {0.40 0.23 0.33}}
    fall_transition {{0.61 0.82 0.83} {0.64 0.85 0.86}}
}

test arcs-merge-1 {larger delay and its transition, first order} -body {
    set merged [::lagchar::arcs::merge_default [list $state_one $state_two]]
    expr {$merged eq [dict create {*}$expected_default] ? "match" : $merged}
} -result match

test arcs-merge-2 {larger delay and its transition, reverse order} -body {
    set merged [::lagchar::arcs::merge_default [list $state_two $state_one]]
    expr {$merged eq [dict create {*}$expected_default] ? "match" : $merged}
} -result match

test arcs-merge-3 {delay just above the other wins in both orders} -body {
    set slow {cell_rise {{0.1000001}} rise_transition {{0.5}}}
    set fast {cell_rise {{0.1}} rise_transition {{0.7}}}
    list [::lagchar::arcs::merge_default [list $slow $fast]] \
        [::lagchar::arcs::merge_default [list $fast $slow]]
} -result {{cell_rise 0.1000001 rise_transition 0.5} {cell_rise 0.1000001 rise_transition 0.5}}

test arcs-merge-4 {equal delays take the first state in list order} -body {
    set first {cell_fall {{0.2 0.3}} fall_transition {{0.5 0.6}}}
    set second {cell_fall {{0.2 0.3}} fall_transition {{0.7 0.8}}}
    list [::lagchar::arcs::merge_default [list $first $second]] \
        [::lagchar::arcs::merge_default [list $second $first]]
} -result {{cell_fall {{0.2 0.3}} fall_transition {{0.5 0.6}}} {cell_fall {{0.2 0.3}} fall_transition {{0.7 0.8}}}}

test arcs-merge-5 {three side states, each slowest at one point} -body {
    set tables {
        {cell_rise {{3 1 1}} rise_transition {{10 11 12}}}
        {cell_rise {{1 3 1}} rise_transition {{20 21 22}}}
        {cell_rise {{1 1 3}} rise_transition {{30 31 32}}}
    }
    list [::lagchar::arcs::merge_default $tables] \
        [::lagchar::arcs::merge_default [lreverse $tables]]
} -result {{cell_rise {{3 3 3}} rise_transition {{10 21 32}}} {cell_rise {{3 3 3}} rise_transition {{10 21 32}}}}

test arcs-merge-6 {one side state passes through} -body {
    ::lagchar::arcs::merge_default [list $state_one]
} -result [dict create {*}$state_one]

test arcs-merge-7 {negative and exponent delays compare as numbers} -body {
    ::lagchar::arcs::merge_default {
        {cell_rise {{-0.01 9e-2}} rise_transition {{1 2}}}
        {cell_rise {{-0.02 1e-1}} rise_transition {{3 4}}}
    }
} -result {cell_rise {{-0.01 1e-1}} rise_transition {{1 4}}}

test arcs-merge-8 {different numbers of rows fail} -body {
    error_of {::lagchar::arcs::merge_default [list \
        {cell_rise {{1 2} {3 4}} rise_transition {{1 2} {3 4}}} \
        {cell_rise {{1 2}} rise_transition {{1 2}}}]}
} -result {arcs: side state 1 cell_rise is 1x2, side state 0 is 2x2}

test arcs-merge-9 {different numbers of columns fail} -body {
    error_of {::lagchar::arcs::merge_default [list \
        {cell_fall {{1 2 3}} fall_transition {{1 2 3}}} \
        {cell_fall {{1 2 3}} fall_transition {{1 2}}}]}
} -result {arcs: side state 1 fall_transition is 1x2, side state 0 is 1x3}

test arcs-merge-10 {different table kinds fail} -body {
    error_of {::lagchar::arcs::merge_default [list \
        {cell_rise {{1}} rise_transition {{1}} cell_fall {{1}} fall_transition {{1}}} \
        {cell_rise {{1}} rise_transition {{1}}}]}
} -result {arcs: side state 1 has tables {cell_rise rise_transition}, side state 0 has {cell_fall cell_rise fall_transition rise_transition}}

test arcs-merge-11 {ragged table fails} -body {
    error_of {::lagchar::arcs::merge_default {{cell_rise {{1 2} {3}} rise_transition {{1 2} {3 4}}}}}
} -result {arcs: side state 0 cell_rise has rows of different lengths}

test arcs-merge-12 {value that is not a number fails} -body {
    error_of {::lagchar::arcs::merge_default {{cell_rise {{1 x}} rise_transition {{1 2}}}}}
} -result {arcs: side state 0 cell_rise holds "x", which is not a number}

test arcs-merge-13 {no tables fail} -body {
    error_of {::lagchar::arcs::merge_default {}}
} -result {arcs: no side state tables to merge}

test arcs-merge-14 {unknown table kind fails} -body {
    error_of {::lagchar::arcs::merge_default {{rise_power {{1}}}}}
} -result {arcs: unknown table kind "rise_power"}

test arcs-merge-15 {transition without its delay fails} -body {
    error_of {::lagchar::arcs::merge_default {{rise_transition {{1}}}}}
} -result {arcs: rise_transition has no cell_rise to follow}

test arcs-merge-16 {delay and transition of different shapes fail} -body {
    error_of {::lagchar::arcs::merge_default {{cell_rise {{1 2}} rise_transition {{1 2 3}}}}}
} -result {arcs: rise_transition is 1x3, cell_rise is 1x2}

test arcs-merge-17 {empty table fails} -body {
    error_of {::lagchar::arcs::merge_default {{cell_rise {} rise_transition {}}}}
} -result {arcs: side state 0 cell_rise is empty}

cleanupTests

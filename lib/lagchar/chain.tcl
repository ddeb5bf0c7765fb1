# OpenSTA period of the ring from its open chain

namespace eval ::lagchar::chain {
    variable script [file join $::lagchar::root sta ring.tcl]
    variable netlist [file join $::lagchar::root synth ring_chain.v]
    variable top ring_chain
    variable iterations 10
    variable settle_ps 0.1
    variable bound 0.10
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
}

# A helper of another stage, whose one-line error is given our prefix in
# place of its own
proc ::lagchar::chain::borrowed {label script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] ne "LAGCHAR"} {
            return -options $options $result
        }
        ::lagchar::fail "chain: $label[regsub {^[a-z]+: } $result ""]"
    }
    return $result
}

# Library tables

# Smallest index_1 point of the A to Y tables, which must all be on the
# input transition
proc ::lagchar::chain::first_slew {library} {
    variable kinds
    set cell [::lagchar::ring::setting cell]
    set label "[file tail $library]: "
    set read [borrowed $label {::lagchar::template::read $library [list $cell]}]
    set templates [dict get $read lu_table_templates]
    set first ""
    foreach kind $kinds {
        set index [lindex [borrowed $label {::lagchar::template::grid $read $cell Y A combinational $kind}] 0]
        set template [dict get $read cells $cell grids [list Y A combinational $kind] template]
        if {$template eq "scalar" || ![llength $index]} {
            ::lagchar::fail "chain: $label$cell Y from A $kind has no slew index"
        }
        if {![dict exists $templates $template variable_1]
                || [dict get $templates $template variable_1] ne "input_net_transition"} {
            ::lagchar::fail "chain: $label$cell Y from A $kind template $template does not index the input transition first"
        }
        if {$first eq "" || [lindex $index 0] < $first} {
            set first [lindex $index 0]
        }
    }
    if {$first <= 0} {
        ::lagchar::fail "chain: ${label}first slew index $first is not positive"
    }
    return $first
}

# One table of a cell at one input slew and load, bilinear inside the grid
# as OpenSTA interpolates, all in library units
proc ::lagchar::chain::table_delay {library cell related output table slew load} {
    set library [borrowed "" {::lagchar::paths::input_file $library library}]
    set label "[file tail $library] $cell $output from $related $table"
    set groups [borrowed "$label: " {::lagchar::offgrid::written_groups $library $cell [list $table]}]
    set found {}
    foreach group $groups {
        if {[dict get $group output] eq $output && [dict get $group related_pin] eq $related
                && [dict get $group timing_type] eq "combinational" && [dict get $group when] eq ""
                && [dict exists $group tables $table]} {
            lappend found [dict get $group tables $table]
        }
    }
    if {[llength $found] != 1} {
        ::lagchar::fail "chain: $label: [llength $found] tables, not one"
    }
    set entry [lindex $found 0]
    return [borrowed "$label: " {::lagchar::offgrid::interpolate [dict get $entry index_1] \
        [dict get $entry index_2] [dict get $entry values] $slew $load}]
}

# OpenSTA run

# The log must be empty, so that any warning or error fails the run
proc ::lagchar::chain::check_log {text label log} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "Error*" $line]} {
            ::lagchar::fail "chain: $label: OpenSTA stopped on [::lagchar::mapping::shown $line], see $log"
        } elseif {[string match "Warning*" $line]} {
            ::lagchar::fail "chain: $label: OpenSTA warned [::lagchar::mapping::shown $line], see $log"
        }
        ::lagchar::fail "chain: $label: unexpected OpenSTA line [::lagchar::mapping::shown $line], see $log"
    }
}

proc ::lagchar::chain::positive {record field label path} {
    if {![dict exists $record {*}$field]} {
        ::lagchar::fail "chain: $label: record $path has no $field"
    }
    set value [dict get $record {*}$field]
    if {![::lagchar::finite $value] || $value <= 0} {
        ::lagchar::fail "chain: $label: $field in $path is \"$value\", not a positive number"
    }
    return $value
}

# The record that ring.tcl wrote, both start edges timed through every
# stage
proc ::lagchar::chain::read_result {path label limit} {
    if {![file isfile $path]} {
        ::lagchar::fail "chain: $label: OpenSTA wrote no record $path"
    }
    set record [string trim [::lagchar::read_text $path]]
    if {[catch {dict size $record}] || ![dict exists $record paths]} {
        ::lagchar::fail "chain: $label: record $path is not a dict with paths"
    }
    set stages [::lagchar::ring::setting stages]
    foreach field {pin_capacitance load period {input_slew rise} {input_slew fall}} {
        positive $record $field $label $path
    }
    set iterations [expr {[dict exists $record iterations] ? [dict get $record iterations] : ""}]
    if {![string is integer -strict $iterations] || $iterations < 1 || $iterations > $limit} {
        ::lagchar::fail "chain: $label: record $path gives \"$iterations\" iterations, not 1 to $limit"
    }
    set sum 0.0
    foreach edge {rise fall} {
        set arrival [positive $record [list paths $edge arrival] $label $path]
        set sum [expr {$sum + $arrival}]
        if {![dict exists $record paths $edge stages]
                || [llength [dict get $record paths $edge stages]] != $stages} {
            ::lagchar::fail "chain: $label: record $path does not give $stages stages from a $edge start"
        }
        foreach stage [dict get $record paths $edge stages] {
            foreach field {instance from_edge to_edge} {
                if {![dict exists $stage $field]} {
                    ::lagchar::fail "chain: $label: a $edge start stage in $path has no $field"
                }
            }
            foreach field {delay input_slew output_slew} {
                positive $stage $field "$label [dict get $stage instance] $edge start" $path
            }
        }
    }
    if {abs($sum - [dict get $record period]) > 1e-6} {
        ::lagchar::fail "chain: $label: period [dict get $record period] ps in $path is not the sum $sum ps of the arrivals"
    }
    return $record
}

# Record of the chain timed on one library: A pin capacitance (fF), slew
# iterations, input slews, both start edges stage by stage and the
# predicted period, times in ps. The one option, -iterations, limits the
# slew iterations.
proc ::lagchar::chain::run {library folder args} {
    variable script
    variable netlist
    variable top
    variable iterations
    variable settle_ps

    set limit $iterations
    if {[llength $args] % 2} {
        ::lagchar::fail "chain: options [list $args] are not names and values"
    }
    foreach {name value} $args {
        switch -- $name {
            -iterations {
                if {![string is integer -strict $value] || $value < 1} {
                    ::lagchar::fail "chain: iteration count \"$value\" is not a positive whole number"
                }
                set limit $value
            }
            default {
                ::lagchar::fail "chain: unknown option $name"
            }
        }
    }
    set library [borrowed "" {::lagchar::paths::input_file $library library}]
    set netlist_path [borrowed "" {::lagchar::paths::input_file $netlist netlist}]
    set script_path [borrowed "" {::lagchar::paths::input_file $script "OpenSTA script"}]
    set sta [auto_execok sta]
    if {$sta eq ""} {
        ::lagchar::fail "chain: sta is not on the PATH"
    }
    set first [first_slew $library]

    set label "chain on [file tail $library]"
    set run [::lagchar::paths::run_sta chain $sta $script_path LAGCHAR_CHAIN_SETTINGS $folder "chain settings" \
        [dict create library $library netlist $netlist_path top $top cell [::lagchar::ring::setting cell] \
            stages [::lagchar::ring::setting stages] first_slew $first iterations $limit settle $settle_ps] \
        $label ::lagchar::chain::check_log]

    set record [read_result [dict get $run record] $label $limit]
    dict set record log [dict get $run log]
    return $record
}

# Judgement

# Predicted period against the simulated one, within bound either way
proc ::lagchar::chain::period_error {predicted simulated} {
    variable bound
    foreach {name value} [list predicted $predicted simulated $simulated] {
        if {![::lagchar::finite $value] || $value <= 0} {
            ::lagchar::fail "chain: $name period \"$value\" is not a positive number"
        }
    }
    set difference [expr {double($predicted) - $simulated}]
    return [dict create predicted [expr {double($predicted)}] simulated [expr {double($simulated)}] \
        error_pct [expr {100.0 * $difference / $simulated}] pass [expr {abs($difference) <= $bound * $simulated}]]
}

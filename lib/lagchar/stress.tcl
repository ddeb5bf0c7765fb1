# NBTI threshold shift and stress profiles

namespace eval ::lagchar::stress {
    variable boltzmann 8.617333e-5
    variable zero_celsius 273.15
    variable default_n [expr {1.0 / 6}]

    # A year is 365.25 days
    variable seconds_per_year [expr {365.25 * 86400}]

    variable required_keys {A gamma Ea temperature_c vdd rbb state}
    variable optional_keys {n time_s time_years vg}
    variable device_fields {vgs vds vbs vth}
    variable number_keys {A gamma Ea n time_s time_years temperature_c vdd rbb}
}

# Threshold shift in volts from the reaction-diffusion law of "Forecast of
# Aging Impact on High-Frequency Circuit due to Performance Degradation"
# (section 2.2, equation 1), with Vg in volts, T in kelvin, t in seconds and
# Ea in eV: dVt = A * Vg^gamma * exp(-Ea / (k T)) * t^n
proc ::lagchar::stress::law {vg kelvin seconds A gamma Ea {n ""}} {
    variable boltzmann
    variable default_n
    if {$n eq ""} {
        set n $default_n
    }

    foreach {name value} [list Vg $vg T $kelvin t $seconds A $A gamma $gamma Ea $Ea n $n] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "stress law: $name is not a number ([shown $value])"
        }
    }
    if {$vg < 0} {
        ::lagchar::fail "stress law: Vg is negative ($vg V)"
    }
    if {$kelvin <= 0} {
        ::lagchar::fail "stress law: T is at or below 0 K ($kelvin K)"
    }
    if {$seconds < 0} {
        ::lagchar::fail "stress law: negative stress time ($seconds s)"
    }

    return [expr {$A * $vg ** $gamma * exp(-$Ea / ($boltzmann * $kelvin)) * $seconds ** $n}]
}

# User text on one short line, for error messages
proc ::lagchar::stress::shown {value} {
    set text [string trim [regsub -all {\s+} $value " "]]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return $text
}

proc ::lagchar::stress::load_profile {path} {
    if {![file exists $path]} {
        ::lagchar::fail "stress profile: $path is missing"
    }
    if {[catch {::lagchar::file_variables $path profile} values]} {
        ::lagchar::fail "stress profile $path: [shown $values]"
    }
    set profile [lindex $values 0]
    return [check_profile $profile "stress profile $path"]
}

# The profile with n filled in, or a one-line error naming the first fault
proc ::lagchar::stress::check_profile {profile {origin "stress profile"}} {
    variable required_keys
    variable optional_keys
    variable number_keys
    variable zero_celsius
    variable default_n

    if {[catch {dict size $profile} size] || 2 * $size != [llength $profile]} {
        ::lagchar::fail "$origin: not a list of distinct keys and values"
    }

    # Keys
    dict for {key value} $profile {
        if {$key ni $required_keys && $key ni $optional_keys} {
            ::lagchar::fail "$origin: unknown key [shown $key]"
        }
    }
    foreach key $required_keys {
        if {![dict exists $profile $key]} {
            ::lagchar::fail "$origin: missing key $key"
        }
    }
    set times {}
    foreach key {time_s time_years} {
        if {[dict exists $profile $key]} {
            lappend times $key
        }
    }
    if {[llength $times] == 0} {
        ::lagchar::fail "$origin: missing key time_years or time_s"
    }
    if {[llength $times] > 1} {
        ::lagchar::fail "$origin: both time_s and time_years are given"
    }
    if {![dict exists $profile n]} {
        dict set profile n $default_n
    }

    # Values
    foreach key $number_keys {
        if {[dict exists $profile $key] && ![::lagchar::finite [dict get $profile $key]]} {
            ::lagchar::fail "$origin: $key is not a number ([shown [dict get $profile $key]])"
        }
    }
    set time_key [lindex $times 0]
    if {[dict get $profile $time_key] < 0} {
        ::lagchar::fail "$origin: negative stress time ($time_key [dict get $profile $time_key])"
    }
    set celsius [dict get $profile temperature_c]
    if {$celsius + $zero_celsius <= 0} {
        ::lagchar::fail "$origin: temperature_c $celsius is at or below 0 K"
    }

    check_state_form [dict get $profile state] $origin
    if {![dict exists $profile vg]} {
        dict set profile vg gate
    }
    if {[dict get $profile vg] ni {gate overdrive}} {
        ::lagchar::fail "$origin: vg [shown [dict get $profile vg]] is neither gate nor overdrive"
    }
    return $profile
}

# A state is "all" or a dict of cell -> {pin value ...} with values 0 or 1.
# Pin names are checked against the cell by cell_state.
proc ::lagchar::stress::check_state_form {state origin} {
    if {$state eq "all"} {
        return
    }
    if {[catch {dict size $state} size] || $size == 0 || 2 * $size != [llength $state]} {
        ::lagchar::fail "$origin: state [shown $state] is neither all nor a dict of cells and pin values"
    }
    dict for {cell pins} $state {
        if {[catch {dict size $pins} size] || $size == 0 || 2 * $size != [llength $pins]} {
            ::lagchar::fail "$origin: state of [shown $cell] is not a dict of pins and logic values"
        }
        dict for {pin value} $pins {
            if {$value ni {0 1}} {
                ::lagchar::fail "$origin: state of [shown $cell]: pin [shown $pin] is [shown $value], not 0 or 1"
            }
        }
    }
}

# "all", or the named state of one cell checked against its input pins
proc ::lagchar::stress::cell_state {profile cell inputs} {
    set state [dict get $profile state]
    if {$state eq "all"} {
        return all
    }
    if {![dict exists $state $cell]} {
        ::lagchar::fail "stress state: no state for $cell"
    }
    set pins [dict get $state $cell]
    dict for {pin value} $pins {
        if {$pin ni $inputs} {
            ::lagchar::fail "stress state of $cell: unknown pin [shown $pin] (inputs [join $inputs { }])"
        }
    }
    foreach pin $inputs {
        if {![dict exists $pins $pin]} {
            ::lagchar::fail "stress state of $cell: no value for pin $pin"
        }
    }
    return $pins
}

proc ::lagchar::stress::seconds {profile} {
    variable seconds_per_year
    if {[dict exists $profile time_s]} {
        return [expr {double([dict get $profile time_s])}]
    }
    return [expr {[dict get $profile time_years] * $seconds_per_year}]
}

proc ::lagchar::stress::kelvin {profile} {
    variable zero_celsius
    return [expr {[dict get $profile temperature_c] + $zero_celsius}]
}

# Shift of one pfet stressed at Vg (|Vgs|) under a checked profile
proc ::lagchar::stress::shift {profile vg} {
    set constants [lmap key {A gamma Ea n} {dict get $profile $key}]
    return [law $vg [kelvin $profile] [seconds $profile] {*}$constants]
}

# Stress record

# Input pins of a cell in kit order
proc ::lagchar::stress::inputs {template cell} {
    set inputs {}
    foreach pin [dict get $template cells $cell pin_order] {
        if {[dict get $template cells $cell pins $pin direction] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# Input states of a cell that the profile asks for, each a dict of pin values
proc ::lagchar::stress::states {profile cell inputs} {
    set named [cell_state $profile $cell $inputs]
    if {$named ne "all"} {
        return [list $named]
    }
    return [::lagchar::arcs::assignments $inputs]
}

# ngspice name of the model device inside the kit's subcircuit of one device
proc ::lagchar::stress::device_path {device} {
    return "m.xdut.[string tolower [dict get $device name]].m[string tolower [dict get $device model]]"
}

# DC operating points of one cell at the profile's supply, bias and
# temperature, one per state, each printing the operating values of every pfet
proc ::lagchar::stress::operating_deck {corner profile cell netlist inputs states} {
    set vdd [dict get $profile vdd]
    set rbb [dict get $profile rbb]
    set parsed [::lagchar::netlist::parse_subckt [::lagchar::read_text $netlist] $cell]
    set sources {}
    foreach pin $inputs {
        lappend sources "v_$pin $pin 0 0"
    }
    set lines {}
    set index 0
    foreach state $states {
        dict for {pin value} $state {
            lappend lines "alter @v_$pin\[dc\] = [::lagchar::deck::number [expr {$value ? $vdd : 0.0}]]"
        }
        lappend lines op
        foreach device [dict get $parsed devices] {
            if {![string match *pfet* [dict get $device model]]} {
                continue
            }
            set path [device_path $device]
            foreach field {vgs vds vbs vth} {
                set name st${index}_[string tolower [dict get $device name]]_$field
                lappend lines "let $name = @$path\[$field\]" "print $name"
            }
        }
        incr index
    }
    return [::lagchar::deck::render [::lagchar::deck::template_text stress_op.sp] [dict create \
        CELL $cell CORNER [dict get $corner name] \
        MODELS [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        TEMP [dict get $profile temperature_c] NETLIST $netlist \
        VDD [::lagchar::deck::number $vdd] \
        VPB [::lagchar::deck::number [expr {$vdd + $rbb}]] \
        VNB [::lagchar::deck::number [expr {0.0 - $rbb}]] \
        INPUT_SOURCES [join $sources \n] \
        PORTS [::lagchar::netlist::ports [::lagchar::read_text $netlist] $cell] \
        STATES [join $lines \n]]]
}

# Operating values from the deck's output, keyed STATE,DEVICE,FIELD. Every
# pfet must be there in every state, each value a number.
proc ::lagchar::stress::parse_points {output pfets count} {
    variable device_fields
    set points {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp {^st\d} $line]} {
            continue
        }
        if {![regexp {^st(\d+)_(\S+)_(vgs|vds|vbs|vth) = (\S+)$} $line -> state device field value]} {
            ::lagchar::fail "stress: cannot read operating point line: $line"
        }
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "stress: $field of $device in state $state is not a number: $value"
        }
        dict set points $state,$device,$field $value
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach pfet $pfets {
            foreach field $device_fields {
                if {![dict exists $points $index,[string tolower $pfet],$field]} {
                    ::lagchar::fail "stress: no $field of $pfet in state $index"
                }
            }
        }
    }
    return $points
}

# Operating values of one device in one state
proc ::lagchar::stress::point {points index name} {
    variable device_fields
    set values {}
    foreach field $device_fields {
        dict set values $field [dict get $points $index,[string tolower $name],$field]
    }
    return $values
}

# Stress of one pfet at one operating point, from its normalised values. A
# pfet whose netlist drain sits above its netlist source conducts the other
# way, so its gate and body voltages are taken from the drain.
proc ::lagchar::stress::pfet_stress {values} {
    lassign [lmap field {vgs vds vbs vth} {dict get $values $field}] vgs vds vbs vth
    if {$vds < 0} {
        set vgs [expr {$vgs - $vds}]
        set vbs [expr {$vbs - $vds}]
    }
    return [dict create vgs $vgs vsb [expr {-$vbs}] threshold [expr {abs($vth)}] \
        stressed [expr {$vgs > abs($vth)}]]
}

# Record of one cell: every device with its shift, a pfet taking the largest
# over the states that stress it, an nfet none
proc ::lagchar::stress::select {profile devices states points} {
    if {[dict get $profile vg] eq "overdrive"} {
        ::lagchar::fail "stress: vg overdrive needs the body-effect fit, which is not built yet"
    }
    set record {}
    foreach device $devices {
        set name [dict get $device name]
        set entry [dict create model [dict get $device model] stressed 0 dvt 0.0]
        if {[string match *pfet* [dict get $device model]]} {
            set index 0
            foreach state $states {
                set stress [pfet_stress [point $points $index $name]]
                if {[dict get $stress stressed]} {
                    set dvt [shift $profile [dict get $stress vgs]]
                    if {![dict get $entry stressed] || $dvt > [dict get $entry dvt]} {
                        set entry [dict merge $entry $stress [dict create state $state dvt $dvt]]
                    }
                }
                incr index
            }
        }
        dict set record $name $entry
    }
    return $record
}

# Stops when a device of a cell's record shifts past the bound in volts,
# naming the device with the largest shift
proc ::lagchar::stress::check_bound {record cell origin bound} {
    if {![::lagchar::finite $bound]} {
        ::lagchar::fail "$origin: shift bound [shown $bound] is not a number"
    }
    if {[catch {dict size $record} size] || $size == 0 || 2 * $size != [llength $record]} {
        ::lagchar::fail "$origin: record of $cell is not a dict of devices"
    }

    set largest ""
    set largest_dvt 0.0
    dict for {name entry} $record {
        if {[catch {dict get $entry dvt} dvt] || ![::lagchar::finite $dvt]} {
            ::lagchar::fail "$origin: $cell [shown $name] has no shift that is a number"
        }
        if {$largest eq "" || $dvt > $largest_dvt} {
            set largest $name
            set largest_dvt $dvt
        }
    }

    if {$largest_dvt > $bound} {
        ::lagchar::fail [format "%s: %s %s shifted by %.1f mV, past the %g mV that the shift-method study compared" \
            $origin $cell $largest [expr {1000.0 * $largest_dvt}] [expr {1000.0 * $bound}]]
    }

    # The study compared no shift below 0 either
    dict for {name entry} $record {
        if {[dict get $entry dvt] < 0} {
            ::lagchar::fail [format "%s: %s %s shifted by %.1f mV, below the 0 mV that the shift-method study starts from" \
                $origin $cell $name [expr {1000.0 * [dict get $entry dvt]}]]
        }
    }
}

# Shifts of the stressed devices of a record, as netlist parameters take them
proc ::lagchar::stress::shifts {record} {
    set shifts {}
    dict for {name entry} $record {
        if {[dict get $entry stressed]} {
            dict set shifts $name [dict get $entry dvt]
        }
    }
    return $shifts
}

# Stress records of the corner's cells, written to build/stress/CORNER
proc ::lagchar::stress::records {corner profile template build} {
    set origin "stress profile"
    if {[dict exists $corner stress]} {
        append origin " [dict get $corner stress]"
    }
    set bound [::lagchar::shift::largest_compared]

    set jobs {}
    set plans {}
    foreach cell [dict get $corner cells] {
        set netlist [file join [dict get $corner netlist_dir] $cell.spice]
        set inputs [inputs $template $cell]
        set states [states $profile $cell $inputs]
        set devices [dict get [::lagchar::netlist::parse_subckt [::lagchar::read_text $netlist] $cell] devices]
        set pfets {}
        foreach device $devices {
            if {[string match *pfet* [dict get $device model]]} {
                lappend pfets [dict get $device name]
            }
        }
        lappend jobs [dict create name $cell/stress deck [operating_deck $corner $profile $cell $netlist $inputs $states] \
            parse [list ::lagchar::stress::parse_output $pfets [llength $states]]]
        dict set plans $cell [dict create devices $devices states $states]
    }
    set results [::lagchar::pool::run $jobs -build $build]

    set folder [file join $build stress [dict get $corner name]]
    file mkdir $folder
    set records {}
    dict for {cell plan} $plans {
        set result [dict get $results $cell/stress]
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "stress: $cell: its operating-point deck failed"
        }
        set record [select $profile [dict get $plan devices] [dict get $plan states] [dict get $result values]]

        # The law has no limit of its own, so that a wrong constant shows in
        # its value. The gate-series source is only known to be right up to
        # the study's largest shift.
        check_bound $record $cell $origin $bound

        set text "# stress record of $cell at [dict get $corner name], written by lagchar\n"
        append text "set profile [list $profile]\n"
        append text "set devices [list $record]\n"
        ::lagchar::write_atomic [file join $folder $cell.tcl] $text
        dict set records $cell $record
    }
    return $records
}

# Pool parse command
proc ::lagchar::stress::parse_output {pfets count output} {
    return [parse_points $output $pfets $count]
}

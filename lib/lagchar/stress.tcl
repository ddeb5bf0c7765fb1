# NBTI threshold shift and stress profiles

namespace eval ::lagchar::stress {
    variable boltzmann 8.617333e-5
    variable zero_celsius 273.15
    variable default_n [expr {1.0 / 6}]

    # A year is 365.25 days
    variable seconds_per_year [expr {365.25 * 86400}]

    variable required_keys {A gamma Ea temperature_c vdd rbb state}
    variable optional_keys {n time_s time_years}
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
    set scope [interp create -safe]
    try {
        $scope invokehidden source $path
        set profile [$scope eval {set profile}]
    } on error message {
        ::lagchar::fail "stress profile $path: [shown $message]"
    } finally {
        interp delete $scope
    }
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

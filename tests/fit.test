source [file join [file dirname [file normalize [info script]]] common.tcl]

set fit_cases [file join $::cases_dir fits]
set fit_scratch [file join /tmp lagchar_fit_test[pid]]
file delete -force $fit_scratch
file mkdir $fit_scratch

proc fit_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line: $message"
    }
    return $message
}

proc fit_within {actual expected share} {
    expr {abs($actual - $expected) <= $share * abs($expected)}
}

proc fit_series {name} {
    ::lagchar::fit::read_series [file join $::fit_cases $name]
}

proc fit_sqrt {name {options {}}} {
    set series [fit_series $name]
    ::lagchar::fit::sqrt_law [dict get $series rbb_v] [dict get $series s] [dict get $series s_error] $options
}

# A scratch copy of a text, for the garbled files
proc fit_scratch_file {name text} {
    set path [file join $::fit_scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

set fit_files {flat.csv log_law.csv short.csv sqrt_high.csv sqrt_law.csv sqrt_low.csv}
set fit_ten_years 315360000

# Log law

test fit-log-1 {S = 2.5 is recovered within 1% from the committed series} -body {
    set series [fit_series log_law.csv]
    set fit [::lagchar::fit::log_law [dict get $series time_s] [dict get $series rate_percent]]
    list [fit_within [dict get $fit S] 2.5 0.01] [llength [dict get $fit residuals]] \
        [expr {[dict get $fit standard_error] > 0 && [dict get $fit rms] > 0}] [dict exists $fit predicted]
} -result {1 10 1 0}

test fit-log-2 {the 10-year point held out is predicted from the other nine within 1%} -body {
    set series [fit_series log_law.csv]
    set times [dict get $series time_s]
    set rates [dict get $series rate_percent]
    set fit [::lagchar::fit::log_law $times $rates 9]
    set predicted [dict get $fit predicted]
    list [dict get $fit held_time] [expr {[dict get $fit held_rate] == [lindex $rates 9]}] \
        [llength [dict get $fit residuals]] [fit_within [dict get $fit S] 2.5 0.01] \
        [expr {abs($predicted - [dict get $fit S] * log10($fit_ten_years + 1.0)) < 1e-12}] \
        [expr {abs([dict get $fit prediction_error] - ([lindex $rates 9] - $predicted)) < 1e-12}] \
        [fit_within $predicted [lindex $rates 9] 0.01]
} -result [list $fit_ten_years 1 9 1 1 1 1]

# Made-up points at t = 9, 99 and 999 s give x = log10(t + 1) = 1, 2 and 3.
# With rates 2.1, 3.9 and 6.2:
#   sum x y = 1 * 2.1 + 2 * 3.9 + 3 * 6.2 = 2.1 + 7.8 + 18.6 = 28.5
#   sum x^2 = 1 + 4 + 9 = 14
#   S = 28.5 / 14 = 2.0357142857
#   residuals 2.1 - 28.5/14 = 0.9/14, 3.9 - 57/14 = -2.4/14, 6.2 - 85.5/14 = 1.3/14
#   sum of squares (0.81 + 5.76 + 1.69) / 196 = 8.26 / 196 = 0.0421428571
#   standard error sqrt(0.0421428571 / (3 - 1) / 14) = sqrt(0.0015051020) = 0.0387956
#   rms sqrt(0.0421428571 / 3) = 0.1185227
test fit-log-3 {S and its standard error from three points against the least-squares arithmetic} -body {
    set fit [::lagchar::fit::log_law {9 99 999} {2.1 3.9 6.2}]
    lassign [dict get $fit residuals] first second third
    list [fit_within [dict get $fit S] 2.0357142857 1e-9] \
        [fit_within $first [expr {0.9 / 14}] 1e-9] [fit_within $second [expr {-2.4 / 14}] 1e-9] \
        [fit_within $third [expr {1.3 / 14}] 1e-9] \
        [fit_within [dict get $fit standard_error] 0.0387956 1e-5] [fit_within [dict get $fit rms] 0.1185227 1e-5]
} -result {1 1 1 1 1 1}

test fit-log-4 {short, mismatched and garbled series fail with one line} -body {
    list [fit_stop {::lagchar::fit::log_law {1 10} {0.75 2.6}}] \
        [fit_stop {::lagchar::fit::log_law {1 10 100} {0.75 2.6 5.0} 1}] \
        [fit_stop {::lagchar::fit::log_law {1 10 100} {0.75 2.6}}] \
        [fit_stop {::lagchar::fit::log_law {1 ten 100} {0.75 2.6 5.0}}] \
        [fit_stop {::lagchar::fit::log_law {1 10 100} {0.75 NaN 5.0}}] \
        [fit_stop {::lagchar::fit::log_law {1 10 Inf} {0.75 2.6 5.0}}] \
        [fit_stop {::lagchar::fit::log_law {0 10 100} {0.75 2.6 5.0}}] \
        [fit_stop {::lagchar::fit::log_law "1 \{10 100" {0.75 2.6 5.0}}] \
        [fit_stop {::lagchar::fit::log_law {1 10 100 1000} {0.75 2.6 5.0 7.5} 4}] \
        [fit_stop {::lagchar::fit::log_law {1 10 100 1000} {0.75 2.6 5.0 7.5} last}]
} -result {{fit: the log law needs 3 points and has 2}\
    {fit: the log law needs 3 points and has 2 after holding one out}\
    {fit: 3 times against 2 rates}\
    {fit: times point 1 reads "ten", not a finite number}\
    {fit: rates point 1 reads "NaN", not a finite number}\
    {fit: times point 2 reads "Inf", not a finite number}\
    {fit: stress time point 0 is 0 s, not positive}\
    {fit: the times are not a list}\
    {fit: held-out point "4" is not an index of the 4 points}\
    {fit: held-out point "last" is not an index of the 4 points}}

# Degradation rate

# Fresh 1.6 ns and aged 2.0 ns: f = 625 MHz and 500 MHz, and
# (625 - 500) / 625 = 0.2, so 20%. A period 9.74% longer gives
# f_aged / f_fresh = 1 / 1.0974 = 0.9112448, so 8.87552%, not 9.74%.
test fit-degradation-1 {the rate from two periods against values worked out in the test} -body {
    list [fit_within [::lagchar::fit::degradation 1.6e-9 2.0e-9] 20.0 1e-12] \
        [fit_within [::lagchar::fit::degradation 1.6581e-9 [expr {1.6581e-9 * 1.0974}]] 8.87552 1e-6] \
        [::lagchar::fit::degradation 1.6e-9 1.6e-9]
} -result {1 1 0.0}

test fit-degradation-2 {a missing, zero or garbled period fails with one line} -body {
    list [fit_stop {::lagchar::fit::degradation 1.6e-9 0}] \
        [fit_stop {::lagchar::fit::degradation "" 1.7e-9}] \
        [fit_stop {::lagchar::fit::degradation -1.6e-9 1.7e-9}] \
        [fit_stop {::lagchar::fit::degradation 1.6e-9 1.7ns}]
} -result {{fit: the aged period "0" is not a positive number}\
    {fit: the fresh period "" is not a positive number}\
    {fit: the fresh period "-1.6e-9" is not a positive number}\
    {fit: the aged period "1.7ns" is not a positive number}}

# Square-root law

test fit-sqrt-1 {a = -2.47, b = 0.3 and c = 4.09 are recovered within 1% and b is inside the search} -body {
    set fit [fit_sqrt sqrt_law.csv]
    list [fit_within [dict get $fit a] -2.47 0.01] [fit_within [dict get $fit b] 0.3 0.01] \
        [fit_within [dict get $fit c] 4.09 0.01] [dict get $fit at_bound] [llength [dict get $fit residuals]] \
        [expr {[dict get $fit rms] < 0.002}]
} -result {1 1 1 {} 6 1}

test fit-sqrt-2 {b = 0 is found at the low end of the search and flagged} -body {
    set fit [fit_sqrt sqrt_low.csv]
    list [dict get $fit b] [dict get $fit at_bound] [fit_within [dict get $fit a] -2.47 0.01] \
        [fit_within [dict get $fit c] 4.09 0.01]
} -result {0.0 low 1 1}

test fit-sqrt-3 {b = 6 beyond the search stops at its high end, 4 V, and is flagged} -body {
    set fit [fit_sqrt sqrt_high.csv]
    list [dict get $fit b] [dict get $fit at_bound]
} -result {4.0 high}

test fit-sqrt-4 {narrowed bounds on either side of b = 0.3 stop at the nearer end and flag it} -body {
    set below [fit_sqrt sqrt_law.csv {b_low 0 b_high 0.2 steps 20}]
    set above [fit_sqrt sqrt_law.csv {b_low 0.4 b_high 1.0 steps 60}]
    set fine [fit_sqrt sqrt_law.csv {b_low 0.1 b_high 0.5 steps 40}]
    list [dict get $below b] [dict get $below at_bound] [dict get $above b] [dict get $above at_bound] \
        [fit_within [dict get $fine b] 0.3 0.01] [dict get $fine at_bound]
} -result {0.2 high 0.4 low 1 {}}

test fit-sqrt-5 {the flat series is refused with its line} -body {
    fit_stop {fit_sqrt flat.csv}
} -result {fit: refused: the spread of S, 0.04677, is within its fit noise of 0.06 (twice the largest standard error)}

test fit-sqrt-6 {the short series is refused} -body {
    fit_stop {fit_sqrt short.csv}
} -result {fit: refused: 3 points are too few for a, b and c (the square-root law needs 4)}

# Spread of 1.0 against twice the largest error, which sits first or last
# and is either 0.5 (at the limit, refused) or 0.4375 (fitted)
test fit-sqrt-7 {the spread rule takes the largest and smallest value and the largest error in either order} -body {
    set biases {0 0.25 0.5 1.0}
    set values {2.0 1.5 1.25 1.0}
    set reversed [lreverse $values]
    set results {}
    foreach errors {{0.5 0.1 0.1 0.1} {0.1 0.1 0.1 0.5}} {
        lappend results [dict get [::lagchar::fit::flat $values $errors] flat] \
            [dict get [::lagchar::fit::flat $reversed $errors] flat] \
            [string match "fit: refused: *" [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors}]]
    }
    foreach errors {{0.4375 0.1 0.1 0.1} {0.1 0.1 0.1 0.4375}} {
        lappend results [dict get [::lagchar::fit::flat $values $errors] flat] \
            [dict get [::lagchar::fit::flat $reversed $errors] flat] \
            [dict exists [::lagchar::fit::sqrt_law $biases $values $errors] a]
    }
    set results
} -result {1 1 1 1 1 1 0 0 1 0 0 1}

test fit-sqrt-8 {the least sum of squares wins in either order, the first of equals} -body {
    set small {b 0.3 sse 1.0e-6}
    set large {b 0.31 sse 1.1e-6}
    set equal {b 0.29 sse 1.0e-6}
    list [dict get [::lagchar::fit::least [list $small $large]] b] \
        [dict get [::lagchar::fit::least [list $large $small]] b] \
        [dict get [::lagchar::fit::least [list $small $equal]] b] \
        [fit_stop {::lagchar::fit::least {}}]
} -result {0.3 0.3 0.3 {fit: no b candidate to choose from}}

test fit-sqrt-9 {the series in reversed order gives the same best b} -body {
    set series [fit_series sqrt_law.csv]
    set forward [fit_sqrt sqrt_law.csv]
    set backward [::lagchar::fit::sqrt_law [lreverse [dict get $series rbb_v]] [lreverse [dict get $series s]] \
        [lreverse [dict get $series s_error]]]
    list [expr {[dict get $forward b] == [dict get $backward b]}] \
        [expr {abs([dict get $forward a] - [dict get $backward a]) < 1e-9}] \
        [expr {abs([dict get $forward c] - [dict get $backward c]) < 1e-9}]
} -result {1 1 1}

test fit-sqrt-10 {a b at which every sqrt(RBB + b) is equal is skipped, and a series with no other fails} -body {
    list [::lagchar::fit::line_at {0.5 0.5 0.5 0.5} {1.0 1.2 1.4 1.6} 0.3] \
        [fit_stop {::lagchar::fit::sqrt_law {0.5 0.5 0.5 0.5} {1.0 1.2 1.4 1.6} {0.01 0.01 0.01 0.01}}]
} -result {{} {fit: the RBB points give sqrt(RBB + b) no spread at any b from 0.0 to 4.0 V}}

test fit-sqrt-11 {search options that are not a rising range of whole steps, or reach below RBB + b = 0, fail, and RBB + b = 0 itself is searched} -body {
    set biases {0 0.2 0.4 0.6}
    set shifted {0.2 0.4 0.6 0.8}
    set curved [lmap bias $shifted {expr {4.0 - 2.0 * sqrt($bias - 0.2)}}]
    set values {2.7 2.4 2.2 2.0}
    set errors {0.01 0.01 0.01 0.01}
    list [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {b_high 0}}] \
        [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {steps 0}}] \
        [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {steps 2.5}}] \
        [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {limit 3}}] \
        [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {b_low}}] \
        [fit_stop {::lagchar::fit::sqrt_law $biases $values $errors {b_low -0.1}}] \
        [dict get [::lagchar::fit::sqrt_law $shifted $curved $errors {b_low -0.2 b_high 0.2 steps 40}] at_bound] \
        [fit_stop {::lagchar::fit::sqrt_law $shifted $values $errors {b_low -0.25}}]
} -result {{fit: the b search from 0.0 to 0 V in 400 steps is not a rising range in a whole number of steps}\
    {fit: the b search from 0.0 to 4.0 V in 0 steps is not a rising range in a whole number of steps}\
    {fit: the b search from 0.0 to 4.0 V in 2.5 steps is not a rising range in a whole number of steps}\
    {fit: unknown option limit (known: b_low, b_high, steps)}\
    {fit: options b_low are not names and values}\
    {fit: the b search starts at -0.1 V, which puts RBB + b below 0 at RBB = 0 V}\
    low\
    {fit: the b search starts at -0.25 V, which puts RBB + b below 0 at RBB = 0.2 V}}

test fit-sqrt-12 {negative, mismatched and garbled points fail with one line before any refusal} -body {
    list [fit_stop {::lagchar::fit::sqrt_law {0 -0.2 0.4 0.6} {2.7 2.4 2.2 2.0} {0.01 0.01 0.01 0.01}}] \
        [fit_stop {::lagchar::fit::sqrt_law {0 0.2 0.4 0.6} {2.7 2.4 2.2 2.0} {0.01 -0.01 0.01 0.01}}] \
        [fit_stop {::lagchar::fit::sqrt_law {0 0.2 0.4} {2.7 2.4 2.2 2.0} {0.01 0.01 0.01 0.01}}] \
        [fit_stop {::lagchar::fit::sqrt_law {0 0.2 0.4 0.6} {2.7 2.4 2.2 2.0} {0.01 0.01 0.01}}] \
        [fit_stop {::lagchar::fit::sqrt_law {0 0.2 0.4} {2.7 x 2.2} {0.01 0.01 0.01}}] \
        [fit_stop {::lagchar::fit::sqrt_law {0 0.2 0.4 0.6} {2.7 2.4 2.2 2.0} {0.01 0.01 {} 0.01}}]
} -result {{fit: RBB point 1 is -0.2 V, below 0}\
    {fit: error point 1 is -0.01, below 0}\
    {fit: 3 biases against 4 values}\
    {fit: 4 biases against 3 errors}\
    {fit: values point 1 reads "x", not a finite number}\
    {fit: errors point 2 reads "", not a finite number}}

# Series files

test fit-read-1 {a committed series reads as its columns} -body {
    set series [fit_series log_law.csv]
    list [dict keys $series] [llength [dict get $series time_s]] [lindex [dict get $series time_s] end] \
        [lindex [dict get $series rate_percent] 0]
} -result [list {time_s rate_percent} 10 $fit_ten_years 0.8328]

test fit-read-2 {garbled copies fail with one line naming the file and line} -body {
    set good [::lagchar::read_text [file join $fit_cases sqrt_law.csv]]
    set lines [split $good \n]
    set copies [dict create \
        letter [string map {2.73690 2.7x690} $good] \
        empty_field [string map {2.73690 {}} $good] \
        short_row [string map {0.0,2.73690,0.0010 0.0,2.73690} $good] \
        long_row [string map {0.0,2.73690,0.0010 0.0,2.73690,0.0010,1} $good] \
        blank_line [join [linsert $lines 4 ""] \n] \
        not_a_number [string map {2.73690 nan} $good] \
        late_comment [join [linsert $lines 3 "# note"] \n] \
        number_header [string map {rbb_v,s,s_error 0,s,s_error} $good] \
        twice_header [string map {rbb_v,s,s_error s,s,s_error} $good] \
        header_only [join [lrange $lines 0 1] \n] \
        comment_only [lindex $lines 0] \
        empty {}]
    set results {}
    dict for {name text} $copies {
        set path [fit_scratch_file $name.csv $text]
        lappend results [string map [list $path FILE] [fit_stop {::lagchar::fit::read_series $path}]]
    }
    lappend results [string map [list $fit_scratch SCRATCH] \
        [fit_stop {::lagchar::fit::read_series [file join $fit_scratch none.csv]}]]
} -result {{fit: FILE line 3: s reads "2.7x690", not a finite number}\
    {fit: FILE line 3: s reads "", not a finite number}\
    {fit: FILE line 3 has 2 fields, not 3}\
    {fit: FILE line 3 has 4 fields, not 3}\
    {fit: FILE line 5 has 0 fields, not 3}\
    {fit: FILE line 3: s reads "nan", not a finite number}\
    {fit: FILE line 4 has 1 fields, not 3}\
    {fit: FILE line 2: header column "0" is not a name}\
    {fit: FILE line 2: header names s twice}\
    {fit: FILE has a header and no rows}\
    {fit: FILE has no header line}\
    {fit: FILE has no header line}\
    {fit: cannot read SCRATCH/none.csv: no such file or directory}}

# Generator

test fit-generate-1 {the generator run into a scratch folder gives the committed files byte for byte} -body {
    set folder [file join $fit_scratch generated]
    exec [info nameofexecutable] [file join $fit_cases generate.tcl] $folder
    set results [list [lsort [lmap path [glob -directory $folder *] {file tail $path}]]]
    foreach name $fit_files {
        lappend results [expr {[::lagchar::read_text [file join $folder $name]] eq
            [::lagchar::read_text [file join $fit_cases $name]]}]
    }
    set results
} -result [list $fit_files 1 1 1 1 1 1]

test fit-generate-2 {each committed file names its generator and seed on its first line} -body {
    lmap name $fit_files {
        regexp {^# written by tests/cases/fits/generate\.tcl with seed [0-9]+: .*deviation} \
            [lindex [split [::lagchar::read_text [file join $fit_cases $name]] \n] 0]
    }
} -result {1 1 1 1 1 1}

file delete -force $fit_scratch
cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc bias_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

# Thresholds from known figures, with extra volts added at chosen Vsb
proc bias_sweep {vt0 gamma phi vsbs {extras {}}} {
    set thresholds {}
    foreach vsb $vsbs {
        set vt [expr {$vt0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
        foreach {at extra} $extras {
            if {abs($vsb - $at) < 1e-9} {
                set vt [expr {$vt + $extra}]
            }
        }
        lappend thresholds $vt
    }
    return $thresholds
}

proc bias_within {actual expected share} {
    return [expr {abs($actual - $expected) <= $share * abs($expected)}]
}

proc bias_recovered {fit vt0 gamma phi} {
    return [list [bias_within [dict get $fit vt0] $vt0 0.01] [bias_within [dict get $fit gamma_b] $gamma 0.01] \
        [bias_within [dict get $fit phi_s] $phi 0.01]]
}

set bias_vsbs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set bias_known {vt0 0.6 gamma_b 0.3 phi_s 0.7}

# Fit

test bias-fit-1 {figures with phi_s near the low end of the search are recovered within 1%} -body {
    set fit [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.45 0.35 0.3037 $bias_vsbs]]
    list {*}[bias_recovered $fit 0.45 0.35 0.3037] [dict get $fit bound]
} -result {1 1 1 {}}

test bias-fit-2 {figures with phi_s near the high end of the search are recovered within 1%} -body {
    set fit [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.9 0.28 1.1862 $bias_vsbs]]
    list {*}[bias_recovered $fit 0.9 0.28 1.1862] [dict get $fit bound]
} -result {1 1 1 {}}

test bias-fit-3 {a sweep with forward-biased points is recovered within 1%} -body {
    set vsbs {-0.25 -0.1 0 0.2 0.4 0.6 0.8 1.0}
    bias_recovered [::lagchar::bias::fit $vsbs [bias_sweep 0.6 0.4 0.7 $vsbs]] 0.6 0.4 0.7
} -result {1 1 1}

test bias-fit-4 {the search runs 901 candidates from 0.3 to 1.2 V and flags a result on either bound} -body {
    list [dict get [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 0.2 $bias_vsbs]] phi_s] \
        [dict get [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 0.2 $bias_vsbs]] bound] \
        [dict get [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 2.0 $bias_vsbs]] phi_s] \
        [dict get [::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 2.0 $bias_vsbs]] bound]
} -result {0.3 low 1.2 high}

test bias-fit-5 {a phi_s search that is not a rising range in whole steps fails} -body {
    list [bias_stop {::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 0.7 $bias_vsbs] {phi_low 0}}] \
        [bias_stop {::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 0.7 $bias_vsbs] {phi_high 0.3}}] \
        [bias_stop {::lagchar::bias::fit $bias_vsbs [bias_sweep 0.5 0.3 0.7 $bias_vsbs] {phi_steps 0}}]
} -result {{bias: the phi_s search from 0 to 1.2 V in 900 steps is not a rising range of positive volts in a whole number of steps}\
    {bias: the phi_s search from 0.3 to 0.3 V in 900 steps is not a rising range of positive volts in a whole number of steps}\
    {bias: the phi_s search from 0.3 to 1.2 V in 0 steps is not a rising range of positive volts in a whole number of steps}}

# Least sum of squares

test bias-least-1 {the least sum wins in either order} -body {
    set small {name small sse 1.0e-6}
    set large {name large sse 1.1e-6}
    list [dict get [::lagchar::bias::least [list $small $large]] name] \
        [dict get [::lagchar::bias::least [list $large $small]] name]
} -result {small small}

test bias-least-2 {the first of two equal sums wins} -body {
    list [dict get [::lagchar::bias::least {{name first sse 2e-6} {name second sse 2e-6}}] name] \
        [dict get [::lagchar::bias::least {{name second sse 2e-6} {name first sse 2e-6}}] name]
} -result {first second}

test bias-least-3 {no candidate fails} -body {
    bias_stop {::lagchar::bias::least {}}
} -result {bias: no phi_s candidate to choose from}

# Residual check

test bias-check-1 {a point 2.1 mV off the relation fails, in both signs} -body {
    set result {}
    foreach extra {0.0021 -0.0021} {
        set check [::lagchar::bias::check $bias_known $bias_vsbs [bias_sweep 0.6 0.3 0.7 $bias_vsbs [list 0.4 $extra]]]
        lappend result [format %.4f [dict get $check worst]] [dict get $check at] [dict get $check pass]
    }
    set result
} -result {0.0021 0.4 0 -0.0021 0.4 0}

test bias-check-2 {a point 1.9 mV off the relation passes, in both signs} -body {
    set result {}
    foreach extra {0.0019 -0.0019} {
        set check [::lagchar::bias::check $bias_known $bias_vsbs [bias_sweep 0.6 0.3 0.7 $bias_vsbs [list 0.4 $extra]]]
        lappend result [format %.4f [dict get $check worst]] [dict get $check at] [dict get $check pass]
    }
    set result
} -result {0.0019 0.4 1 -0.0019 0.4 1}

# With gamma_b = 0 the relation is exactly Vt0, and 2^-7 V is exact in binary
test bias-check-3 {a residual equal to the limit passes} -body {
    set fit {vt0 0.5 gamma_b 0 phi_s 0.7}
    list [dict get [::lagchar::bias::check $fit {0 0.5 1} {0.5 0.5078125 0.5} 0.0078125] pass] \
        [dict get [::lagchar::bias::check $fit {0 0.5 1} {0.5 0.5078126 0.5} 0.0078125] pass]
} -result {1 0}

test bias-check-4 {the larger of two unequal residuals is the worst, in either order} -body {
    set first [::lagchar::bias::check $bias_known $bias_vsbs \
        [bias_sweep 0.6 0.3 0.7 $bias_vsbs {0.2 0.0012 0.8 -0.0017}]]
    set second [::lagchar::bias::check $bias_known $bias_vsbs \
        [bias_sweep 0.6 0.3 0.7 $bias_vsbs {0.2 -0.0017 0.8 0.0012}]]
    list [format %.4f [dict get $first worst]] [dict get $first at] \
        [format %.4f [dict get $second worst]] [dict get $second at]
} -result {-0.0017 0.8 -0.0017 0.2}

test bias-check-5 {the first of two equal residuals is the worst} -body {
    set check [::lagchar::bias::check {vt0 0.5 gamma_b 0 phi_s 0.7} {0 0.5 1} {0.5 0.5078125 0.4921875}]
    list [dict get $check worst] [dict get $check at]
} -result {0.0078125 0.5}

test bias-check-6 {a fit without its figures or with a garbled one fails} -body {
    list [bias_stop {::lagchar::bias::check {vt0 0.5 gamma_b 0.3} {0 0.5} {0.5 0.6}}] \
        [bias_stop {::lagchar::bias::check {vt0 0.5 gamma_b x phi_s 0.7} {0 0.5} {0.5 0.6}}] \
        [bias_stop {::lagchar::bias::check {vt0 0.5 gamma_b 0.3 phi_s 0} {0 0.5} {0.5 0.6}}] \
        [bias_stop {::lagchar::bias::check $bias_known {} {}}] \
        [bias_stop {::lagchar::bias::check $bias_known {0 0.5} {0.5 0.6} 0}]
} -result {{bias: the fit has no phi_s} {bias: the fit's gamma_b is "x", not a number}\
    {bias: the fit's phi_s of 0 V is not positive} {bias: no points to check against the relation}\
    {bias: the residual limit "0" is not a positive number}}

# Unseen points

test bias-unseen-1 {unseen points are judged like sweep points, 2.1 mV off failing and 1.9 mV off passing} -body {
    set vsbs {0.45 0.75}
    list [dict get [::lagchar::bias::unseen $bias_known $bias_vsbs $vsbs \
            [bias_sweep 0.6 0.3 0.7 $vsbs {0.75 -0.0021}]] pass] \
        [dict get [::lagchar::bias::unseen $bias_known $bias_vsbs $vsbs \
            [bias_sweep 0.6 0.3 0.7 $vsbs {0.75 0.0019}]] pass]
} -result {0 1}

test bias-unseen-2 {a point that the sweep holds is not unseen} -body {
    bias_stop {::lagchar::bias::unseen $bias_known $bias_vsbs {0.45 0.5} [bias_sweep 0.6 0.3 0.7 {0.45 0.5}]}
} -result {bias: Vsb 0.5 V is a point of the fitted sweep, not an unseen one}

# Forward bias

test bias-forward-1 {the relation holds for forward bias short of phi_s} -body {
    set vt [::lagchar::bias::relation {vt0 0.6 gamma_b 0.3 phi_s 0.5} -0.499]
    expr {abs($vt - (0.6 + 0.3 * (sqrt(0.001) - sqrt(0.5)))) < 1e-12}
} -result 1

test bias-forward-2 {a forward bias at or past phi_s gives one clear line} -body {
    list [bias_stop {::lagchar::bias::relation {vt0 0.6 gamma_b 0.3 phi_s 0.5} -0.6}] \
        [bias_stop {::lagchar::bias::relation {vt0 0.6 gamma_b 0.3 phi_s 0.5} -0.5}]
} -result {{bias: forward bias Vsb = -0.6 V reaches past phi_s = 0.5 V, where the body-effect relation is undefined}\
    {bias: forward bias Vsb = -0.5 V reaches past phi_s = 0.5 V, where the body-effect relation is undefined}}

test bias-forward-3 {a checked point past phi_s gives the same line} -body {
    bias_stop {::lagchar::bias::check {vt0 0.6 gamma_b 0.3 phi_s 0.5} {0 -0.6} {0.6 0.5}}
} -result {bias: forward bias Vsb = -0.6 V reaches past phi_s = 0.5 V, where the body-effect relation is undefined}

test bias-forward-4 {a sweep forward-biased to the top of the search fails with one line, and just short of it fits} -body {
    list [bias_stop {::lagchar::bias::fit {-1.2 0 0.5 1} {0.3 0.6 0.7 0.8}}] \
        [dict get [::lagchar::bias::fit {-1.199 0 0.5 1} {0.3 0.6 0.7 0.8}] phi_s]
} -result {{bias: the sweep reaches a forward bias of Vsb = -1.2 V, past every phi_s of the search (0.3 to 1.2 V)} 1.2}

test bias-forward-5 {the relation of a garbled Vsb fails} -body {
    bias_stop {::lagchar::bias::relation $bias_known NaN}
} -result {bias: Vsb "NaN" is not a number}

# Garbled and short sweeps

test bias-sweep-1 {lists of unequal length fail} -body {
    bias_stop {::lagchar::bias::fit {0 0.1 0.2 0.3} {0.6 0.61 0.62}}
} -result {bias: the sweep has 4 Vsb values and 3 thresholds}

test bias-sweep-2 {a Vsb or threshold that is not a number fails} -body {
    list [bias_stop {::lagchar::bias::fit {0 0.1 x 0.3} {0.6 0.61 0.62 0.63}}] \
        [bias_stop {::lagchar::bias::fit {0 0.1 0.2 0.3} {0.6 0.61 Inf 0.63}}] \
        [bias_stop {::lagchar::bias::fit {0 0.1 0.2 0.3} "0.6 0.61 \{0.62 0.63"}]
} -result {{bias: the sweep has a Vsb of "x", which is not a number}\
    {bias: the sweep has a threshold of "Inf" at Vsb 0.2 V, which is not a number}\
    {bias: the sweep is not two lists of numbers}}

test bias-sweep-3 {two points are too few and three are enough} -body {
    list [bias_stop {::lagchar::bias::fit {0 0.5} {0.6 0.7}}] \
        [dict exists [::lagchar::bias::fit {0 0.5 1} [bias_sweep 0.6 0.3 0.7 {0 0.5 1}]] phi_s]
} -result {{bias: the sweep has 2 points, and a fit of Vt0, gamma_b and phi_s needs 3} 1}

test bias-sweep-4 {three points at two biases are too few} -body {
    bias_stop {::lagchar::bias::fit {0 0.5 0.50} {0.6 0.7 0.7}}
} -result {bias: the sweep has 2 distinct Vsb values, and a fit of Vt0, gamma_b and phi_s needs 3}

# Constant-current threshold

# |Id| = 1 pA * exp(|Vgs| / 40 mV) reaches 1 uA at |Vgs| = 0.04 * ln(1e6) =
# 0.552620422 V, between grid points, where log|Id| is linear
test bias-threshold-1 {threshold of an exponential curve between grid points, either sign of current} -body {
    set xs {}
    for {set mv 0} {$mv <= 800} {incr mv 10} {
        lappend xs [expr {$mv / 1000.0}]
    }
    set ys [lmap x $xs {expr {-1e-12 * exp($x / 0.04)}}]
    set vt [::lagchar::bias::threshold $xs $ys 1e-6 test]
    set vt_positive [::lagchar::bias::threshold $xs [lmap y $ys {expr {-$y}}] 1e-6 test]
    list [expr {abs($vt - 0.552620422) < 1e-9}] [expr {$vt == $vt_positive}]
} -result {1 1}

test bias-threshold-2 {a curve above the criterion at its off end or never reaching it fails} -body {
    set xs {0 0.1 0.2 0.3}
    set ys {1e-9 1e-8 1e-7 1e-6}
    list [bias_stop {::lagchar::bias::threshold $xs $ys 1e-9 pfet}] \
        [bias_stop {::lagchar::bias::threshold $xs $ys 2e-6 nfet}]
} -result {{bias: pfet: |Id| is above 1e-09 A at |Vgs| = 0 V} {bias: nfet: |Id| never reaches 2e-06 A}}

# Deck and ngspice output

set bias_corner {name tt_025C_1v80 process tt temp 25 vdd 1.8}

test bias-deck-1 {reverse bias puts the pfet body above its source and the nfet body below} -body {
    set plan [::lagchar::bias::plan $bias_corner]
    set result {}
    foreach name {pfet nfet} {
        set deck [::lagchar::bias::deck $bias_corner $plan $name]
        foreach pattern {{^vd d 0 .*$} {^X0 .*$} {^foreach body .*$} {^  dc vg .*$}} {
            regexp -line $pattern $deck line
            lappend result $line
        }
    }
    set result
} -result {{vd d 0 -5.000000e-02} {X0 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}\
    {foreach body 0.000000e+00 1.000000e-01 2.000000e-01 3.000000e-01 4.000000e-01 5.000000e-01 6.000000e-01 7.000000e-01 8.000000e-01 9.000000e-01 1.000000e+00 4.500000e-01 7.500000e-01}\
    {  dc vg 0 -1.800000e+00 -1.000000e-03}\
    {vd d 0 5.000000e-02} {X0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}\
    {foreach body 0.000000e+00 -1.000000e-01 -2.000000e-01 -3.000000e-01 -4.000000e-01 -5.000000e-01 -6.000000e-01 -7.000000e-01 -8.000000e-01 -9.000000e-01 -1.000000e+00 -4.500000e-01 -7.500000e-01}\
    {  dc vg 0 1.800000e+00 1.000000e-03}}

test bias-plan-1 {a |Vsb| outside 0 to the supply fails} -body {
    list [bias_stop {::lagchar::bias::plan $bias_corner {unseen {-0.01}}}] \
        [bias_stop {::lagchar::bias::plan $bias_corner {biases {0 0.5 1.81}}}] \
        [bias_stop {::lagchar::bias::plan {vdd 1.8005}}] \
        [bias_stop {::lagchar::bias::deck $bias_corner [::lagchar::bias::plan $bias_corner] nokit}]
} -result {{bias: |Vsb| of -0.01 V lies outside 0 to the supply of 1.8 V}\
    {bias: |Vsb| of 1.81 V lies outside 0 to the supply of 1.8 V}\
    {bias: supply 1.8005 V is not a whole number of 1 mV steps}\
    {bias: no device nokit (the sweep has pfet and nfet)}}

# A short plan: Vgs in 100 mV steps to 0.4 V, three fitted biases and one
# unseen. |Id| = 1 nA * 10^(|Vgs| / 0.1 V) * 10^(-|Vsb|) crosses 100 nA x
# 0.42 / 0.15 = 280 nA at |Vgs| = 0.1 * (log10(280) + |Vsb| / 1).
set bias_short_plan [::lagchar::bias::plan {vdd 0.4} {step_mv 100 biases {0 0.1 0.2} unseen {0.15}}]

proc bias_output {polarity bodies {skip_row -1}} {
    set lines {}
    foreach body $bodies {
        lappend lines "lagchar_body [format %.6e [expr {-$polarity * $body}]]" \
            "Index   v-sweep         i(vd)" "--------------------------------"
        for {set index 0} {$index < 5} {incr index} {
            if {$index == $skip_row} {
                continue
            }
            set vgs [expr {$polarity * $index * 0.1}]
            set current [expr {-$polarity * 1e-9 * 10 ** ($index - $body)}]
            lappend lines [format "%d\t%.9e\t%.9e" $index $vgs $current]
        }
    }
    return [join $lines \n]
}

test bias-parse-1 {thresholds of both devices come back in plan order} -body {
    set result {}
    foreach {name polarity} {pfet -1 nfet 1} {
        set values [::lagchar::bias::parse $bias_short_plan $name [bias_output $polarity {0.15 0 0.2 0.1}]]
        foreach key {vt_0 vt_1 vt_2 vt_3} bias {0 0.1 0.2 0.15} {
            set expected [expr {0.1 * (log10([::lagchar::bias::current $bias_short_plan $name] / 1e-9) + $bias)}]
            lappend result [expr {abs([dict get $values $key] - $expected) < 1e-9}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test bias-parse-2 {a missing curve, a curve at another bias and a missing row fail} -body {
    list [bias_stop {::lagchar::bias::parse $bias_short_plan nfet [bias_output 1 {0 0.1 0.2}]}] \
        [bias_stop {::lagchar::bias::parse $bias_short_plan nfet [bias_output 1 {0 0.1 0.2 0.3}]}] \
        [bias_stop {::lagchar::bias::parse $bias_short_plan pfet [bias_output -1 {0 0.1 0.2 0.15} 2]}] \
        [bias_stop {::lagchar::bias::parse $bias_short_plan pfet [bias_output -1 {0 0.1 0.1 0.2 0.15}]}]
} -result {{bias: ngspice printed no nfet curve at |Vsb| 0.15 V}\
    {bias: ngspice printed a nfet curve at |Vsb| 0.3 V, which the sweep does not run}\
    {bias: pfet curve 0 has row 3 where row 2 was due}\
    {bias: ngspice printed the pfet curve at body 1.000000e-01 V twice}}

# Slowest arc of a written library

proc bias_group {output related type when rise fall {loads {0.0005 0.05}}} {
    set tables {}
    foreach kind {cell_rise cell_fall} value [list $rise $fall] {
        dict set tables $kind [dict create index_1 {0.01 1.5} index_2 $loads values [list [list 0.001 $value] {1 2}]]
    }
    return [dict create output $output related_pin $related timing_sense negative_unate timing_type $type \
        when $when tables $tables]
}

test bias-slowest-1 {the larger of two unequal delays is the slowest, in either order} -body {
    set first [bias_group Y A combinational "" 0.030 0.020]
    set second [bias_group Y B combinational "" 0.010 0.031]
    list [dict get [::lagchar::bias::slowest [list $first $second] 0.01 cell] arc] \
        [dict get [::lagchar::bias::slowest [list $first $second] 0.01 cell] kind] \
        [dict get [::lagchar::bias::slowest [list $second $first] 0.01 cell] arc] \
        [dict get [::lagchar::bias::slowest [list $second $first] 0.01 cell] value]
} -result {{Y B negative_unate combinational {}} cell_fall {Y B negative_unate combinational {}} 0.031}

test bias-slowest-2 {the first of two equal delays is the slowest} -body {
    set first [bias_group Y A combinational "B" 0.030 0.020]
    set second [bias_group Y A combinational "!B" 0.030 0.020]
    list [lindex [dict get [::lagchar::bias::slowest [list $first $second] 0.01 cell] arc] end] \
        [lindex [dict get [::lagchar::bias::slowest [list $second $first] 0.01 cell] arc] end]
} -result {B !B}

test bias-slowest-3 {a table that starts at another slew, an empty cell and a garbled value fail} -body {
    set group [bias_group Y A combinational "" 0.030 0.020]
    set garbled [bias_group Y A combinational "" x 0.020]
    list [bias_stop {::lagchar::bias::slowest [list $group] 0.02 cell}] \
        [bias_stop {::lagchar::bias::slowest {} 0.01 cell}] \
        [bias_stop {::lagchar::bias::slowest [list $garbled] 0.01 cell}]
} -result {{bias: cell A to Y negative_unate combinational cell_rise starts at slew 0.01, not 0.02}\
    {bias: cell has no cell_rise or cell_fall table}\
    {bias: cell A to Y negative_unate combinational cell_rise has no value at its first slew and largest load}}

test bias-arc-1 {the same arc is found in another library, and a missing arc or another load fails} -body {
    set groups [list [bias_group Y A combinational "" 0.030 0.020] [bias_group Y B combinational "" 0.033 0.021]]
    set arc {Y B negative_unate combinational {}}
    list [dict get [::lagchar::bias::arc_point $groups $arc cell_rise 0.01 0.05 rbb] value] \
        [bias_stop {::lagchar::bias::arc_point $groups {Y C negative_unate combinational {}} cell_rise 0.01 0.05 rbb}] \
        [bias_stop {::lagchar::bias::arc_point $groups $arc cell_rise 0.01 0.06 rbb}]
} -result {0.033 {bias: rbb has no cell_rise table for C to Y negative_unate combinational}\
    {bias: rbb B to Y negative_unate combinational cell_rise has its largest load at 0.05, not 0.06}}

# A disable group carries scalar transition tables, which the reader skips
set bias_liberty {library (tiny) {
    cell ("tiny__ebuf_1") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0032500000, 0.1280000000");
                    values ("0.0800000000, 0.0810000000", \
                        "0.1200000000, 0.1210000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0032500000, 0.1280000000");
                    values ("0.0300000000, 0.0310000000", \
                        "0.0500000000, 0.0510000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
}

test bias-groups-1 {delay groups of a cell with scalar transition tables} -body {
    set path [file join [::tcltest::temporaryDirectory] bias_disable.lib]
    ::lagchar::write_atomic $path $bias_liberty
    set groups [::lagchar::bias::delay_groups $path tiny__ebuf_1]
    file delete $path
    set slowest [::lagchar::bias::slowest $groups 0.01 tiny__ebuf_1]
    list [llength $groups] [dict keys [dict get [lindex $groups 0] tables]] [dict get $slowest arc] \
        [dict get $slowest kind] [dict get $slowest value]
} -result {1 {cell_rise cell_fall} {Z TE_B positive_unate three_state_disable {}} cell_rise 0.0810000000}

test bias-groups-2 {a missing library fails} -body {
    bias_stop {::lagchar::bias::delay_groups [file join [::tcltest::temporaryDirectory] nokit.lib] tiny__ebuf_1}
} -result "bias: library [file join [::tcltest::temporaryDirectory] nokit.lib] is missing"

# Slowest arcs of a written library against others
set bias_sample [file join $::project_root liberty tt_025C_1v80.lib]

test bias-slowest-changes-1 {a library against itself changes by 0% at each cell's slowest arc} -body {
    set rows [::lagchar::bias::slowest_changes $bias_sample [list $bias_sample] \
        {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__ebufn_2} 0.01]
    lmap row $rows {
        list [dict get $row cell] [dict get $row slowest kind] \
            [format %.2f [dict get $row changes $bias_sample percent]]
    }
} -result {{sky130_fd_sc_hd__nor2_1 cell_rise 0.00} {sky130_fd_sc_hd__ebufn_2 cell_rise 0.00}}

test bias-slowest-changes-2 {a missing library stops} -body {
    bias_stop {::lagchar::bias::slowest_changes $bias_sample [list [file join $::project_root liberty none.lib]] \
        sky130_fd_sc_hd__nor2_1 0.01}
} -match glob -result {*none.lib*}

cleanupTests

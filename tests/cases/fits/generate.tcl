# synthetic series for tests/fit.test: tclsh generate.tcl ?folder?

set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set generator tests/cases/fits/generate.tcl

# Unit-deviation noise as the sum of twelve uniforms less 6
proc noise {} {
    set sum 0.0
    for {set draw 0} {$draw < 12} {incr draw} {
        set sum [expr {$sum + rand()}]
    }
    return [expr {$sum - 6.0}]
}

proc write_series {name comment header rows} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel "# written by $::generator with $comment"
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

proc sqrt_rows {seed biases a b c deviation error} {
    expr {srand($seed)}
    lmap bias $biases {
        set value [expr {$a * sqrt($bias + $b) + $c + $deviation * [noise]}]
        list [format %.1f $bias] [format %.5f $value] [format %.4f $error]
    }
}

proc sqrt_comment {seed a b c deviation error} {
    return "seed $seed: S = a * sqrt(RBB + b) + c with a = $a, b = $b V, c = $c,\
        near-normal noise (sum of twelve uniforms) of deviation $deviation on S, error column $error"
}

set sqrt_header rbb_v,s,s_error
set biases {0 0.2 0.4 0.6 0.8 1.0}
file mkdir $folder

# log law
expr {srand(1101)}
set times {1 10 100 1000 10000 100000 1000000 10000000 100000000 315360000}
write_series log_law.csv \
    "seed 1101: rate = S * log10(t + 1) with S = 2.5 percent, near-normal noise (sum of twelve uniforms) of deviation 0.05 percent" \
    time_s,rate_percent [lmap time $times {
        list $time [format %.4f [expr {2.5 * log10($time + 1.0) + 0.05 * [noise]}]]
    }]

# square-root law
write_series sqrt_law.csv [sqrt_comment 1102 -2.47 0.3 4.09 0.001 0.001] $sqrt_header \
    [sqrt_rows 1102 $biases -2.47 0.3 4.09 0.001 0.001]
write_series sqrt_low.csv [sqrt_comment 1103 -2.47 0 4.09 0.001 0.001] $sqrt_header \
    [sqrt_rows 1103 $biases -2.47 0 4.09 0.001 0.001]
write_series sqrt_high.csv [sqrt_comment 1104 -8.0 6.0 22.0 0.0002 0.0002] $sqrt_header \
    [sqrt_rows 1104 $biases -8.0 6.0 22.0 0.0002 0.0002]

# refused series
write_series flat.csv [sqrt_comment 1105 0 0 2.0 0.01 0.03] $sqrt_header \
    [sqrt_rows 1105 $biases 0 0 2.0 0.01 0.03]
write_series short.csv [sqrt_comment 1106 -2.47 0.3 4.09 0.001 0.001] $sqrt_header \
    [sqrt_rows 1106 {0 0.5 1.0} -2.47 0.3 4.09 0.001 0.001]

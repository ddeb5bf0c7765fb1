source [file join [file dirname [file normalize [info script]]] common.tcl]

test smoke-1 {package loads and writes atomically} -body {
    set path [file join [makeDirectory smoke] out.txt]
    ::lagchar::write_atomic $path "text"
    ::lagchar::read_text $path
} -result text

cleanupTests

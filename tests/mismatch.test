# Tests of the mismatch yield table

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts mismatch.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases mismatch]
set floor {name gain min 12}
set window {name offset min -25 max 25}

proc rounded {figures} {
    set result {}
    foreach key {count mean sigma worst where yield} {
        set value [dict get $figures $key]
        if {[string is double -strict $value]} {
            set value [format %.4g $value]
        }
        lappend result $key $value
    }
    return $result
}

test statistics-known {four samples give their mean, sample sigma, worst and yield} -body {
    rounded [mismatch::statistics $floor {s1 10 s2 12 s3 14 s4 16}]
} -result {count 4 mean 13 sigma 2.582 worst 10 where s1 yield 0.75}

test statistics-order {the worst sample is found when it comes last} -body {
    rounded [mismatch::statistics $floor {s4 16 s3 14 s2 12 s1 10}]
} -result {count 4 mean 13 sigma 2.582 worst 10 where s1 yield 0.75}

test statistics-window {a window takes the sample nearest or beyond either edge, in both orders} -body {
    list [dict get [mismatch::statistics $window {a -20 b 30 c 4}] worst] \
        [dict get [mismatch::statistics $window {c 4 b 30 a -20}] worst] \
        [dict get [mismatch::statistics $window {a -20 c 4}] worst]
} -result {30 30 -20}

test statistics-edge {a sample on the limit counts as inside} -body {
    dict get [mismatch::statistics $floor {a 12 b 13}] yield
} -result 1.0

test statistics-one {one sample gives no sigma and fails} -body {
    mismatch::statistics $floor {a 13}
} -returnCodes error -match glob -result {*1 samples, too few*}

test document-table {the table gives each row's figures and marks a worst sample outside} -body {
    set config [crossings::read_config [file join $cases mismatch.toml]]
    set text [mismatch::document $config [file join $cases run] {heading}]
    lrange [split $text \n] 4 7
} -result {{| Row | Limit | Samples | Mean | Sigma | Worst | Worst sample | Inside the limit |} |---|---|---|---|---|---|---|---| {| gain | at least 12 dB | 4 | 13 | 2.582 | 10* | typ sample 1 | 75.0% |} {| offset | at least -25, at most 25 mV | 4 | 3 | 20.69 | 30* | typ sample 3 | 75.0% |}}

test document-missing {a run folder with no values fails} -body {
    set config [crossings::read_config [file join $cases mismatch.toml]]
    mismatch::document $config [file join $cases nothing] {heading}
} -returnCodes error -match glob -result {read_values: no values*}

test document-short {a row with fewer samples than its configuration asks fails} -setup {
    set folder [makeDirectory short]
    file mkdir [file join $folder spec]
    set channel [open [file join $folder spec values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    foreach sample {1 2 3 4} value {10 12 14 16} {
        puts $channel "gain,typ sample $sample,$value,dB,schematic"
    }
    foreach sample {1 2 3} value {-20 4 30} {
        puts $channel "offset,typ sample $sample,$value,mV,schematic"
    }
    close $channel
} -body {
    set config [crossings::read_config [file join $cases mismatch.toml]]
    mismatch::document $config $folder {heading}
} -cleanup {
    removeDirectory short
} -returnCodes error -result {document: row offset has 3 of its 4 samples}

test document-garbled {a value that is no number fails} -setup {
    set folder [makeDirectory garbled]
    file mkdir [file join $folder spec]
    set channel [open [file join $folder spec values.csv] w]
    puts $channel "row,where,value,unit,netlist\ngain,typ sample 1,nan,dB,schematic"
    close $channel
} -body {
    set config [crossings::read_config [file join $cases mismatch.toml]]
    mismatch::document $config $folder {heading}
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*garbled line: gain,typ sample 1,nan*}

cleanupTests

# Tests of the mismatch table

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts mismatch.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases mismatch]
set floor {name gain min 12}
set window {name offset min -25 max 25}

proc rounded {figures} {
    set result {}
    foreach key {count mean sigma below above worst where inside} {
        set value [dict get $figures $key]
        if {[string is double -strict $value]} {
            set value [format %.4g $value]
        }
        lappend result $key $value
    }
    return $result
}

test statistics-known {four samples give their mean, sample sigma, distance, worst and share inside} -body {
    rounded [mismatch::statistics $floor {s1 10 s2 12 s3 14 s4 16}]
} -result {count 4 mean 13 sigma 2.582 below 0.3873 above {} worst 10 where s1 inside 0.75}

test statistics-order {the worst sample is found when it comes last} -body {
    rounded [mismatch::statistics $floor {s4 16 s3 14 s2 12 s1 10}]
} -result {count 4 mean 13 sigma 2.582 below 0.3873 above {} worst 10 where s1 inside 0.75}

test statistics-distances {a window gives the distance to each limit, the nearer one smaller, in both orders} -body {
    set first [mismatch::statistics $window {a 4 b 6 c 8 d 10}]
    set second [mismatch::statistics $window {d 10 c 8 b 6 a 4}]
    list [format %.3f [dict get $first below]] [format %.3f [dict get $first above]] \
        [format %.3f [dict get $second below]] [format %.3f [dict get $second above]]
} -result {12.394 6.971 12.394 6.971}

test statistics-beyond {a mean beyond its limit gives a negative distance} -body {
    format %.3f [dict get [mismatch::statistics $floor {a 9 b 11}] below]
} -result -1.414

test statistics-flat {samples with no spread give no distance and fail} -body {
    mismatch::statistics $floor {a 13 b 13}
} -returnCodes error -match glob -result {*no spread*}

test corner-one {the corner is taken from the samples' names} -body {
    mismatch::corner gain {{fast_hot sample 1} 3 {fast_hot sample 2} 4}
} -result fast_hot

test corner-mixed {samples from two corners in one row fail} -body {
    mismatch::corner gain {{typ sample 1} 3 {fast_hot sample 2} 4}
} -returnCodes error -match glob -result {*2 corners*}

test corner-garbled {a value that is no mismatch sample fails} -body {
    mismatch::corner gain {typ 3}
} -returnCodes error -match glob -result {*no mismatch sample*}

test statistics-window {a window takes the sample nearest or beyond either edge, in both orders} -body {
    list [dict get [mismatch::statistics $window {a -20 b 30 c 4}] worst] \
        [dict get [mismatch::statistics $window {c 4 b 30 a -20}] worst] \
        [dict get [mismatch::statistics $window {a -20 c 4}] worst]
} -result {30 30 -20}

test statistics-edge {a sample on the limit counts as inside} -body {
    dict get [mismatch::statistics $floor {a 12 b 13}] inside
} -result 1.0

test statistics-one {one sample gives no sigma and fails} -body {
    mismatch::statistics $floor {a 13}
} -returnCodes error -match glob -result {*1 samples, too few*}

test document-table {the table gives each row's figures and marks a worst sample outside} -body {
    set config [crossings::read_config [file join $cases mismatch.toml]]
    set text [mismatch::document $config [file join $cases run] {heading}]
    lrange [split $text \n] 4 7
} -result {{| Row | Corner | Limit | Samples | Mean | Sigma | Lower limit (sigma) | Upper limit (sigma) | Worst | Worst sample | Inside the limit |} |---|---|---|---|---|---|---|---|---|---|---| {| gain | typ | at least 12 dB | 4 | 13 | 2.582 | 0.39 | - | 10* | typ sample 1 | 75.0% |} {| offset | typ | at least -25, at most 25 mV | 4 | 3 | 20.69 | 1.35 | 1.06 | 30* | typ sample 3 | 75.0% |}}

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

# Tests of the datasheet's reductions

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts datasheet.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases datasheet]
set config [file join [file dirname [file normalize [info script]]] .. datasheet datasheet.toml]

# Write a scratch file that cleanupTests removes, and give its path
proc scratch {name text} {
    makeFile $text $name
}

# Make a wave of a DC level and two tones on a uniform grid
proc wave {start step count} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $step}]
        lappend times $time
        lappend values [expr {0.2 + 0.3 * sin(2 * $pi * 100e6 * $time + 0.7)
            + 0.05 * cos(2 * $pi * 110e6 * $time)}]
    }
    list $times $values
}

test tone-known {each tone's amplitude is found, with no leak into an empty bin} -body {
    set signal [wave 30e-9 0.1e-9 1001]
    lmap frequency {100e6 110e6 90e6} {format %.6f [datasheet::tone $signal $frequency]}
} -result {0.300000 0.050000 0.000000}

test tone-partial {a window that holds no whole number of periods fails} -body {
    datasheet::tone [wave 30e-9 0.1e-9 1001] 105e6
} -returnCodes error -match glob -result {*not whole periods*}

test tone-grid {a sample off the uniform grid fails} -body {
    lassign [wave 30e-9 0.1e-9 1001] times values
    lset times 500 [expr {[lindex $times 500] + 0.03e-9}]
    datasheet::tone [list $times $values] 100e6
} -returnCodes error -match glob -result {*not evenly spaced*}

test wave-case {a wrdata file is read and a 31.623 mV tone gives 20 dB over -40 dBm} -body {
    set signal [datasheet::read_wave [file join $cases wave.txt] "time vd"]
    list [llength [lindex $signal 0]] \
        [format %.3f [datasheet::gain_db [datasheet::tone $signal 100e6]]] \
        [format %.4f [expr {1000 * [datasheet::tone $signal 300e6]}]]
} -result {201 20.000 1.0000}

test wave-missing {a missing wrdata file fails} -body {
    datasheet::read_wave [file join $cases absent.txt] "time vd"
} -returnCodes error -match glob -result {read_wave: no data*}

test wave-header {a file under another header fails} -body {
    datasheet::read_wave [scratch header.txt " frequency s11_db\n 1 2\n 3 4\n"] "time vd"
} -returnCodes error -match glob -result {*header is 'frequency s11_db', not 'time vd'}

test wave-garbled {a line that is no pair of numbers fails} -body {
    datasheet::read_wave [scratch garbled.txt " time vd\n 1e-9 0.5\n 2e-9 nan\n"] "time vd"
} -returnCodes error -match glob -result {*garbled line: 2e-9 nan}

test wave-short {a file of one point fails} -body {
    datasheet::read_wave [scratch short.txt " time vd\n 1e-9 0.5\n"] "time vd"
} -returnCodes error -match glob -result {*fewer than two points}

test gain-level {ten times the available amplitude is 20 dB, a tenth is -20 dB} -body {
    list [format %.3f [datasheet::gain_db 31.623e-3]] [format %.3f [datasheet::gain_db 0.31623e-3]]
} -result {20.000 -20.000}

test gain-zero {an amplitude of zero has no level} -body {
    datasheet::gain_db 0.0
} -returnCodes error -match glob -result {*no level in dB}

test largest-order {the largest value is found where it lies, in both orders} -body {
    list [datasheet::largest {3.1e9 4.8e9} {-14.2 -9.5}] [datasheet::largest {4.8e9 3.1e9} {-9.5 -14.2}]
} -result {{4.8e9 -9.5} {4.8e9 -9.5}}

test signoff-values {the sign-off figures are read by row and corner} -body {
    set found [datasheet::signoff_values [file join $cases values.csv] {cg_hg cg_lg} {typ fast_hot}]
    list [dict get $found cg_hg fast_hot] [dict get $found cg_lg typ]
} -result {14.3 3.0}

test signoff-corner {a corner that the run lacks fails} -body {
    datasheet::signoff_values [file join $cases values.csv] {cg_hg} {typ warm}
} -returnCodes error -match glob -result {*has no cg_hg at warm}

test signoff-missing {a missing values file fails} -body {
    datasheet::signoff_values [file join $cases absent.csv] {cg_hg} {typ}
} -returnCodes error -match glob -result {read_values: no values*}

test spectrum-case {the 40 bins are read in order} -body {
    set bins [datasheet::read_spectrum [file join $cases spectrum.txt]]
    list [expr {[llength $bins] / 2}] [lindex $bins 0] [lindex $bins 19] [lindex $bins 17]
} -result {40 10000000.0 -20.5 -78.0}

test spectrum-short {a spectrum that lacks a bin fails} -body {
    set channel [open [file join $cases spectrum.txt] r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    datasheet::read_spectrum [scratch short.txt [join $lines \n]]
} -returnCodes error -match glob -result {*holds 39 bins, not 40}

test spectrum-grid {a bin off the 10 MHz grid fails} -body {
    set channel [open [file join $cases spectrum.txt] r]
    set text [string map {1.000000e+08 1.050000e+08} [read $channel]]
    close $channel
    datasheet::read_spectrum [scratch grid.txt $text]
} -returnCodes error -match glob -result {*bin 10 is at 105000000.0 Hz, not 100 MHz}

test spectrum-garbled {a level that is no number fails} -body {
    datasheet::read_spectrum [scratch garbled.txt "1.0e7 -inf\n"]
} -returnCodes error -match glob -result {*garbled line: 1.0e7 -inf}

test corner-typ {the typical corner of the datasheet's configuration is read} -body {
    set corner [datasheet::corner $config typ]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {tt 2.5 27}

test corner-absent {a corner that the configuration lacks fails} -body {
    datasheet::corner $config slow_cold
} -returnCodes error -match glob -result {*has no corner slow_cold}

test model-clean {a testbench that ends on no failure passes} -body {
    datasheet::model_failures [scratch clean.log "cg_hg_db = 15.8\nfailures = 0\n"]
} -result {}

test model-finish {the note that vvp prints at $finish may follow the failures line} -body {
    datasheet::model_failures [scratch finish.log "failures = 0\nmodel/micromixer_tb.sv:314: \$finish called at 9 (1s)\n"]
} -result {}

test model-failed {a testbench that reports failures fails} -body {
    datasheet::model_failures [scratch failed.log "cg_hg_db = 15.8\nfailures = 2\n"]
} -returnCodes error -match glob -result {*reports 2 failures}

test model-silent {a testbench with no failures line fails} -body {
    datasheet::model_failures [scratch silent.log "cg_hg_db = 15.8\n"]
} -returnCodes error -match glob -result {*did not end on its failures line}

test model-early {a failures line followed by more output fails} -body {
    datasheet::model_failures [scratch early.log "failures = 0\ncg_hg_db = 15.8\n"]
} -returnCodes error -match glob -result {*did not end on its failures line}

test quoted {a gnuplot string keeps its quotes, backslashes and line breaks} -body {
    datasheet::quoted "a \"b\" c\\d\ne"
} -result {"a \"b\" c\\d\ne"}

cleanupTests

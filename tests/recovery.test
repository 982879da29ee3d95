# Tests of the recovery measurement

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts recovery.tcl]

# Sample a 100 MHz IF tone whose amplitude follows a function of time, every 10 ps from start to stop
proc if_tone {start stop envelope} {
    set times {}
    set values {}
    set count [expr {round(($stop - $start) / 10e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * 10e-12}]
        lappend times $time
        lappend values [expr {[apply $envelope $time] * cos(2 * acos(-1) * 100e6 * $time + 0.7)}]
    }
    list $times $values
}

# Scale a list of samples
proc scaled {scale values} {
    lmap value $values {expr {$scale * $value}}
}

# Write samples as wrdata does, one time and one value a row
proc write_wave {path times values} {
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel " $time  $value "
    }
    close $channel
}

# Recovery in ns of a step run from 15 to 110 ns against a reference amplitude of 1
proc recovery_ns {envelope} {
    lassign [if_tone 15e-9 110e-9 $envelope] times values
    set errors [recovery::gain_errors $times $values 1.0 20e-9 100e6 0.5e-9]
    expr {[recovery::settling $errors 20e-9 1.0 20e-9] * 1e9}
}

# An overload of twice the amplitude before the step at 20 ns, then the given settling
set low_tail {{time} {expr {$time < 20e-9 ? 2.0 : 1.0 - 0.5 * exp(-($time - 20e-9) / 10e-9)}}}
set high_tail {{time} {expr {$time < 20e-9 ? 2.0 : 1.0 + 0.5 * exp(-($time - 20e-9) / 10e-9)}}}

test amplitude-known {amplitude of a 0.3 V tone over one IF period} -body {
    lassign [if_tone 30e-9 40e-9 {{time} {expr {0.3}}}] times values
    expr {abs([recovery::amplitude $times $values 100e6] - 0.3) < 1e-6}
} -result 1

# The mean deficit over a window that starts t after the step is 0.316*exp(-t/10 ns), which reaches 1 dB
# at 10.67 ns, and the mean excess at 9.52 ns. The part of the envelope at twice the IF moves each by
# under 1 ns.
test recovery-low-tail {a gain that recovers from below} -body {
    expr {abs([recovery_ns $low_tail] - 10.67) < 1.0}
} -result 1

test recovery-high-tail {a gain that recovers from above} -body {
    expr {abs([recovery_ns $high_tail] - 9.52) < 1.0}
} -result 1

# Two upsets after the step, 30 to 38 ns and 42 to 47 ns, of unequal size in either order
# A window that starts up to about 2 ns before the second upset ends can still read within 1 dB, so the
# answer lies between 24.5 and 27 ns, well clear of the first upset's 16 to 18 ns.
proc two_upsets {first second} {
    set envelope [list {time} [string map [list FIRST $first SECOND $second] {
        expr {$time < 20e-9 ? 2.0 : ($time > 30e-9 && $time < 38e-9 ? FIRST
                                    : ($time > 42e-9 && $time < 47e-9 ? SECOND : 1.0))}
    }]]
    set recovery [recovery_ns $envelope]
    expr {$recovery >= 24.5 && $recovery <= 27.0 ? "later" : $recovery}
}

test recovery-larger-last {the later upset sets the time when it is the larger} -body {
    two_upsets 2.5 4.0
} -result later

test recovery-larger-first {the later upset sets the time when it is the smaller} -body {
    two_upsets 4.0 2.5
} -result later

test recovery-immediate {a gain that is right from the step gives zero} -body {
    recovery_ns {{time} {expr {$time < 20e-9 ? 2.0 : 1.0}}}
} -result 0.0

test recovery-never {a gain that never returns within 1 dB is an error} -body {
    recovery_ns {{time} {expr {$time < 20e-9 ? 2.0 : 1.2}}}
} -returnCodes error -match glob -result {*still 1.58 dB off*}

test recovery-too-late {a gain that returns with too little of the run left is an error} -body {
    recovery_ns {{time} {expr {$time < 85e-9 ? 2.0 : 1.0}}}
} -returnCodes error -match glob -result {*for only*}

test recovery-no-reference {a reference amplitude of zero is an error} -body {
    lassign [if_tone 15e-9 110e-9 $low_tail] times values
    recovery::gain_errors $times $values 0.0 20e-9 100e6 0.5e-9
} -returnCodes error -match glob -result {*reference amplitude*}

test recovery-starts-late {samples that begin after the step are an error} -body {
    lassign [if_tone 25e-9 110e-9 $low_tail] times values
    recovery::gain_errors $times $values 1.0 20e-9 100e6 0.5e-9
} -returnCodes error -match glob -result {*after the step*}

test main-both-modes {the bench's files give both figures, each from its own reference} -setup {
    set folder [makeDirectory recovery_run]
    lassign [if_tone 30e-9 40e-9 {{time} {expr {1.0}}}] times values
    write_wave [file join $folder recovery_hg_reference.txt] $times [scaled 0.02 $values]
    write_wave [file join $folder recovery_lg_reference.txt] $times [scaled 0.005 $values]
    lassign [if_tone 15e-9 110e-9 $low_tail] times values
    write_wave [file join $folder recovery_hg_step.txt] $times [scaled 0.02 $values]
    lassign [if_tone 15e-9 110e-9 $high_tail] times values
    write_wave [file join $folder recovery_lg_step.txt] $times [scaled 0.005 $values]
} -body {
    recovery::main $folder
} -cleanup {
    removeDirectory recovery_run
} -result 0 -match regexp -output {recovery_hg_ns = (9\.[5-9]|1[01]\.[0-9])0\n.*recovery_lg_ns = (8\.[5-9]|9\.[0-9]|10\.[0-4])0\n}

test main-missing {a missing run gives no figure for that mode and a failure} -setup {
    set folder [makeDirectory recovery_missing]
    foreach mode {hg lg} {
        lassign [if_tone 30e-9 40e-9 {{time} {expr {0.02}}}] times values
        write_wave [file join $folder recovery_${mode}_reference.txt] $times $values
    }
    lassign [if_tone 15e-9 110e-9 $low_tail] times values
    write_wave [file join $folder recovery_lg_step.txt] $times [scaled 0.02 $values]
} -body {
    list [recovery::main $folder] [file exists [file join $folder recovery_hg_step.txt]]
} -cleanup {
    removeDirectory recovery_missing
} -result {1 0} -match glob -errorOutput {*hg: read_wrdata: no file*} -output {*recovery_lg_ns = 10.00*}

test main-garbled {a step run with a value that is not a number gives no figure} -setup {
    set folder [makeDirectory recovery_garbled]
    lassign [if_tone 30e-9 40e-9 {{time} {expr {0.02}}}] times values
    write_wave [file join $folder recovery_hg_reference.txt] $times $values
    write_wave [file join $folder recovery_lg_reference.txt] $times $values
    lassign [if_tone 15e-9 110e-9 $low_tail] times values
    set values [scaled 0.02 $values]
    lset values 4000 nan
    write_wave [file join $folder recovery_hg_step.txt] $times $values
    lset values 4000 0.01
    lset times 6000 6.0e-8garbled
    write_wave [file join $folder recovery_lg_step.txt] $times $values
} -body {
    recovery::main $folder
} -cleanup {
    removeDirectory recovery_garbled
} -result 1 -match glob -errorOutput {*hg: read_wrdata:*not a finite number*lg: read_wrdata:*} -output {}

cleanupTests

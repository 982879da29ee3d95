# Tests of the settling measurement

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts settle.tcl]

# Sample a function of time every 2 ns from 0 to 8 us, as the powerup_step bench runs
proc samples {shape} {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend times $time
        lappend values [apply $shape $time]
    }
    list $times $values
}

# A value of 1 before a step at 2 us that settles to `final` with time constant `tau`
proc approach {final tau} {
    list {time} [string map [list FINAL $final TAU $tau] {
        expr {$time <= 2e-6 ? 1.0 : FINAL + (1.0 - FINAL) * exp(-($time - 2e-6) / TAU)}
    }]
}

# Settling time in us with the bench's tolerance, hold and drift
proc settle_us {shape} {
    lassign [samples $shape] times values
    expr {[settle::settling $times $values 2e-6 0.01 2e-6 1e-3] * 1e6}
}

# Write one mode's run as wrdata does: time and supply current, time and IF common mode
proc write_run {path supply common} {
    lassign [samples $supply] times currents
    lassign [samples $common] times levels
    set channel [open $path w]
    foreach time $times current $currents level $levels {
        puts $channel " $time  $current  $time  $level "
    }
    close $channel
}

# From 1 to 5 with tau 0.3 us the error is 0.8 exp(-t/tau), inside 1 % after tau ln 80 = 1.3146 us
test settling-rise {a rise into the band is timed from the step} -body {
    expr {abs([settle_us [approach 5.0 0.3e-6]] - 1.3146) < 1e-3}
} -result 1

# From 1 to 0.5 the error is exp(-t/tau), inside 1 % after tau ln 100 = 0.6908 us at tau 0.15 us
test settling-fall {a fall into the band from above is timed the same way} -body {
    expr {abs([settle_us [approach 0.5 0.15e-6]] - 0.6908) < 1e-3}
} -result 1

# The excursion leaves the band at 3.6 us, so the answer is 1.6 us and not the first entry at 2 us
test settling-last-exit {a later excursion outside the band sets the time} -body {
    set time [settle_us {{time} {expr {$time <= 2e-6 ? 1.0 : ($time > 3.5e-6 && $time < 3.6e-6 ? 2.1 : 2.0)}}}]
    expr {abs($time - 1.6) < 3e-3}
} -result 1

test settling-moving {an end that still moves gives no time} -body {
    settle_us [approach 5.0 5e-6]
} -returnCodes error -match glob -result {*still moving by*}

test settling-no-change {a step that moves the value by under 1 % gives no time} -body {
    settle_us [approach 1.005 0.1e-6]
} -returnCodes error -match glob -result {*moves the value by only 0.498 %}

test settling-short {a run that ends too soon after the step gives no time} -body {
    lassign [samples [approach 5.0 0.1e-6]] times values
    settle::settling [lrange $times 0 1500] [lrange $values 0 1500] 2e-6 0.01 2e-6 1e-3
} -returnCodes error -match glob -result {*does not hold the step*}

test settling-zero {a final value of zero gives no time} -body {
    settle_us {{time} {expr {$time <= 2e-6 ? 1.0 : 0.0}}}
} -returnCodes error -match glob -result {*final value is zero}

test settling-lengths {time and value lists of different lengths fail} -body {
    settle::settling {0 1 2 3} {1 2 3} 1 0.01 1 1e-3
} -returnCodes error -match glob -result {*matching time and value lists}

test main-worse-lg {the worse mode is given when low gain is the slower} -setup {
    set folder [makeDirectory settle_lg]
    write_run [file join $folder powerup_step_hg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.2e-6]
    write_run [file join $folder powerup_step_lg.txt] [approach 5.0 0.3e-6] [approach 0.8 0.1e-6]
} -body {
    settle::main $folder
} -cleanup {
    removeDirectory settle_lg
} -result 0 -match regexp \
    -output {settle_supply_hg_us = 0\.4382\n.*settle_supply_lg_us = 1\.3146\n.*settle_supply_us = 1\.3146\nsettle_if_common_us = 0\.6438\n$}

test main-worse-hg {the worse mode is given when high gain is the slower} -setup {
    set folder [makeDirectory settle_hg]
    write_run [file join $folder powerup_step_hg.txt] [approach 5.0 0.3e-6] [approach 0.8 0.1e-6]
    write_run [file join $folder powerup_step_lg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.2e-6]
} -body {
    settle::main $folder
} -cleanup {
    removeDirectory settle_hg
} -result 0 -match regexp -output {settle_supply_us = 1\.3146\nsettle_if_common_us = 0\.6438\n$}

test main-moving {a mode whose end still moves gives no worse figure for that signal} -setup {
    set folder [makeDirectory settle_moving]
    write_run [file join $folder powerup_step_hg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.1e-6]
    write_run [file join $folder powerup_step_lg.txt] [approach 5.0 5e-6] [approach 0.8 0.1e-6]
} -body {
    settle::main $folder
} -cleanup {
    removeDirectory settle_moving
} -result 1 -match regexp -output {settle_if_common_us = 0\.3219\n$} \
    -errorOutput {settle: lg: supply: settling: still moving by}

test main-missing {a missing run gives no worse figure and a failure} -setup {
    set folder [makeDirectory settle_missing]
    write_run [file join $folder powerup_step_hg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.1e-6]
} -body {
    list [settle::main $folder] [file exists [file join $folder powerup_step_lg.txt]]
} -cleanup {
    removeDirectory settle_missing
} -result {1 0} -match glob -output {*settle_if_common_hg_us = 0.3219*} -errorOutput {*lg: read_wrdata: no file*}

test main-garbled {a value that is not a number gives no figure for that mode} -setup {
    set folder [makeDirectory settle_garbled]
    write_run [file join $folder powerup_step_hg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.1e-6]
    write_run [file join $folder powerup_step_lg.txt] [approach 5.0 0.1e-6] [approach 0.8 0.1e-6]
    set channel [open [file join $folder powerup_step_lg.txt] a]
    puts $channel " 8.002e-06  nan  8.002e-06  0.8 "
    close $channel
} -body {
    settle::main $folder
} -cleanup {
    removeDirectory settle_garbled
} -result 1 -match glob -output {*hg_us*} -errorOutput {*lg: read_wrdata:*not a finite number*}

cleanupTests

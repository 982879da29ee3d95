# Settling after the reference step

source [file join [file dirname [file normalize [info script]]] rffit.tcl]

namespace eval settle {
    namespace export settling main
}

# Time from the step until the values stay within a relative tolerance of the last one
# The last value stands for the final value only if the last `hold` seconds move by less than `drift`
# of it. The value just before the step must lie outside the tolerance, or the step showed nothing.
# The crossing is interpolated between the last sample outside and the next one.
proc settle::settling {times values step tolerance hold drift} {
    set count [llength $times]
    if {$count < 3 || [llength $values] != $count} {
        error "settling: needs matching time and value lists"
    }
    set first [lindex $times 0]
    set end [lindex $times end]
    if {$step <= $first || $end - $hold <= $step} {
        error "settling: the run from $first to $end s does not hold the step at $step s and $hold s after it"
    }
    set final [lindex $values end]
    if {$final == 0} {
        error "settling: the final value is zero"
    }

    # Check that the end of the run is final
    set errors [lmap value $values {expr {abs($value / $final - 1)}}]
    set moving 0.0
    foreach time $times error $errors {
        if {$time >= $end - $hold} {
            set moving [expr {max($moving, $error)}]
        }
    }
    if {$moving >= $drift} {
        error "settling: still moving by [format %.3g [expr {$moving * 100}]] % in the last [format %.3g [expr {$hold * 1e6}]] us"
    }

    # Find the last sample before the step and the last one outside after it
    set before -1
    set outside -1
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time <= $step} {
            set before $index
        } elseif {[lindex $errors $index] > $tolerance} {
            set outside $index
        }
    }
    set start [lindex $errors $before]
    if {$start <= $tolerance} {
        error "settling: the step moves the value by only [format %.3g [expr {$start * 100}]] %"
    }
    if {$outside < 0} {
        set outside $before
    }

    # Interpolate the last crossing into the tolerance
    set next [expr {$outside + 1}]
    set high [lindex $errors $outside]
    set low [lindex $errors $next]
    set time [lindex $times $outside]
    set crossing [expr {$time + ([lindex $times $next] - $time) * ($high - $tolerance) / ($high - $low)}]
    expr {max(0.0, $crossing - $step)}
}

# Read both modes' runs from the run folder and print the settling times, worse mode last
proc settle::main {folder} {
    set step 2e-6
    set tolerance 0.01
    set hold 2e-6
    set drift 1e-3
    set failed 0
    set found {}
    foreach mode {hg lg} {
        if {[catch {
            lassign [rffit::read_wrdata [file join $folder powerup_step_${mode}.txt] 4 100] \
                times supply common_times common
            if {$times ne $common_times} {
                error "the two signals have different time points"
            }
        } message]} {
            puts stderr "settle: $mode: $message"
            set failed 1
            continue
        }
        puts "settle: $mode run read, [llength $times] points to [format %.3g [expr {[lindex $times end] * 1e6}]] us"
        foreach signal {supply if_common} values [list $supply $common] scale {1e3 1} unit {ma v} {
            if {[catch {settling $times $values $step $tolerance $hold $drift} time]} {
                puts stderr "settle: $mode: $signal: $time"
                set failed 1
                continue
            }
            puts "${signal}_final_${mode}_${unit} = [format %.5g [expr {[lindex $values end] * $scale}]]"
            puts "settle_${signal}_${mode}_us = [format %.4f [expr {$time * 1e6}]]"
            dict lappend found $signal $time
        }
    }

    # Give the worse mode only where both modes settled
    foreach signal {supply if_common} {
        if {[dict exists $found $signal] && [llength [dict get $found $signal]] == 2} {
            set time [tcl::mathfunc::max {*}[dict get $found $signal]]
            puts "settle_${signal}_us = [format %.4f [expr {$time * 1e6}]]"
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "settle: SIGNOFF_DIR is not set; run this as the powerup_step bench's post script"
        exit 1
    }
    exit [settle::main $::env(SIGNOFF_DIR)]
}

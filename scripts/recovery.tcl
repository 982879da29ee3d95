# Conversion-gain recovery after an overload

source [file join [file dirname [file normalize [info script]]] rffit.tcl]

namespace eval recovery {
    namespace export amplitude gain_errors settling
}

# IF amplitude over the whole of a window that holds whole IF periods
proc recovery::amplitude {times values frequency} {
    rffit::magnitude [rffit::phasor $times $values $frequency]
}

# Gain error in dB of each window of one IF period that starts at the step or later, one every `spacing`
# Each window runs from its start to exactly one IF period later, so the error at a start time is
# what a receiver that measures over that IF period would see. Returns a list of {start error}.
proc recovery::gain_errors {times values reference step frequency spacing} {
    if {$reference <= 0} {
        error "gain_errors: the small-signal reference amplitude is $reference"
    }
    set count [llength $times]
    if {$count < 3 || [llength $values] != $count} {
        error "gain_errors: needs matching time and value lists"
    }
    set first [lindex $times 0]
    set sample [expr {([lindex $times end] - $first) / ($count - 1)}]
    set width [expr {round(1.0 / ($frequency * $sample))}]
    set stride [expr {round($spacing / $sample)}]
    if {abs($width * $sample * $frequency - 1) > 1e-6 || $stride < 1} {
        error "gain_errors: a sample step of $sample s does not fit one IF period and a spacing of $spacing s"
    }
    set start [expr {round(($step - $first) / $sample)}]
    if {$start < 0} {
        error "gain_errors: the samples begin at $first s, after the step at $step s"
    }
    set errors {}
    for {set index $start} {$index + $width < $count} {incr index $stride} {
        set last [expr {$index + $width}]
        set size [amplitude [lrange $times $index $last] [lrange $values $index $last] $frequency]
        set error [expr {$size > 0 ? 20.0 * log10($size / $reference) : -1e9}]
        lappend errors [list [lindex $times $index] $error]
    }
    if {![llength $errors]} {
        error "gain_errors: no whole IF period follows the step"
    }
    return $errors
}

# Time from the step until every later window lies within the tolerance
# At least `hold` of window starts must lie within it after that time, or the run cannot decide.
proc recovery::settling {errors step tolerance hold} {
    set settled [lindex $errors 0 0]
    foreach pair $errors {
        lassign $pair start error
        if {abs($error) > $tolerance} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $start
        }
    }
    set end [lindex $errors end 0]
    if {$settled eq ""} {
        error "settling: the gain is still [format %.2f [lindex $errors end 1]] dB off at [format %.1f [expr {$end * 1e9}]] ns"
    }
    if {$end - $settled < $hold} {
        error "settling: the gain holds within $tolerance dB for only [format %.1f [expr {($end - $settled) * 1e9}]] ns at the end of the run"
    }
    expr {$settled - $step}
}

# Read both runs of each mode from the run folder and print the recovery times
proc recovery::main {folder} {
    set step 20e-9
    set frequency 100e6
    set failed 0
    foreach mode {hg lg} {
        if {[catch {
            lassign [rffit::read_wrdata [file join $folder recovery_${mode}_reference.txt] 2 1000] times values
            set reference [amplitude $times $values $frequency]
            lassign [rffit::read_wrdata [file join $folder recovery_${mode}_step.txt] 2 1000] times values
            set errors [gain_errors $times $values $reference $step $frequency 0.5e-9]
            set recovery [settling $errors $step 1.0 20e-9]
        } message]} {
            puts stderr "recovery: $mode: $message"
            set failed 1
            continue
        }
        puts "recovery: $mode reference [format %.3f [expr {$reference * 1e3}]] mV, first window [format %.2f [lindex $errors 0 1]] dB off"
        puts "recovery_${mode}_ns = [format %.2f [expr {$recovery * 1e9}]]"
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "recovery: SIGNOFF_DIR is not set; run this as the recovery bench's post script"
        exit 1
    }
    exit [recovery::main $::env(SIGNOFF_DIR)]
}

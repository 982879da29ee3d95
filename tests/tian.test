# Tests of the loop-gain scripts

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tian.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Sample a two-pole return ratio T0/((1+jf/f1)(1+jf/f2)) on a log grid
proc two_pole {gain first second} {
    set frequencies {}
    set ratios {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {1e4 * 10 ** ($step / 80.0)}]
        set ratio [list $gain 0.0]
        foreach pole [list $first $second] {
            set ratio [tian::div $ratio [list 1.0 [expr {$frequency / $pole}]]]
        }
        lappend frequencies $frequency
        lappend ratios $ratio
    }
    list $frequencies $ratios
}

# Build a ratio list from magnitude and phase in degrees
proc polar {points} {
    set frequencies {}
    set ratios {}
    foreach {frequency magnitude phase} $points {
        set angle [expr {$phase * acos(-1) / 180.0}]
        lappend frequencies $frequency
        lappend ratios [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    list $frequencies $ratios
}

# Return ratio of the ideal loop in tests/cases/tian_loop.sp, worked by hand
proc ideal_loop {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set input [tian::div {1e3 0} [list 1.0 [expr {$omega * 1e3 * 1e-12}]]]
    set shunt [tian::div [tian::mul {1e3 0} $input] [tian::add {1e3 0} $input]]
    set load [tian::div {1e3 0} [list 1.0 [expr {$omega * 1e3 * 2e-12}]]]
    set around [tian::add {2e3 0} $shunt]
    set collector [tian::div [tian::mul $load $around] [tian::add $load $around]]
    tian::mul {50e-3 0} [tian::div [tian::mul $collector $shunt] $around]
}

test margin-two-pole {phase margin of a two-pole loop with a known answer} -body {
    lassign [two_pole 10.0 1e6 2e7] frequencies ratios
    lassign [tian::phase_margin $frequencies $ratios] margin crossing
    list [expr {abs($margin - 71.944) < 0.05}] [expr {abs($crossing / 9.0548e6 - 1) < 2e-3}]
} -result {1 1}

test margin-worst-last {the worse of two crossings is taken when it comes last} -body {
    lassign [polar {1e5 3 0  1e6 2 -10  1e7 0.5 -20  1e8 2 -120  1e9 0.5 -150}] frequencies ratios
    expr {round([lindex [tian::phase_margin $frequencies $ratios] 0])}
} -result 45

test margin-worst-first {the worse of two crossings is taken when it comes first} -body {
    lassign [polar {1e5 3 0  1e6 2 -120  1e7 0.5 -150  1e8 2 -10  1e9 0.5 -20}] frequencies ratios
    expr {round([lindex [tian::phase_margin $frequencies $ratios] 0])}
} -result 45

test margin-no-crossing {a loop that never reaches unity is an error} -body {
    lassign [two_pole 0.5 1e6 2e7] frequencies ratios
    tian::phase_margin $frequencies $ratios
} -returnCodes error -match glob -result {*never crosses unity*}

test margin-positive-feedback {a return ratio that starts negative is an error} -body {
    lassign [polar {1e6 3 180  1e7 0.5 100}] frequencies ratios
    tian::phase_margin $frequencies $ratios
} -returnCodes error -match glob -result {*not negative feedback*}

test ratio-ideal-loop {both injections through ngspice give the return ratio worked by hand} -setup {
    set folder [makeDirectory tian_run]
    file copy -force [file join $cases tian_loop.sp] $folder
} -body {
    exec sh -c "cd '$folder' && ngspice -b tian_loop.sp > tian_loop.log 2>&1"
    lassign [tian::differential_ratio [tian::read_columns [file join $folder tian_voltage.txt] 4] \
                 [tian::read_columns [file join $folder tian_current.txt] 2]] frequencies ratios
    set worst 0.0
    foreach frequency $frequencies ratio $ratios {
        set expected [ideal_loop $frequency]
        set error [expr {hypot([lindex $ratio 0] - [lindex $expected 0], [lindex $ratio 1] - [lindex $expected 1])
                         / hypot([lindex $expected 0], [lindex $expected 1])}]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {$worst < 1e-4}] [expr {abs([lindex $ratios 0 0] - 7.142) < 0.01}]
} -cleanup {
    removeDirectory tian_run
} -result {1 1}

test columns-missing {a missing data file is an error} -body {
    tian::read_columns [file join [temporaryDirectory] absent.txt] 2
} -returnCodes error -match glob -result {*absent.txt*}

test columns-garbled {a value that is not a number is an error} -setup {
    set path [makeFile " 1e6 0.5 0.1 1e6 x 0.2\n 2e6 0.5 0.1 2e6 0.3 0.2\n" garbled.txt]
} -body {
    tian::read_columns $path 2
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test columns-short {a row with too few columns is an error} -setup {
    set path [makeFile " 1e6 0.5 0.1 1e6 0.3\n 2e6 0.5 0.1 2e6 0.3 0.2\n" short.txt]
} -body {
    tian::read_columns $path 2
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*columns*}

test probe-inserted {the probe goes in front of each input base, with opposite signs} -body {
    set netlist [join {
        ".subckt if_tia VDD VSS XP XN"
        "XQ5 YP XP TAIL VSS npn13G2 Nx=6"
        "XQ6 YN XN TAIL VSS npn13G2 Nx=6"
        "XR1 YP XP VSS rppd w=1e-6 l=8e-6 m=1 b=0"
        ".ends"
    } \n]
    set probed [tian::insert_probe $netlist if_tia {XP XN}]
    list [string match "*XQ5 YP XP_loop TAIL*" $probed] [string match "*XR1 YP XP VSS*" $probed] \
        [string match "*vloop_XP XP_loop XP dc 0 ac {1*loop_v}*" $probed] \
        [string match "*iloop_XN 0 XN dc 0 ac {-1*loop_i}*.ends" $probed]
} -result {1 1 1 1}

test probe-absent {a cell without the input pair is an error} -body {
    tian::insert_probe ".subckt if_tia XP XN\nXR1 XP XN VSS rppd w=1e-6 l=8e-6\n.ends" if_tia {XP XN}
} -returnCodes error -match glob -result {*expected one npn13G2 base on XP*}

cleanupTests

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

# Divider of the same loop at one frequency, worked by hand: Rx = rx || rin || cin, RF = rf, RY = rl || cl
proc ideal_divider {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set input [tian::div {1e3 0} [list 1.0 [expr {$omega * 1e3 * 1e-12}]]]
    set shunt [tian::div [tian::mul {1e3 0} $input] [tian::add {1e3 0} $input]]
    set load [tian::div {1e3 0} [list 1.0 [expr {$omega * 1e3 * 2e-12}]]]
    tian::div $shunt [tian::add [tian::add $shunt {2e3 0}] $load]
}

# Return ratio of the ideal loop in tests/cases/tian_cm_loop.sp, worked by hand
proc ideal_cm_loop {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set node [tian::div {1e3 0} [list 1.0 [expr {$omega * 1e3 * 159.155e-12}]]]
    set gate [tian::div {909.0909 0} [list 1.0 [expr {$omega * 909.0909 * 7.9577e-12}]]]
    tian::mul {1e-5 0} [tian::mul $node $gate]
}

# Run rows of the differential half-circuit of a pi network (Rx, RF, RY) with a pair of
# transconductance gm whose collector current leaves Y; unit injection into Y, then into X
proc pi_rows {rx rf ry gm} {
    set rows {}
    foreach {jy jx} {1.0 0.0 0.0 1.0} {
        set a11 [expr {1.0 / $ry + 1.0 / $rf}]
        set a12 [expr {-1.0 / $rf + $gm}]
        set a21 [expr {-1.0 / $rf}]
        set a22 [expr {1.0 / $rx + 1.0 / $rf}]
        set det [expr {$a11 * $a22 - $a12 * $a21}]
        set vy [expr {($jy * $a22 - $a12 * $jx) / $det}]
        set vx [expr {($a11 * $jx - $a21 * $jy) / $det}]
        set ic [expr {$gm * $vx}]
        lappend rows [list 1e6 [list $vx 0] [list [expr {-$vx}] 0] [list $vy 0] [list [expr {-$vy}] 0] \
                          [list $ic 0] [list [expr {-$ic}] 0]]
    }
    return $rows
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

test magnitude-two-pole {the magnitude of a two-pole loop between sweep points has its known value} -body {
    lassign [two_pole 10.0 1e6 2e7] frequencies ratios
    set at_1e8 [tian::magnitude_at $frequencies $ratios 1e8]
    set expected [expr {10.0 / hypot(1.0, 100.0) / hypot(1.0, 5.0)}]
    expr {abs($at_1e8 / $expected - 1) < 0.01}
} -result 1

test magnitude-falls {a falling loop gives the lower magnitude at the higher frequency, not the reverse} -body {
    lassign [polar {1e6 8 0  1e8 4 -60  1e9 1 -100}] frequencies ratios
    list [format %.3f [tian::magnitude_at $frequencies $ratios 1e8]] \
        [format %.3f [tian::magnitude_at $frequencies $ratios [expr {sqrt(1e8 * 1e9)}]]]
} -result {4.000 2.000}

test magnitude-outside {a frequency outside the sweep is an error} -body {
    lassign [polar {1e6 8 0  1e8 4 -60}] frequencies ratios
    tian::magnitude_at $frequencies $ratios 5e8
} -returnCodes error -match glob -result {*outside the sweep*}

test magnitude-garbled {a garbled frequency is an error} -body {
    lassign [polar {1e6 8 0  1e8 4 -60}] frequencies ratios
    tian::magnitude_at $frequencies $ratios 1e8x
} -returnCodes error -match glob -result {*not a frequency*}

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

test ratio-ideal-cm-loop {both injections at a gate line give the single-ended return ratio worked by hand} -setup {
    set folder [makeDirectory tian_cm_run]
    file copy -force [file join $cases tian_cm_loop.sp] $folder
} -body {
    exec sh -c "cd '$folder' && ngspice -b tian_cm_loop.sp > tian_cm_loop.log 2>&1"
    lassign [tian::single_ratio [tian::read_columns [file join $folder tian_cm_voltage.txt] 2] \
                 [tian::read_columns [file join $folder tian_cm_current.txt] 1]] frequencies ratios
    set worst 0.0
    foreach frequency $frequencies ratio $ratios {
        set expected [ideal_cm_loop $frequency]
        set error [expr {hypot([lindex $ratio 0] - [lindex $expected 0], [lindex $ratio 1] - [lindex $expected 1])
                         / hypot([lindex $expected 0], [lindex $expected 1])}]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {$worst < 1e-4}] [expr {abs([lindex $ratios 0 0] - 9.0909) < 0.01}]
} -cleanup {
    removeDirectory tian_cm_run
} -result {1 1}

test divider-ideal-loop {the divider of the ideal loop through ngspice is the one worked by hand} -setup {
    set folder [makeDirectory tian_divider_run]
    file copy -force [file join $cases tian_loop.sp] $folder
} -body {
    exec sh -c "cd '$folder' && ngspice -b tian_loop.sp > tian_loop.log 2>&1"
    set divider [tian::divider [lindex [tian::read_columns [file join $folder tian_divider_y.txt] 6] 0] \
                     [lindex [tian::read_columns [file join $folder tian_divider_x.txt] 6] 0]]
    expr {abs($divider / [lindex [ideal_divider 1e6] 0] - 1) < 1e-4 && abs($divider - 0.142857) < 1e-3}
} -cleanup {
    removeDirectory tian_divider_run
} -result 1

test divider-pi-network {the divider is Rx/(RY + RF + Rx) whatever the pair's transconductance} -body {
    set results {}
    foreach gm {0.0 0.062 0.3} {
        lassign [pi_rows 5000.0 900.0 156.0 $gm] y_row x_row
        lappend results [format %.5f [tian::divider $y_row $x_row]]
    }
    set results
} -result {0.82563 0.82563 0.82563}

test divider-runs-swapped {the divider of runs given in the wrong order is not the network's} -body {
    lassign [pi_rows 5000.0 900.0 156.0 0.062] y_row x_row
    expr {abs([tian::divider $x_row $y_row] - 0.82563) > 0.1}
} -result 1

test divider-short-row {a run row without its six phasors is an error} -body {
    lassign [pi_rows 5000.0 900.0 156.0 0.062] y_row x_row
    tian::divider [lrange $y_row 0 5] $x_row
} -returnCodes error -match glob -result {*six phasors*}

test divider-reactive {a network that is not resistive at the frequency is an error} -body {
    lassign [pi_rows 5000.0 900.0 156.0 0.062] y_row x_row
    lset y_row 1 {10.0 8.0}
    tian::divider $y_row $x_row
} -returnCodes error -match glob -result {*not resistive*}

test single-sweeps-differ {runs of different sweeps are an error} -body {
    tian::single_ratio {{1e6 {1 0} {-2 0}} {2e6 {1 0} {-1 0}}} {{1e6 {0.5 0}}}
} -returnCodes error -match glob -result {*different sweeps*}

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

# A cell with a split input pair, a feedback resistor and a current-source gate line
set cell [join {
    ".subckt if_tia VDD VSS XP XN"
    "XQ5 YP XP TAIL VSS npn13G2 Nx=10"
    "XQ5B YP XP TAIL VSS npn13G2 Nx=10"
    "XQ6 YN XN TAIL VSS npn13G2 Nx=10"
    "XQ6B YN XN TAIL VSS npn13G2 Nx=10"
    "XR1 YP XP VSS rppd w=1e-6 l=8e-6 m=1 b=0"
    "XMLP XP PG VDD VDD sg13_hv_pmos w=1000u l=1u ng=50 m=1"
    "XMLN XN PG VDD VDD sg13_hv_pmos w=1000u l=1u ng=50 m=1"
    "XMD PG PG VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1"
    ".ends"
} \n]

test probe-inserted {the probe goes in front of each input base and senses each collector, with opposite signs} -body {
    set probed [tian::insert_probe $cell if_tia {XP XN}]
    list [string match "*XQ5 YP_col XP_loop TAIL*XQ5B YP_col XP_loop TAIL*" $probed] \
        [string match "*XQ6B YN_col XN_loop TAIL*" $probed] [string match "*XR1 YP XP VSS*" $probed] \
        [string match "*vloop_XP XP_loop XP dc 0 ac {1*loop_v}*" $probed] \
        [string match "*vcol_XN YN YN_col dc 0*idiv_XN 0 YN dc 0 ac {-1*div_y}*" $probed] \
        [string match "*iloop_XN 0 XN dc 0 ac {-1*loop_i}*.ends" $probed]
} -result {1 1 1 1 1 1}

test probe-absent {a cell without the input pair is an error} -body {
    tian::insert_probe ".subckt if_tia XP XN\nXR1 XP XN VSS rppd w=1e-6 l=8e-6\n.ends" if_tia {XP XN}
} -returnCodes error -match glob -result {*no npn13G2 base on XP*}

test probe-collectors-differ {devices on one input with different collectors are an error} -body {
    tian::insert_probe [string map {"XQ5B YP" "XQ5B YN"} $cell] if_tia {XP XN}
} -returnCodes error -match glob -result {*several collectors*}

test collectors-found {each input's collector is found in order} -body {
    tian::collectors $cell if_tia {XN XP}
} -result {YN YP}

test gate-probe-inserted {the gate probe moves the current sources' gates and leaves the diode} -body {
    set probed [tian::insert_gate_probe $cell if_tia PG]
    list [string match "*XMLP XP PG_loop VDD*XMLN XN PG_loop VDD*" $probed] \
        [string match "*XMD PG PG VDD*" $probed] \
        [string match "*vcm_PG PG_loop PG dc 0 ac {cm_v}*icm_PG 0 PG dc 0 ac {cm_i}*.ends" $probed]
} -result {1 1 1}

test gate-probe-absent {a node that drives no gate is an error} -body {
    tian::insert_gate_probe $cell if_tia YP
} -returnCodes error -match glob -result {*no MOS gate on YP*}

cleanupTests

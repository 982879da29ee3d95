# Tests of the model's reductions

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts rffit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]
set pi [expr {acos(-1)}]

# Sample a function of time over a window, giving {times values}
proc sample {step count function} {
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {3e-8 + $index * $step}]
        lappend times $time
        lappend values [apply $function $time]
    }
    list $times $values
}

# Two tones of amplitude A at 100 and 110 MHz through y = g1*x + g3*x^3, delayed by 12 ns
# The delay turns the tones 43 degrees apart, so that an IM3 product signed against the wrong tone flips.
proc cubic_level {amplitude g1 g3} {
    set function [list {time} [string map [list A $amplitude G1 $g1 G3 $g3] {
        set x [expr {A * cos(2 * acos(-1) * 100e6 * ($time - 12e-9))
                     + A * cos(2 * acos(-1) * 110e6 * ($time - 12e-9))}]
        expr {G1 * $x + G3 * $x ** 3}
    }]]
    lassign [sample 0.5e-9 200 $function] times values
    set level [list $amplitude]
    foreach frequency {100e6 110e6 90e6 120e6} {
        lappend level [rffit::phasor $times $values $frequency]
    }
    return $level
}

# Fit two levels at -35 and -30 dBm; give g3 against the truth in dB, its sign, and the IIP3 error in dB
proc cubic_check {g1 g3} {
    set levels {}
    foreach power {-35 -30} {
        lappend levels [cubic_level [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($power / 10.0))}] $g1 $g3]
    }
    lassign [rffit::cubic_fit $levels] a1 a3 intercept
    set truth [rffit::dbm [expr {sqrt(4.0 / 3.0 * $g1 / abs($g3))}]]
    list [expr {abs(20 * log10($a3 / $g3)) < 0.1}] [expr {$a3 < 0 ? "-" : "+"}] \
        [expr {abs([rffit::dbm $intercept] - $truth) < 0.1}] [expr {abs($a1 / $g1 - 1) < 1e-3}]
}

# Commutate a sampled 4.0 GHz tail current by a 3.9 GHz square wave of the given height, 1 ps steps over 20 ns
proc commutated {height} {
    set tail {}
    set out {}
    set times {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 1e-12}]
        set current [expr {60e-6 * cos(2 * acos(-1) * 4.0e9 * $time)}]
        set lo [expr {cos(2 * acos(-1) * 3.9e9 * $time) >= 0 ? $height : -$height}]
        lappend times $time
        lappend tail $current
        lappend out [expr {$lo * $current}]
    }
    set rf [rffit::magnitude [rffit::phasor $times $tail 4.0e9]]
    set if [rffit::magnitude [rffit::phasor $times $out 100e6]]
    rffit::switching_factor $if $rf
}

# Numbers
test number-finite {a plain number is taken} -body {
    rffit::number 1.5e-3
} -result 0.0015

test number-nan {nan and inf are refused, as Tcl itself takes them for doubles} -body {
    list [catch {rffit::number nan}] [catch {rffit::number -NaN}] [catch {rffit::number inf}] [catch {rffit::number text}]
} -result {1 1 1 1}

# Simulator output
test wrdata-read {a wrdata file is read as columns} -body {
    lassign [rffit::read_wrdata [file join $cases tone.txt] 4] times tail - out
    list [llength $times] [format %.4e [lindex $tail 0]] [format %.4e [lindex $out end]]
} -result {4 2.6036e-06 2.3915e-07}

test wrdata-missing {a missing wrdata file fails} -body {
    rffit::read_wrdata [file join $cases absent.txt] 4
} -returnCodes error -match glob -result {read_wrdata: no file *absent.txt}

test wrdata-truncated {a file cut off inside a row fails} -body {
    rffit::read_wrdata [file join $cases truncated.txt] 4
} -returnCodes error -match glob -result {*row 4 has 2 words where 4 were expected}

test wrdata-short {a file with fewer rows than a window needs fails} -body {
    rffit::read_wrdata [file join $cases tone.txt] 4 1000
} -returnCodes error -match glob -result {*holds 4 rows where at least 1000 were expected}

test wrdata-nan {a nan in a column fails} -body {
    rffit::read_wrdata [file join $cases nan.txt] 4
} -returnCodes error -match glob -result {*row 2: not a finite number: 'nan'}

test wrdata-text {text in a column fails} -body {
    rffit::read_wrdata [file join $cases text.txt] 4
} -returnCodes error -match glob -result {*row 3: not a finite number: 'Segmentation'}

# Window of a recording
test window-start {a window starts at the first sample at or after its start} -body {
    lassign [rffit::window {0 1e-9 2e-9 3e-9} {5 6 7 8} 2e-9] times values
    list $times $values
} -result {{2e-9 3e-9} {7 8}}

test window-late {a start after the last sample fails} -body {
    rffit::window {0 1e-9 2e-9} {5 6 7} 3e-9
} -returnCodes error -result {window: the samples end before 3e-9 s}

# DFT over whole periods
test phasor-known {a tone's amplitude and phase are found} -body {
    lassign [sample 0.5e-9 200 {{time} {expr {2.5 * cos(2 * acos(-1) * 110e6 * $time + 0.3)}}}] times values
    lassign [rffit::phasor $times $values 110e6] real imag
    format "%.6f %.6f" [expr {hypot($real, $imag)}] [expr {atan2($imag, $real)}]
} -result {2.500000 0.300000}

test phasor-neighbour {a tone 10 MHz away gives nothing over 100 ns} -body {
    lassign [sample 0.5e-9 200 {{time} {expr {cos(2 * acos(-1) * 100e6 * $time)}}}] times values
    expr {[rffit::magnitude [rffit::phasor $times $values 90e6]] < 1e-12}
} -result 1

test phasor-partial {a window that is not whole periods fails} -body {
    lassign [sample 0.5e-9 190 {{time} {expr {cos(2 * acos(-1) * 100e6 * $time)}}}] times values
    rffit::phasor $times $values 110e6
} -returnCodes error -match glob -result {*not whole periods*}

# Signed cubic fit from two levels
test cubic-compressive {a compressive cubic gives g3, its sign and the IIP3 within 0.1 dB} -body {
    cubic_check 0.02 -0.5
} -result {1 - 1 1}

test cubic-expansive {an expansive cubic gives g3, its sign and the IIP3 within 0.1 dB} -body {
    cubic_check 0.02 0.5
} -result {1 + 1 1}

test cubic-weak {a cubic 30 dB weaker is still found} -body {
    cubic_check 0.02 -0.0158
} -result {1 - 1 1}

test cubic-quadrature {an IM3 product in quadrature with the linear path is refused} -body {
    set level [cubic_level 0.01 0.02 -0.5]
    lassign $level amplitude near far low high
    set turned [list $amplitude $near $far [list [expr {-[lindex $low 1]}] [lindex $low 0]] \
        [list [expr {-[lindex $high 1]}] [lindex $high 0]]]
    rffit::cubic_fit [list $turned $turned]
} -returnCodes error -match glob -result {*90 degrees off*undecided}

test cubic-one-level {one level cannot give a fit} -body {
    rffit::cubic_fit [list [cubic_level 0.01 0.02 -0.5]]
} -returnCodes error -result {cubic_fit: needs two levels or more}

# Complex arithmetic
test complex-product {a product and a quotient of unequal phasors, in both orders} -body {
    list [rffit::multiply {1.0 2.0} {3.0 -1.0}] [rffit::multiply {3.0 -1.0} {1.0 2.0}] \
        [rffit::divide {5.0 5.0} {1.0 2.0}] [rffit::divide {1.0 2.0} {5.0 5.0}] [rffit::conjugate {1.0 2.0}]
} -result {{5.0 5.0} {5.0 5.0} {3.0 -1.0} {0.3 0.1} {1.0 -2.0}}

test complex-zero {a division by a zero phasor fails} -body {
    rffit::divide {1.0 0.0} {0.0 0.0}
} -returnCodes error -result {divide: division by a zero phasor}

# B3 from the IF stage under the quad's own current
# Input: tones of 67 and 65 uA at 100 and 110 MHz, and the front end's own IM3 currents at 90 and 120 MHz, at
# the given phases (on the cube's phase and compressive by default, well off it for other tests).
# Output: a static cube with a given B3 through a 500 ohm stage with a pole at 1.7 GHz, taken per frequency.
set on_axis [list [expr {1.9 + acos(-1)}] [expr {-2.6 + acos(-1)}]]

proc playback_level {scale b3 {phases {}}} {
    if {![llength $phases]} {
        set phases $::on_axis
    }
    lassign $phases lower upper
    set function [list {time} [string map [list S $scale B $b3 P $lower Q $upper] {
        set omega [expr {2 * acos(-1) * 1e7}]
        set current [expr {S * (67e-6 * cos(10 * $omega * $time + 0.4) + 65e-6 * cos(11 * $omega * $time - 1.1)
                                + 21e-9 * cos(9 * $omega * $time + P) + 18e-9 * cos(12 * $omega * $time + Q))}]
        list $current [expr {$current + B * $current ** 3}]
    }]]
    set times {}
    set inputs {}
    set cubed {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {3e-8 + $index * 0.25e-9}]
        lassign [apply $function $time] input output
        lappend times $time
        lappend inputs $input
        lappend cubed $output
    }
    set input_phasors {}
    set output_phasors {}
    foreach frequency {100e6 110e6 90e6 120e6} {
        lappend input_phasors [rffit::phasor $times $inputs $frequency]
        set stage [rffit::divide {500.0 0.0} [list 1.0 [expr {$frequency / 1.7e9}]]]
        lappend output_phasors [rffit::multiply $stage [rffit::phasor $times $cubed $frequency]]
    }
    list $input_phasors $output_phasors
}

# Each product of a level in units of its cube: {passed output}
proc normalised_products {level} {
    lassign $level inputs outputs
    lassign $inputs near far low high
    lassign $outputs near_out far_out low_out high_out
    set near_gain [rffit::divide $near_out $near]
    set far_gain [rffit::divide $far_out $far]
    set products {}
    foreach output [list $low_out $high_out] input [list $low $high] first [list $near $far] second [list $far $near] \
        gain [list [rffit::combine [rffit::scale 2 $near_gain] -1 $far_gain] [rffit::combine [rffit::scale 2 $far_gain] -1 $near_gain]] {
        set cube [rffit::scale 0.75 [rffit::multiply $gain [rffit::multiply [rffit::multiply $first $first] [rffit::conjugate $second]]]]
        lappend products [list [rffit::divide [rffit::multiply $gain $input] $cube] [rffit::divide $output $cube]]
    }
    return $products
}

# Fit -35 and -30 dBm levels; give B3 against the truth within 0.1 dB, its sign, and each level's within 0.1 dB
proc playback_check {b3} {
    set levels [list [playback_level 1.0 $b3] [playback_level [expr {10 ** 0.25}] $b3]]
    lassign [rffit::playback_fit $levels] fitted each
    set within [expr {abs(20 * log10($fitted / $b3)) < 0.1}]
    foreach value $each {
        set within [expr {$within && abs(20 * log10($value / $b3)) < 0.1}]
    }
    list $within [expr {$fitted < 0 ? "-" : "+"}]
}

test playback-compressive {with the front end's IM3 on the cube's phase, a negative B3 comes back with its sign} -body {
    playback_check -4.2e4
} -result {1 -}

test playback-expansive {a positive B3 comes back with its sign, also where it turns the output IM3 over} -body {
    playback_check 4.2e4
} -result {1 +}

test playback-off-phase {with the front end's IM3 off the cube's phase, the real part of the passed IM3 plus B3 gives the larger output product's magnitude} -body {
    set level [playback_level 1.0 -4.2e4 {-0.5 0.9}]
    lassign [rffit::playback_fit [list $level]] fitted each larger
    set magnitudes {}
    set models {}
    foreach product [normalised_products $level] {
        lassign $product passed output
        lappend magnitudes [rffit::magnitude $output]
        lappend models [expr {abs([lindex $passed 0] + $fitted)}]
    }
    set index [expr {[lindex $magnitudes 0] >= [lindex $magnitudes 1] ? 0 : 1}]
    list $larger [expr {abs($index - ($larger eq "upper" ? 1 : 0))}] \
        [expr {abs(20 * log10([lindex $models $index] / [lindex $magnitudes $index])) < 0.01}] \
        [expr {$fitted < 0 ? "-" : "+"}]
} -result {lower 0 1 -}

# Scale one output product of a level, as a nonlinearity with memory that lifts one sideband does
proc lifted_level {index factor} {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    set position [expr {2 + $index}]
    list $inputs [lreplace $outputs $position $position [rffit::scale $factor [lindex $outputs $position]]]
}

test playback-larger-lower {the lifted lower product is the larger and sets B3} -body {
    set level [lifted_level 0 1.5]
    lassign [rffit::playback_fit [list $level]] fitted each larger
    lassign [lindex [normalised_products $level] 0] passed output
    list $larger [expr {abs(abs([lindex $passed 0] + $fitted) / [rffit::magnitude $output] - 1) < 1e-9}]
} -result {lower 1}

test playback-larger-upper {the lifted upper product is the larger and sets B3} -body {
    set level [lifted_level 1 1.5]
    lassign [rffit::playback_fit [list $level]] fitted each larger
    lassign [lindex [normalised_products $level] 1] passed output
    list $larger [expr {abs(abs([lindex $passed 0] + $fitted) / [rffit::magnitude $output] - 1) < 1e-9}]
} -result {upper 1}

test playback-output-sign {an output IM3 in phase with the cube sets the sign, the passed IM3's being opposite} -body {
    lassign [rffit::playback_fit [list [playback_level 1.0 2e5]]] fitted
    expr {abs(20 * log10($fitted / 2e5)) < 0.1}
} -result 1

test playback-undecided {an output IM3 and a passed IM3 both in quadrature with the cube fail} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    lassign $inputs near far
    lassign $outputs near_out far_out
    set near_gain [rffit::divide $near_out $near]
    set far_gain [rffit::divide $far_out $far]
    set products {}
    set passed {}
    foreach first [list $near $far] second [list $far $near] \
        gain [list [rffit::combine [rffit::scale 2 $near_gain] -1 $far_gain] [rffit::combine [rffit::scale 2 $far_gain] -1 $near_gain]] {
        set cube [rffit::multiply {0.0 1.0} [rffit::multiply [rffit::multiply $first $first] [rffit::conjugate $second]]]
        lappend passed [rffit::scale 2e4 $cube]
        lappend products [rffit::multiply $gain [rffit::scale 5e4 $cube]]
    }
    rffit::playback_fit [list [list [list $near $far {*}$passed] [list $near_out $far_out {*}$products]]]
} -returnCodes error -result {playback_fit: the lower product and its passed IM3 lie 90 and 90 degrees off the cube's phase, so the sign of B3 is undecided}

test playback-small-signs {values under a tenth of the passed IM3 take no part in the sign check, in both orders} -body {
    set first [playback_level 1.0 3e3]
    set second [playback_level [expr {10 ** 0.25}] -3e3]
    lassign [rffit::playback_fit [list $first $second]] forward
    lassign [rffit::playback_fit [list $second $first]] backward
    list [expr {abs($forward) < 300}] [expr {abs($backward) < 300}]
} -result {1 1}

test playback-large-signs {levels that give B3 opposite signs above a tenth of the passed IM3 fail} -body {
    rffit::playback_fit [list [playback_level 1.0 -2e4] [playback_level [expr {10 ** 0.25}] 2e5]]
} -returnCodes error -result {playback_fit: the levels give B3 opposite signs}

test playback-no-tone {a level with no input tone fails} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    rffit::playback_fit [list [list [lreplace $inputs 0 0 {0.0 0.0}] $outputs]]
} -returnCodes error -result {playback_fit: an input tone is zero}

test playback-short {a level with a phasor missing fails} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    rffit::playback_fit [list [list [lrange $inputs 0 2] $outputs]]
} -returnCodes error -result {playback_fit: a level needs four input and four output phasors}

test playback-empty {no level fails} -body {
    rffit::playback_fit {}
} -returnCodes error -result {playback_fit: needs one level or more}

# Switching factor
test klo-square {an ideal square-wave commutation gives 1.00} -body {
    expr {abs([commutated 1.0] - 1.0) < 0.01}
} -result 1

test klo-half {a half-height square wave gives 0.50} -body {
    expr {abs([commutated 0.5] - 0.5) < 0.01}
} -result 1

test klo-no-rf {no RF current on the tails fails} -body {
    rffit::switching_factor 1e-5 0
} -returnCodes error -result {switching_factor: no RF current on the tails}

# IF pole
test corner-pole {a single pole at 2 GHz is found within 1%} -body {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index <= 160} {incr index} {
        set frequency [expr {1e6 * 10 ** ($index / 40.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {500.0 / sqrt(1 + ($frequency / 2e9) ** 2)}]
    }
    expr {abs([rffit::corner $frequencies $magnitudes 500.0] / 2e9 - 1) < 0.01}
} -result 1

test corner-none {a response that never falls 3 dB fails} -body {
    rffit::corner {1e6 1e9 2e10} {100 99 80} 100
} -returnCodes error -match glob -result {corner: the response stays within 3 dB*}

# Worse of two
test worse-higher {the higher of two is taken as worse, in both orders} -body {
    list [rffit::worse 9.3 13.2 higher] [rffit::worse 13.2 9.3 higher]
} -result {{13.2 2} {13.2 1}}

test worse-lower {the lower of two is taken as worse, in both orders} -body {
    list [rffit::worse -0.7 0.4 lower] [rffit::worse 0.4 -0.7 lower]
} -result {{-0.7 1} {-0.7 2}}

test worse-garbled {a garbled value fails} -body {
    rffit::worse 9.3 nan higher
} -returnCodes error -match glob -result {not a finite number*}

# Figures from an ngspice log
test log-figures {figures are read by name} -body {
    rffit::log_figures [file join $cases noise.log] {nf_dsb_state1 nf_dsb_state2 tail_split}
} -result {nf_dsb_state1 13.1909 nf_dsb_state2 13.0751 tail_split 2110930.0}

test log-missing-figure {a log without its figure fails} -body {
    rffit::log_figures [file join $cases noise_missing.log] {nf_dsb_state1 nf_dsb_state2}
} -returnCodes error -match glob -result {*has no figure nf_dsb_state2}

test log-nan {a nan figure fails} -body {
    rffit::log_figures [file join $cases noise_nan.log] {nf_dsb_state2}
} -returnCodes error -match glob -result {*garbled figure nf_dsb_state2*}

test log-garbled {a figure that is no number fails} -body {
    rffit::log_figures [file join $cases noise_garbled.log] {nf_dsb_state2}
} -returnCodes error -match glob -result {*garbled figure nf_dsb_state2: not a finite number: '13.07.51'}

test log-error {a log with an ngspice error line fails, though its figures are there} -body {
    rffit::log_figures [file join $cases noise_error.log] {nf_dsb_state1}
} -returnCodes error -match glob -result {*reports: doAnalyses: TRAN:  Timestep too small*}

test log-no-file {a missing log fails} -body {
    rffit::log_figures [file join $cases absent.log] {}
} -returnCodes error -match glob -result {log_figures: no log*}

# Parameter package
test package-write {the package holds every parameter of both modes} -body {
    set values {}
    set index 0
    foreach suffix {HG LG} {
        foreach name $rffit::parameters {
            dict set values ${name}_$suffix [incr index]
        }
    }
    set path [rffit::write_package [file join [temporaryDirectory] params.sv] typ $values]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list [llength $lines] [lindex $lines 2] [lindex $lines 4] [lindex $lines 6] [lindex $lines 25] [lindex $lines end]
} -result {27 {package micromixer_params;} {  parameter real G1_HG = 1.000000e+00;} {  parameter real V_TURN_HG = 3.000000e+00;} {  parameter real NF_DSB_LG = 2.200000e+01;} endpackage}

test package-missing {a missing parameter fails} -body {
    rffit::write_package [file join [temporaryDirectory] params.sv] typ {G1_HG 1}
} -returnCodes error -result {write_package: no value for G3_HG}

# Decks
test deck-complete {the header and cells come after the title, and relative includes are made whole} -body {
    set text "* Title\n.include ../design/mixer.spice\n.include ports.inc\n.include /abs/at.inc\nvdd vdd 0 1"
    split [rffit::complete_deck $text /work/benches /run/header.spice /run/cells.spice] \n
} -result {{* Title} {.include /run/header.spice} {.include /run/cells.spice} {.include /work/design/mixer.spice} {.include /work/benches/ports.inc} {.include /abs/at.inc} {vdd vdd 0 1}}

test deck-param {a .param line is set by name} -body {
    rffit::set_param ".param gain_level=1\n.param x_level=2.25\n" gain_level 0
} -result ".param gain_level=0\n.param x_level=2.25\n"

test deck-param-missing {a deck without the .param line fails} -body {
    rffit::set_param ".param x_level=2.25\n" gain_level 0
} -returnCodes error -result {set_param: the deck has 0 lines .param gain_level=..., not one}

test deck-foreach {a foreach line is set by its variable, keeping its indent} -body {
    rffit::set_foreach "* Title\n.control\n  foreach power -22 -19\n  foreach level 1 0\n.endc" power {-4 -1 2}
} -result "* Title\n.control\n  foreach power -4 -1 2\n  foreach level 1 0\n.endc"

test deck-foreach-missing {a deck without the foreach line fails} -body {
    rffit::set_foreach "* Title\n.control\nforeach level 1 0\n.endc" power {-4}
} -returnCodes error -result {set_foreach: the deck has 0 lines foreach power ..., not one}

test deck-foreach-empty {an empty list of values fails} -body {
    rffit::set_foreach "foreach power -22\n" power {}
} -returnCodes error -result {set_foreach: no values for power}

# Table for a filesource
test table-write {a table holds the time and each column, ten digits each} -body {
    set path [rffit::write_table [file join [temporaryDirectory] table.txt] {0 2e-12} {6.0e-4 -6.1e-4} {5e-4 5.5e-4}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    split [string trim $text] \n
} -result {{0.0000000000e+00 6.0000000000e-04 5.0000000000e-04} {2.0000000000e-12 -6.1000000000e-04 5.5000000000e-04}}

test table-columns {a column of another length fails} -body {
    rffit::write_table [file join [temporaryDirectory] table.txt] {0 2e-12} {6.0e-4}
} -returnCodes error -result {write_table: a column of 1 samples against 2 times}

test table-garbled {a garbled sample fails} -body {
    rffit::write_table [file join [temporaryDirectory] table.txt] {0 2e-12} {6e-4 nan}
} -returnCodes error -result {not a finite number: 'nan'}

# Bounded nonlinearities
# Two tones at -35 and -30 dBm through the bounded form, fitted as a cubic: linear and cubic terms within 0.1 dB
proc bounded_check {linear cubic turn scale} {
    set levels {}
    foreach power {-35 -30} {
        set amplitude [expr {$scale * sqrt(2 * 50 * 1e-3 * 10 ** ($power / 10.0))}]
        set function [list {time} [string map [list A $amplitude L $linear C $cubic T $turn] {
            set x [expr {A * cos(2 * acos(-1) * 100e6 * ($time - 12e-9))
                         + A * cos(2 * acos(-1) * 110e6 * ($time - 12e-9))}]
            rffit::bounded L C T $x
        }]]
        lassign [sample 0.5e-9 200 $function] times values
        set level [list $amplitude]
        foreach frequency {100e6 110e6 90e6 120e6} {
            lappend level [rffit::phasor $times $values $frequency]
        }
        lappend levels $level
    }
    lassign [rffit::cubic_fit $levels] a1 a3
    list [expr {abs(20 * log10($a1 / $linear)) < 0.1}] [expr {abs(20 * log10($a3 / $cubic)) < 0.1}] \
        [expr {$a3 < 0 ? "-" : "+"}]
}

test bounded-compressive {G1 and a compressive G3 come back from the tanh form within 0.1 dB} -body {
    bounded_check 0.0192 -0.1638 0.3 1.0
} -result {1 1 -}

test bounded-expansive {G1 and an expansive G3 come back from the held cube within 0.1 dB} -body {
    bounded_check 0.0192 0.1638 0.3 1.0
} -result {1 1 +}

test bounded-if-compressive {the IF stage's B3 comes back from its tanh form within 0.1 dB} -body {
    bounded_check 1.0 -2.29e5 1e-3 0.00678
} -result {1 1 -}

test bounded-if-expansive {an expansive B3 comes back from its held cube within 0.1 dB} -body {
    bounded_check 1.0 2.29e5 1e-3 0.00678
} -result {1 1 +}

test bounded-limit {a compressive cube saturates at sqrt(G1^3/(3|G3|)), an expansive one at its turn, both odd} -body {
    list [format %.4e [rffit::bounded 0.02 -0.5 0.1 10.0]] [format %.4e [rffit::bounded 0.02 -0.5 0.1 -10.0]] \
        [format %.4e [rffit::bounded 0.02 0.5 0.1 5.0]] [format %.4e [rffit::bounded 0.02 0.5 0.1 -5.0]]
} -result {2.3094e-03 -2.3094e-03 2.5000e-03 -2.5000e-03}

test describing-cube {a cube under its turn has the gain G1 + 3/4*G3*A^2} -body {
    format %.6f [rffit::describing 0.02 0.5 1.0 0.1]
} -result 0.023750

test describing-tanh {the tanh form compresses by 1.81 dB at G1*A = I_S} -body {
    set limit [expr {sqrt(0.02 ** 3 / (3 * 0.5))}]
    format %.2f [expr {20 * log10([rffit::describing 0.02 -0.5 0.1 [expr {$limit / 0.02}]] / 0.02)}]
} -result -1.81

test describing-zero {a zero amplitude fails} -body {
    rffit::describing 0.02 -0.5 0.1 0.0
} -returnCodes error -result {describing: the amplitude must be positive, not 0.0}

# Highest point of a curve
test peak-parabola {the vertex of a sampled parabola is found between its samples} -body {
    set scale {-22 -19 -16 -13 -10}
    set values [lmap x $scale {expr {4.0 - 0.05 * ($x + 17.2) ** 2}}]
    lassign [rffit::peak $scale $values] position value where
    list [format %.3f $position] [format %.3f $value] $where
} -result {-17.200 4.000 inside}

test peak-uneven {the vertex is found on an uneven scale} -body {
    set scale {1 2 4 7}
    set values [lmap x $scale {expr {-1.0 * ($x - 3.5) ** 2}}]
    lassign [rffit::peak $scale $values] position value where
    list [format %.3f $position] [format %.3f $value] $where
} -result {3.500 0.000 inside}

test peak-ends {a curve that falls from its first point or rises to its last gives that point, in both orders} -body {
    list [rffit::peak {1 2 3} {5.0 4.0 1.0}] [rffit::peak {1 2 3} {1.0 4.0 5.0}]
} -result {{1.0 5.0 first} {3.0 5.0 last}}

test peak-garbled {a garbled value fails} -body {
    rffit::peak {1 2 3} {1.0 nan 2.0}
} -returnCodes error -result {not a finite number: 'nan'}

test peak-short {fewer than three points fail} -body {
    rffit::peak {1 2} {1.0 2.0}
} -returnCodes error -result {peak: needs matching scale and value lists of three or more points}

test peak-scale {a scale that does not rise fails} -body {
    rffit::peak {1 3 2} {1.0 2.0 1.5}
} -returnCodes error -result {peak: the scale does not rise at 2.0}

# Compression of a single-tone sweep
test compression-known {the least step and the P1dB of a known sweep} -body {
    lassign [rffit::compression {-30 -28 -26 -24} {15.0 14.8 14.2 12.2}] step_min p1db
    list [format %.2f $step_min] [format %.3f $p1db]
} -result {0.00 -25.800}

test compression-order {the least step is found at either end of the sweep} -body {
    list [format %.2f [lindex [rffit::compression {-4 -2 0 2} {5.0 1.0 -1.0 -3.0}] 0]] \
        [format %.2f [lindex [rffit::compression {-4 -2 0 2} {5.0 4.0 3.0 -1.0}] 0]]
} -result {-2.00 -2.00}

test compression-none {a sweep that never falls 1 dB has no P1dB} -body {
    lindex [rffit::compression {-30 -28 -26} {15.0 14.9 14.5}] 1
} -result {}

test compression-garbled {a garbled gain fails} -body {
    rffit::compression {-30 -28} {15.0 inf}
} -returnCodes error -result {not a finite number: 'inf'}

test compression-lengths {levels and gains of different lengths fail} -body {
    rffit::compression {-30 -28 -26} {15.0 14.9}
} -returnCodes error -result {compression: needs matching level and gain lists of two or more points}

test compression-falling {levels that do not rise fail} -body {
    rffit::compression {-30 -30} {15.0 14.9}
} -returnCodes error -result {compression: the levels do not rise at -30.0 dBm}

# IF stage's bounds from its runs under a large tone
test spice-number {numbers with and without a scale suffix} -body {
    list [rffit::spice_number 0.5m] [rffit::spice_number 8m] [rffit::spice_number 3u] [rffit::spice_number 2]
} -result {0.0005 0.008 3e-6 2.0}

test spice-number-garbled {text with another suffix fails} -body {
    rffit::spice_number 2k
} -returnCodes error -result {spice_number: not a number: '2k'}

# Write one run's wrdata file: a 100 MHz tone and its third harmonic, 10 ns at 5 ps
proc swing_file {folder amplitude tone} {
    set lines {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {1e-8 + $index * 5e-12}]
        set angle [expr {2 * acos(-1) * 100e6 * $time}]
        lappend lines [format " %.12e  %.12e" $time [expr {$tone * sin($angle) + 0.2 * $tone * sin(3 * $angle)}]]
    }
    set channel [open [file join $folder if_swing_$amplitude.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# Tones of 0.4/cosh(ln(I/1.4 mA)) V, which peak at 1.4 mA with 400 mV and fall symmetrically about it
proc swing_folder {name amplitudes} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach amplitude $amplitudes {
        set drive [rffit::spice_number $amplitude]
        swing_file $folder $amplitude [expr {0.4 / cosh(log($drive / 1.4e-3))}]
    }
    return $folder
}

test swing-known {V_CLIP is pi/4 of the largest tone, I_TURN the first drive of a compressive stage} -body {
    set folder [swing_folder swing {0.5m 0.7m 1m 1.4m 2m 2.8m 4m}]
    set swing [rffit::if_swing $folder {0.5m 0.7m 1m 1.4m 2m 2.8m 4m}]
    file delete -force $folder
    list [format %.4f [dict get $swing v_clip]] [format %.4f [dict get $swing tone]] \
        [dict get $swing clip] [format %.3f [dict get $swing peak]] [format %.1e [dict get $swing i_turn]] \
        [dict get $swing turn]
} -result {0.3142 0.4000 inside 0.348 5.0e-04 first}

test swing-growing {a tone that still grows at the largest drive is clipped there} -body {
    set folder [swing_folder growing {0.5m 0.7m 1m}]
    set swing [rffit::if_swing $folder {0.5m 0.7m 1m}]
    list [format %.4f [dict get $swing tone]] [dict get $swing clip]
} -cleanup {
    file delete -force $folder
} -result {0.3784 last}

test swing-missing {a missing run fails} -body {
    set folder [swing_folder missing {0.5m 1m}]
    rffit::if_swing $folder {0.5m 1m 2m}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {read_wrdata: no file *if_swing_2m.txt}

test swing-garbled {a run with text in its samples fails} -body {
    set folder [swing_folder garbled {0.5m 1m 2m}]
    set channel [open [file join $folder if_swing_1m.txt] a]
    puts $channel " 2.0e-08  -nan"
    close $channel
    rffit::if_swing $folder {0.5m 1m 2m}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*if_swing_1m.txt row 2002: not a finite number: '-nan'}

test swing-drive {a drive that is no number fails} -body {
    rffit::if_swing [temporaryDirectory] {0.5m 1x 2m}
} -returnCodes error -result {spice_number: not a number: '1x'}

test log-filesource {a log where the filesource found no table fails} -body {
    set path [makeFile "cannot open file quad_current.txt\nb3 = 1.0\n" filesource.log]
    rffit::log_figures $path {b3}
} -returnCodes error -match glob -result {*reports: cannot open file quad_current.txt}


cleanupTests

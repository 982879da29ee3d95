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
# Input: tones of 67 and 65 uA at 100 and 110 MHz, and the front end's own IM3 currents at 90 and 120 MHz,
# twice the size of what the cube adds and well off its phase.
# Output: a static cube with a given B3 through a 500 ohm stage with a pole at 1.7 GHz, taken per frequency.
proc playback_level {scale b3} {
    set function [list {time} [string map [list S $scale B $b3] {
        set omega [expr {2 * acos(-1) * 1e7}]
        set current [expr {S * (67e-6 * cos(10 * $omega * $time + 0.4) + 65e-6 * cos(11 * $omega * $time - 1.1)
                                + 21e-9 * cos(9 * $omega * $time - 0.5) + 18e-9 * cos(12 * $omega * $time + 0.9))}]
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

test playback-compressive {a negative B3 with the front end's IM3 passing through comes back, with its sign} -body {
    playback_check -4.2e4
} -result {1 -}

test playback-expansive {a positive B3 comes back, with its sign} -body {
    playback_check 4.2e4
} -result {1 +}

test playback-quadrature {a residual in quadrature with the cube fails} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    lassign $inputs near far low high
    lassign $outputs near_out far_out low_out high_out
    set near_gain [rffit::divide $near_out $near]
    set far_gain [rffit::divide $far_out $far]
    set turned {}
    foreach output [list $low_out $high_out] input [list $low $high] \
        gain [list [rffit::combine [rffit::scale 2 $near_gain] -1 $far_gain] [rffit::combine [rffit::scale 2 $far_gain] -1 $near_gain]] {
        set passed [rffit::multiply $gain $input]
        set residual [rffit::combine $output -1 $passed]
        lappend turned [rffit::combine $passed 1 [rffit::multiply {0.0 1.0} $residual]]
    }
    rffit::playback_fit [list [list $inputs [list $near_out $far_out {*}$turned]]]
} -returnCodes error -result {playback_fit: the lower IM3 residual lies 90 degrees off the cube's phase, so its sign is undecided}

test playback-opposite {residuals of opposite signs fail} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    lassign [playback_level 1.0 4.2e4] - flipped
    rffit::playback_fit [list [list $inputs [lreplace $outputs 3 3 [lindex $flipped 3]]]]
} -returnCodes error -result {playback_fit: the IM3 residuals have opposite signs}

test playback-no-tone {a level with no input tone fails} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    rffit::playback_fit [list [list [lreplace $inputs 0 0 {0.0 0.0}] $outputs]]
} -returnCodes error -result {playback_fit: an input tone is zero}

test playback-short {a level with a phasor missing fails} -body {
    lassign [playback_level 1.0 -4.2e4] inputs outputs
    rffit::playback_fit [list [list [lrange $inputs 0 2] $outputs]]
} -returnCodes error -result {playback_fit: a level needs four input and four output phasors}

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
    list [llength $lines] [lindex $lines 2] [lindex $lines 4] [lindex $lines 19] [lindex $lines end]
} -result {21 {package micromixer_params;} {  parameter real G1_HG = 1.000000e+00;} {  parameter real NF_DSB_LG = 1.600000e+01;} endpackage}

test package-missing {a missing parameter fails} -body {
    rffit::write_package [file join [temporaryDirectory] params.sv] typ {G1_HG 1}
} -returnCodes error -result {write_package: no value for G3_HG}

# Decks
test deck-complete {the header and cells come after the title, and relative includes are made whole} -body {
    set text "* Title\n.include ../design/mixer.spice\n.include ports.inc\n.include /abs/at.inc\nvdd vdd 0 1"
    split [rffit::complete_deck $text /work/benches /run/header.spice /run/cells.spice] \n
} -result {{* Title} {.include /run/header.spice} {.include /run/cells.spice} {.include /work/design/mixer.spice} {.include /work/benches/ports.inc} {.include /abs/at.inc} {vdd vdd 0 1}}

test deck-pwl {a PWL source is replaced by the samples and keeps its nodes} -body {
    set text "* Title\niquad_p xp 0 pwl(0 {iq_p} 130n {iq_p})\niquad_n xn 0 pwl(0 {iq_n} 130n {iq_n})\n.end"
    split [rffit::set_pwl $text iquad_n {0 2e-12 4e-12} {6.0e-4 -6.1e-4 6.2e-4}] \n
} -result {{* Title} {iquad_p xp 0 pwl(0 {iq_p} 130n {iq_p})} {iquad_n xn 0 pwl(} {+ 0.0000000000e+00 6.0000000000e-04} {+ 2.0000000000e-12 -6.1000000000e-04} {+ 4.0000000000e-12 6.2000000000e-04} {+ )} .end}

test deck-pwl-missing {a deck without the source fails} -body {
    rffit::set_pwl "* Title\niquad_p xp 0 pwl(0 1 1 1)\n" iquad_n {0 1} {0 0}
} -returnCodes error -result {set_pwl: the deck has 0 PWL sources iquad_n, not one}

test deck-pwl-garbled {a garbled sample fails} -body {
    rffit::set_pwl "iquad_n xn 0 pwl(0 1 1 1)\n" iquad_n {0 1e-12} {6e-4 nan}
} -returnCodes error -result {not a finite number: 'nan'}

test deck-param {a .param line is set by name} -body {
    rffit::set_param ".param gain_level=1\n.param x_level=2.25\n" gain_level 0
} -result ".param gain_level=0\n.param x_level=2.25\n"

test deck-param-missing {a deck without the .param line fails} -body {
    rffit::set_param ".param x_level=2.25\n" gain_level 0
} -returnCodes error -result {set_param: the deck has 0 lines .param gain_level=..., not one}

cleanupTests

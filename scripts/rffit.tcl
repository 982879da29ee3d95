# Mixer model reductions

namespace eval rffit {
    namespace export number read_wrdata window phasor magnitude cubic_fit playback_fit switching_factor corner \
        worse log_figures write_package complete_deck write_table set_param set_foreach dbm bounded describing \
        peak compression spice_number if_swing
    variable parameters {G1 G3 V_TURN K_LO R_T B3 I_TURN V_CLIP F_IF VCM_IF NF_DSB}
}

# Check one value as a finite number and return it as a double
proc rffit::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "not a finite number: '$value'"
    }
    expr {double($value)}
}

# Read a wrdata file as columns of numbers, each row exactly `count` words
proc rffit::read_wrdata {path count {least 2}} {
    if {![file isfile $path]} {
        error "read_wrdata: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns [lrepeat $count {}]
    set row 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        incr row
        if {[llength $words] != $count} {
            error "read_wrdata: $path row $row has [llength $words] words where $count were expected"
        }
        for {set column 0} {$column < $count} {incr column} {
            if {[catch {number [lindex $words $column]} value]} {
                error "read_wrdata: $path row $row: $value"
            }
            lset columns $column end+1 $value
        }
    }
    if {$row < $least} {
        error "read_wrdata: $path holds $row rows where at least $least were expected"
    }
    return $columns
}

# Samples from the first at or after a start time to the end
proc rffit::window {times values start} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / max(1, [llength $times] - 1)}]
    set index 0
    foreach time $times {
        if {$time >= $start - 1e-3 * $step} {
            return [list [lrange $times $index end] [lrange $values $index end]]
        }
        incr index
    }
    error "window: the samples end before $start s"
}

# Complex amplitude {re im} of one frequency over a uniform window of whole periods
# The last sample closes the window and is left out, so that the window is exactly whole periods.
proc rffit::phasor {times values frequency} {
    set count [expr {[llength $times] - 1}]
    if {$count < 2 || [llength $values] != [llength $times]} {
        error "phasor: needs matching time and value lists of three or more samples"
    }
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set step [expr {$span / $count}]
    set periods [expr {$frequency * $span}]
    if {$span <= 0 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "phasor: the window of $span s is not whole periods of $frequency Hz"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imag 0.0
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {abs($time - $start - $index * $step) > 1e-3 * $step} {
            error "phasor: the samples are not evenly spaced near $time s"
        }
        set value [lindex $values $index]
        set real [expr {$real + $value * cos($omega * $time)}]
        set imag [expr {$imag - $value * sin($omega * $time)}]
    }
    list [expr {2.0 * $real / $count}] [expr {2.0 * $imag / $count}]
}

proc rffit::magnitude {phasor} {
    expr {hypot([lindex $phasor 0], [lindex $phasor 1])}
}

proc rffit::angle {phasor} {
    expr {atan2([lindex $phasor 1], [lindex $phasor 0])}
}

# Available power in dBm of a tone of this amplitude at 50 ohm
proc rffit::dbm {amplitude} {
    expr {10.0 * log10($amplitude ** 2 / (2.0 * 50.0) / 1e-3)}
}

# IM3 product signed against the phase that the linear path gives at its frequency
# For y = g1*x + g3*x^3 the product at 2*f1 - f2 has the phase 2*arg(F1) - arg(F2) times the sign of g3/g1,
# whatever the delay and the mixing phase, so the cosine of the difference gives the sign.
proc rffit::signed_product {product near far} {
    set reference [expr {2.0 * [angle $near] - [angle $far]}]
    set size [magnitude $product]
    set cosine [expr {cos([angle $product] - $reference)}]
    if {abs($cosine) < 0.5} {
        error "signed_product: the IM3 product lies [format %.0f [expr {acos(abs($cosine)) * 180 / acos(-1)}]] degrees off the linear path's phase, so its sign is undecided"
    }
    expr {$size * ($cosine < 0 ? -1.0 : 1.0)}
}

# Fit y = a1*x + a3*x^3 to two-tone runs at two or more levels
# Each level is {amplitude F1 F2 T_low T_high}, the tones' and IM3 products' complex amplitudes.
# The fundamental holds a1*A + (9/4)*a3*A^3 and each IM3 product (3/4)*a3*A^3. Every equation is weighted
# by its own size, so that the small IM3 products count as much as the fundamentals.
# Returns a1, a3 and the input amplitude at the third-order intercept.
proc rffit::cubic_fit {levels} {
    if {[llength $levels] < 2} {
        error "cubic_fit: needs two levels or more"
    }
    set rows {}
    set sign {}
    foreach level $levels {
        lassign $level amplitude near far low high
        set amplitude [number $amplitude]
        set fundamental [expr {([magnitude $near] + [magnitude $far]) / 2.0}]
        set lower [signed_product $low $near $far]
        set upper [signed_product $high $far $near]
        if {$lower * $upper < 0} {
            error "cubic_fit: the IM3 products at $amplitude have opposite signs"
        }
        set product [expr {($lower + $upper) / 2.0}]
        if {$fundamental <= 0 || $product == 0} {
            error "cubic_fit: a tone or product at $amplitude is zero"
        }
        lappend rows [list $amplitude [expr {2.25 * $amplitude ** 3}] $fundamental]
        lappend rows [list 0.0 [expr {0.75 * $amplitude ** 3}] $product]
    }

    # Solve the weighted normal equations
    set s11 0.0; set s13 0.0; set s33 0.0; set t1 0.0; set t3 0.0
    foreach row $rows {
        lassign $row c1 c3 target
        set weight [expr {1.0 / $target ** 2}]
        set s11 [expr {$s11 + $weight * $c1 * $c1}]
        set s13 [expr {$s13 + $weight * $c1 * $c3}]
        set s33 [expr {$s33 + $weight * $c3 * $c3}]
        set t1 [expr {$t1 + $weight * $c1 * $target}]
        set t3 [expr {$t3 + $weight * $c3 * $target}]
    }
    set determinant [expr {$s11 * $s33 - $s13 * $s13}]
    if {$determinant <= 0} {
        error "cubic_fit: the levels do not determine a1 and a3"
    }
    set a1 [expr {($t1 * $s33 - $t3 * $s13) / $determinant}]
    set a3 [expr {($s11 * $t3 - $s13 * $t1) / $determinant}]
    if {$a1 <= 0} {
        error "cubic_fit: the linear term came out $a1"
    }
    list $a1 $a3 [expr {sqrt(4.0 / 3.0 * $a1 / abs($a3))}]
}

# Complex arithmetic on {re im} pairs
proc rffit::multiply {first second} {
    lassign $first a b
    lassign $second c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc rffit::divide {first second} {
    lassign $first a b
    lassign $second c d
    set size [expr {$c * $c + $d * $d}]
    if {$size == 0} {
        error "divide: division by a zero phasor"
    }
    list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]
}

proc rffit::combine {first factor second} {
    list [expr {[lindex $first 0] + $factor * [lindex $second 0]}] [expr {[lindex $first 1] + $factor * [lindex $second 1]}]
}

proc rffit::scale {factor phasor} {
    list [expr {$factor * [lindex $phasor 0]}] [expr {$factor * [lindex $phasor 1]}]
}

proc rffit::conjugate {phasor} {
    list [lindex $phasor 0] [expr {-[lindex $phasor 1]}]
}

# Fit the IF stage's B3 from runs driven by the quad's own current, at one level or more
# Each level is {inputs outputs}, each a list of four phasors: both tones, then the lower and upper IM3 products.
# The transimpedance comes from the fundamentals and is taken as linear in frequency out to the IM3 products.
# Each product is divided by what (3/4)*B3 gives on the cube of the input tones, I1^2*conj(I2) at 2*f1 - f2
# and I2^2*conj(I1) at 2*f2 - f1. The model has no memory, so its IM3 lies on the cube's phase: the real part
# of the input's own IM3, passed by the stage, plus B3. B3 makes that as large as the stage's output IM3, for
# the larger product of each level, since the transistors' IIP3 is taken from the larger product. The sign is
# the output IM3's where it lies within 45 degrees of the cube's phase, else the passed IM3's. A value under a
# tenth of the passed IM3 moves the output's IM3 by under 0.8 dB whatever its sign, so it is kept in the mean
# but takes no part in the sign check across levels.
# Returns B3, the mean of the levels' values, then each level's value, then each level's larger product.
proc rffit::playback_fit {levels} {
    if {![llength $levels]} {
        error "playback_fit: needs one level or more"
    }
    set pi [expr {acos(-1)}]
    set each {}
    set larger {}
    set sign 0
    foreach level $levels {
        lassign $level inputs outputs
        if {[llength $inputs] != 4 || [llength $outputs] != 4} {
            error "playback_fit: a level needs four input and four output phasors"
        }
        lassign $inputs near far low high
        lassign $outputs near_out far_out low_out high_out
        if {[magnitude $near] == 0 || [magnitude $far] == 0} {
            error "playback_fit: an input tone is zero"
        }
        set near_gain [divide $near_out $near]
        set far_gain [divide $far_out $far]
        set low_gain [combine [scale 2.0 $near_gain] -1.0 $far_gain]
        set high_gain [combine [scale 2.0 $far_gain] -1.0 $near_gain]

        # Take the larger output product of the level
        set best ""
        foreach name {lower upper} gain [list $low_gain $high_gain] input [list $low $high] \
            output [list $low_out $high_out] first [list $near $far] second [list $far $near] {
            set cube [scale 0.75 [multiply $gain [multiply [multiply $first $first] [conjugate $second]]]]
            set passed [divide [multiply $gain $input] $cube]
            set total [divide $output $cube]
            if {$best eq "" || [magnitude $total] > [magnitude [lindex $best 1]]} {
                set best [list $name $total $passed]
            }
        }
        lassign $best name total passed

        # Match its magnitude on the cube's phase, with the output's sign or else the passed IM3's
        set output_cosine [expr {cos([angle $total])}]
        set passed_cosine [expr {cos([angle $passed])}]
        if {abs($output_cosine) >= cos($pi / 4.0)} {
            set direction [expr {$output_cosine < 0 ? -1.0 : 1.0}]
        } elseif {abs($passed_cosine) >= cos($pi / 4.0)} {
            set direction [expr {$passed_cosine < 0 ? -1.0 : 1.0}]
        } else {
            error [format "playback_fit: the %s product and its passed IM3 lie %.0f and %.0f degrees off the cube's\
                phase, so the sign of B3 is undecided" $name [expr {acos(abs($output_cosine)) * 180.0 / $pi}] \
                [expr {acos(abs($passed_cosine)) * 180.0 / $pi}]]
        }
        set value [expr {$direction * [magnitude $total] - [lindex $passed 0]}]
        if {abs($value) >= 0.1 * [magnitude $passed]} {
            if {$sign && $value * $sign < 0} {
                error "playback_fit: the levels give B3 opposite signs"
            }
            set sign [expr {$value < 0 ? -1 : 1}]
        }
        lappend each $value
        lappend larger $name
    }
    set sum 0.0
    foreach value $each {
        set sum [expr {$sum + $value}]
    }
    list [expr {$sum / [llength $each]}] $each $larger
}

# Intercept in dBm from one level, as the model's testbench takes it
proc rffit::intercept_dbm {amplitude fundamental product} {
    expr {[dbm $amplitude] + 10.0 * log10($fundamental / $product)}
}

# Switching factor, so that an ideal square-wave commutation gives 1
proc rffit::switching_factor {if_amplitude rf_amplitude} {
    if {$rf_amplitude <= 0} {
        error "switching_factor: no RF current on the tails"
    }
    expr {acos(-1) / 2.0 * $if_amplitude / $rf_amplitude}
}

# First frequency at which a response falls 3 dB under its reference, interpolated on log scales
proc rffit::corner {frequencies magnitudes reference} {
    set limit [expr {$reference / sqrt(2.0)}]
    set previous {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$previous ne {} && $magnitude < $limit} {
            lassign $previous last_frequency last_magnitude
            set share [expr {log($last_magnitude / $limit) / log($last_magnitude / $magnitude)}]
            return [expr {$last_frequency * ($frequency / $last_frequency) ** $share}]
        }
        if {$magnitude < $limit} {
            error "corner: the response starts under its -3 dB level"
        }
        set previous [list $frequency $magnitude]
    }
    error "corner: the response stays within 3 dB up to [lindex $frequencies end] Hz"
}

# Worse of two values, higher or lower being worse, with which one it was (1 or 2)
proc rffit::worse {first second {bad higher}} {
    if {$bad ni {higher lower}} {
        error "worse: bad must be higher or lower, not $bad"
    }
    set first [number $first]
    set second [number $second]
    if {($bad eq "higher") == ($second > $first)} {
        return [list $second 2]
    }
    list $first 1
}

# Read "name = number" figures from an ngspice log, refusing a log with an error line
proc rffit::log_figures {path names} {
    if {![file isfile $path]} {
        error "log_figures: no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|.*error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open input file|cannot open file}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            error "log_figures: $path reports: [string trim $line]"
        }
    }
    set figures {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S*)" $text -> value]} {
            error "log_figures: $path has no figure $name"
        }
        if {[catch {number $value} value]} {
            error "log_figures: $path has a garbled figure $name: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Write the parameter package of one corner from a dict of NAME_HG and NAME_LG values
proc rffit::write_package {path corner values {source scripts/model.tcl}} {
    variable parameters
    set lines [list "// Micromixer model parameters, corner $corner" \
        "// Generated by $source from block runs at this corner; do not edit" \
        "package micromixer_params;" \
        "  parameter string CORNER = \"$corner\";"]
    foreach suffix {HG LG} {
        foreach name $parameters {
            if {![dict exists $values ${name}_$suffix]} {
                error "write_package: no value for ${name}_$suffix"
            }
            set value [number [dict get $values ${name}_$suffix]]
            lappend lines [format "  parameter real %s_%s = %.6e;" $name $suffix $value]
        }
    }
    lappend lines "endpackage"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Complete a deck for a run: the header and the cells first, then its body with every relative include made whole
# The title line stays first, since ngspice takes the first line as the title.
proc rffit::complete_deck {text folder header netlist} {
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*(\.include|\.inc)\s+["']?([^"'\s]+)["']?\s*$} $line -> card path]} {
            set line "$card [file normalize [file join $folder $path]]"
        }
        lappend out $line
    }
    join $out \n
}

# Write samples as a table of time and one column per signal, for an XSPICE filesource
# Values are printed with ten digits, so that the rounding lies far under the IM3 products.
proc rffit::write_table {path times args} {
    if {[llength $times] < 2 || ![llength $args]} {
        error "write_table: needs two or more samples and one column or more"
    }
    foreach column $args {
        if {[llength $column] != [llength $times]} {
            error "write_table: a column of [llength $column] samples against [llength $times] times"
        }
    }
    set lines {}
    set index 0
    foreach time $times {
        set line [format %.10e [number $time]]
        foreach column $args {
            append line [format " %.10e" [number [lindex $column $index]]]
        }
        lappend lines $line
        incr index
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Set a deck's .param line of one name, which must be there exactly once
proc rffit::set_param {text name value} {
    set pattern "(?n)^\\.param\\s+$name\\s*=\\s*\\S+\\s*$"
    set count [regexp -all $pattern $text]
    if {$count != 1} {
        error "set_param: the deck has $count lines .param $name=..., not one"
    }
    regsub $pattern $text ".param $name=$value" text
    return $text
}

# Set a deck's foreach line over one variable, which must be there exactly once
proc rffit::set_foreach {text name values} {
    set pattern "(?n)^(\\s*)foreach\\s+$name\\s+\\S.*$"
    set count [regexp -all $pattern $text]
    if {$count != 1} {
        error "set_foreach: the deck has $count lines foreach $name ..., not one"
    }
    if {![llength $values]} {
        error "set_foreach: no values for $name"
    }
    regexp $pattern $text line indent
    set start [string first $line $text]
    string replace $text $start [expr {$start + [string length $line] - 1}] "${indent}foreach $name [join $values]"
}

# Bounded odd function with the small-signal terms linear*x + cubic*x^3, as the model applies it
# A cubic of the sign opposite to the linear term becomes limit*tanh(linear*x/limit), which has the same first
# and third order terms for limit = sqrt(|linear^3/(3*cubic)|). Any other cubic holds x at the turn.
proc rffit::bounded {linear cubic turn x} {
    if {$linear * $cubic < 0} {
        set limit [expr {sqrt(abs($linear ** 3 / (3.0 * $cubic)))}]
        return [expr {$limit * tanh($linear * $x / $limit)}]
    }
    set held [expr {max(-$turn, min($turn, $x))}]
    expr {$linear * $held + $cubic * $held ** 3}
}

# Gain of the bounded function on a sine of this amplitude: its fundamental over the amplitude
proc rffit::describing {linear cubic turn amplitude} {
    set amplitude [number $amplitude]
    if {$amplitude <= 0} {
        error "describing: the amplitude must be positive, not $amplitude"
    }
    set count 720
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * acos(-1) * ($index + 0.5) / $count}]
        set sum [expr {$sum + [bounded $linear $cubic $turn [expr {$amplitude * sin($angle)}]] * sin($angle)}]
    }
    expr {2.0 * $sum / $count / $amplitude}
}

# Highest of a sampled curve: position and value at the vertex of the parabola through the best sample
# and its neighbours, with where it lies (first, last or inside); an end sample is returned as it is
proc rffit::peak {scale values} {
    if {[llength $scale] < 3 || [llength $scale] != [llength $values]} {
        error "peak: needs matching scale and value lists of three or more points"
    }
    set scale [lmap value $scale {number $value}]
    set values [lmap value $values {number $value}]
    foreach left [lrange $scale 0 end-1] right [lrange $scale 1 end] {
        if {$right <= $left} {
            error "peak: the scale does not rise at $right"
        }
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0} {
        return [list [lindex $scale 0] [lindex $values 0] first]
    }
    if {$best == [llength $values] - 1} {
        return [list [lindex $scale end] [lindex $values end] last]
    }
    lassign [lrange $scale [expr {$best - 1}] [expr {$best + 1}]] x0 x1 x2
    lassign [lrange $values [expr {$best - 1}] [expr {$best + 1}]] y0 y1 y2

    # Fit y = c0 + c1*(x - x1) + c2*(x - x1)^2 through the three points
    set d0 [expr {$x0 - $x1}]
    set d2 [expr {$x2 - $x1}]
    set s0 [expr {($y0 - $y1) / $d0}]
    set s2 [expr {($y2 - $y1) / $d2}]
    set c2 [expr {($s2 - $s0) / ($d2 - $d0)}]
    set c1 [expr {$s0 - $c2 * $d0}]
    if {$c2 >= 0} {
        return [list $x1 $y1 inside]
    }
    set offset [expr {-$c1 / (2.0 * $c2)}]
    list [expr {$x1 + $offset}] [expr {$y1 + $c1 * $offset + $c2 * $offset ** 2}] inside
}

# Least step and input P1dB of a single-tone sweep, from its levels in dBm and conversion gains in dB
# A step is the change of the output amplitude from one level to the next. P1dB is interpolated where the
# gain first falls 1 dB under its value at the first level, and is empty if it never does.
proc rffit::compression {powers gains} {
    if {[llength $powers] < 2 || [llength $powers] != [llength $gains]} {
        error "compression: needs matching level and gain lists of two or more points"
    }
    set powers [lmap value $powers {number $value}]
    set gains [lmap value $gains {number $value}]
    set reference [lindex $gains 0]
    set step_min {}
    set p1db {}
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set power [lindex $powers $index]
        set last_power [lindex $powers $index-1]
        if {$power <= $last_power} {
            error "compression: the levels do not rise at $power dBm"
        }
        set gain [lindex $gains $index]
        set last_gain [lindex $gains $index-1]
        set step [expr {$gain + $power - $last_gain - $last_power}]
        if {$step_min eq "" || $step < $step_min} {
            set step_min $step
        }
        set compression [expr {$gain - $reference}]
        set last_compression [expr {$last_gain - $reference}]
        if {$p1db eq "" && $compression <= -1.0} {
            set p1db [expr {$last_power + ($power - $last_power) * (-1.0 - $last_compression)
                / ($compression - $last_compression)}]
        }
    }
    list $step_min $p1db
}

# Value of an ngspice number with no suffix or a scale suffix of m or u, as the decks' level lists are written
proc rffit::spice_number {text} {
    if {![regexp -nocase {^([-+0-9.e]+?)(m|u)?$} $text -> mantissa suffix]} {
        error "spice_number: not a number: '$text'"
    }
    expr {[number $mantissa] * [dict get {"" 1.0 m 1e-3 u 1e-6} [string tolower $suffix]]}
}

# Bounds of the IF stage from its runs under a 100 MHz tone of each amplitude, one wrdata file a run
# A hard clip at v_clip gives a fundamental of 4/pi*v_clip when overdriven, so v_clip is pi/4 of the largest tone,
# which lies at the last drive if the tone still grows there (clip says where it lies: first, last or inside).
# i_turn is the drive at which the tone's gain is highest, and turn says where that lies.
# Returns a dict of v_clip, tone (the largest tone), clip, peak (the waveforms' largest magnitude), i_turn and turn.
proc rffit::if_swing {folder amplitudes} {
    if {[llength $amplitudes] < 3} {
        error "if_swing: needs three drive levels or more"
    }
    set currents [lmap amplitude $amplitudes {spice_number $amplitude}]
    set scale {}
    set tones {}
    set gains {}
    set peak 0.0
    foreach amplitude $amplitudes current $currents {
        if {$current <= 0} {
            error "if_swing: a drive of $amplitude A"
        }
        lassign [read_wrdata [file join $folder if_swing_$amplitude.txt] 2 100] times values
        set tone [magnitude [phasor $times $values 100e6]]
        if {$tone <= 0} {
            error "if_swing: no IF tone at a drive of $amplitude A"
        }
        foreach value $values {
            set peak [expr {max($peak, abs($value))}]
        }
        lappend scale [expr {20.0 * log10($current)}]
        lappend tones [expr {20.0 * log10($tone)}]
        lappend gains [expr {20.0 * log10($tone / $current)}]
    }
    lassign [peak $scale $tones] - largest clip
    set tone [expr {10 ** ($largest / 20.0)}]
    lassign [peak $scale $gains] level - turn
    dict create v_clip [expr {acos(-1) / 4.0 * $tone}] tone $tone clip $clip peak $peak \
        i_turn [expr {10 ** ($level / 20.0)}] turn $turn
}

# Loop gain by Tian's method

namespace eval tian {
    namespace export insert_probe read_columns return_ratio phase_margin
}

# Insert a differential-mode probe in front of the bases of one cell's input pair
proc tian::insert_probe {netlist cell nodes} {
    set inside 0
    set found {}
    set out {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            foreach node $nodes sign {1 -1} {
                lappend out "vloop_$node ${node}_loop $node dc 0 ac \{$sign*loop_v\}"
                lappend out "iloop_$node 0 $node dc 0 ac \{$sign*loop_i\}"
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $first] && [llength $words] >= 5
                  && [string match -nocase npn13g2* [lindex $words 5]]} {
            set base [lindex $words 2]
            if {$base in $nodes} {
                lset words 2 ${base}_loop
                dict lappend found $base [lindex $words 0]
                set line [join $words " "]
            }
        }
        lappend out $line
    }
    foreach node $nodes {
        set count [expr {[dict exists $found $node] ? [llength [dict get $found $node]] : 0}]
        if {$count != 1} {
            error "insert_probe: expected one npn13G2 base on $node in $cell, found $count"
        }
    }
    return [join $out \n]
}

# Read wrdata columns: frequency, then real and imaginary parts of each vector
proc tian::read_columns {path count} {
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 3 * $count} {
            close $channel
            error "read_columns: $path has [llength $words] columns where [expr {3 * $count}] were expected"
        }
        set row [list [lindex $words 0]]
        for {set column 0} {$column < $count} {incr column} {
            set real [lindex $words [expr {3 * $column + 1}]]
            set imag [lindex $words [expr {3 * $column + 2}]]
            if {![string is double -strict $real] || ![string is double -strict $imag]} {
                close $channel
                error "read_columns: $path has a value that is not a number: $line"
            }
            lappend row [list $real $imag]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        error "read_columns: $path holds no sweep"
    }
    return $rows
}

# Complex helpers on {real imag} pairs
proc tian::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc tian::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0.0} {
        error "division by zero in the loop-gain formula"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc tian::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc tian::neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# Combine the voltage and current injections: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
# The injected current splits into i_forward, into the loop's input, and i_return, into its output side.
proc tian::return_ratio {v_forward v_return i_forward i_return} {
    set tv [neg [div $v_return $v_forward]]
    set ti [div $i_return $i_forward]
    div [add [mul $tv $ti] {-1 0}] [add [add $tv $ti] {2 0}]
}

# Phase margin at the worst unity crossing of a sampled return ratio
proc tian::phase_margin {frequencies ratios} {
    if {[llength $frequencies] != [llength $ratios] || [llength $frequencies] < 2} {
        error "phase_margin: needs matching frequency and ratio lists of two or more points"
    }
    set worst {}
    set previous {}
    set unwrapped 0.0
    foreach frequency $frequencies ratio $ratios {
        lassign $ratio real imag
        set magnitude [expr {hypot($real, $imag)}]
        set phase [expr {atan2($imag, $real) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            lassign $previous last_frequency last_magnitude last_phase
            set step [expr {$phase - $last_phase}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$last_phase + $step}]
            if {($last_magnitude - 1.0) * ($magnitude - 1.0) <= 0.0 && $last_magnitude != $magnitude} {
                set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set crossing [expr {exp(log($last_frequency) + $share * (log($frequency) - log($last_frequency)))}]
                set margin [expr {180.0 + $last_phase + $share * ($phase - $last_phase)}]
                if {$worst eq {} || $margin < [lindex $worst 0]} {
                    set worst [list $margin $crossing]
                }
            }
        } elseif {$real <= 0.0} {
            error "phase_margin: the return ratio at the lowest frequency is not positive, so the loop is not negative feedback there"
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {$worst eq {}} {
        error "phase_margin: the return ratio never crosses unity"
    }
    return $worst
}

# Differential return ratio from the two runs, one row per frequency
# The voltage run holds v(BP) v(BN) v(XP) v(XN), the current run i(vloop_P) i(vloop_N).
proc tian::differential_ratio {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "differential_ratio: the two runs have different sweeps"
    }
    set frequencies {}
    set ratios {}
    foreach vrow $voltage_rows irow $current_rows {
        lassign $vrow frequency bp bn xp xn
        lassign $irow other loop_p loop_n
        if {abs($frequency - $other) > 1e-9 * $frequency} {
            error "differential_ratio: the two runs sample different frequencies"
        }
        set v_forward [add $bp [neg $bn]]
        set v_return [add $xp [neg $xn]]

        # Take the forward current out of the source, whose own current flows from B to X
        set i_forward [neg [add $loop_p [neg $loop_n]]]
        set i_return [add {2 0} [neg $i_forward]]
        lappend frequencies $frequency
        lappend ratios [return_ratio $v_forward $v_return $i_forward $i_return]
    }
    list $frequencies $ratios
}

# Loop gain by Tian's method

namespace eval tian {
    namespace export insert_probe insert_gate_probe collectors read_columns return_ratio phase_margin \
        magnitude_at differential_ratio single_ratio divider
}

# Split a netlist line into words, with the cell's subcircuit bounds marked
proc tian::cell_lines {netlist cell} {
    set inside 0
    set lines {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            lappend lines [list open $line $words]
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
            lappend lines [list close $line $words]
        } elseif {$inside} {
            lappend lines [list body $line $words]
        } else {
            lappend lines [list other $line $words]
        }
    }
    return $lines
}

# Tell whether a line instantiates a kit device of the given model
proc tian::is_device {words model} {
    expr {[string match -nocase x* [lindex $words 0]]
          && [lsearch -nocase -exact $words $model] >= 0}
}

# Find the collector of the npn13G2 devices on each input node, one node each
proc tian::collectors {netlist cell nodes} {
    set found {}
    foreach entry [cell_lines $netlist $cell] {
        lassign $entry kind line words
        if {$kind ne "body" || ![is_device $words npn13G2]} continue
        set base [lindex $words 2]
        if {$base in $nodes} {
            dict lappend found $base [lindex $words 1]
        }
    }
    set result {}
    foreach node $nodes {
        if {![dict exists $found $node]} {
            error "collectors: no npn13G2 base on $node in $cell"
        }
        set unique [lsort -unique [dict get $found $node]]
        if {[llength $unique] != 1} {
            error "collectors: the npn13G2 devices on $node in $cell have several collectors ($unique)"
        }
        lappend result [lindex $unique 0]
    }
    return $result
}

# Insert a differential-mode probe in front of the bases of one cell's input pair
# Every npn13G2 with its base on an input node moves to the probe's far side, and its
# collector reaches its node through a sensing source, beside a current injection there.
proc tian::insert_probe {netlist cell nodes} {
    set targets [collectors $netlist $cell $nodes]
    set out {}
    foreach entry [cell_lines $netlist $cell] {
        lassign $entry kind line words
        if {$kind eq "close"} {
            foreach node $nodes target $targets sign {1 -1} {
                lappend out "vloop_$node ${node}_loop $node dc 0 ac \{$sign*loop_v\}"
                lappend out "iloop_$node 0 $node dc 0 ac \{$sign*loop_i\}"
                lappend out "vcol_$node $target ${target}_col dc 0"
                lappend out "idiv_$node 0 $target dc 0 ac \{$sign*div_y\}"
            }
        } elseif {$kind eq "body" && [is_device $words npn13G2]} {
            set base [lindex $words 2]
            if {$base in $nodes} {
                lset words 2 ${base}_loop
                lset words 1 [lindex $words 1]_col
                set line [join $words " "]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Insert a single-ended probe in the gate line of the MOS devices that one node drives
# A diode-connected device, whose drain is the node itself, stays on the driving side.
proc tian::insert_gate_probe {netlist cell node} {
    set moved 0
    set out {}
    foreach entry [cell_lines $netlist $cell] {
        lassign $entry kind line words
        if {$kind eq "close"} {
            lappend out "vcm_$node ${node}_loop $node dc 0 ac \{cm_v\}"
            lappend out "icm_$node 0 $node dc 0 ac \{cm_i\}"
        } elseif {$kind eq "body" && ([is_device $words sg13_hv_pmos] || [is_device $words sg13_hv_nmos])
                  && [string equal -nocase [lindex $words 2] $node]} {
            if {![string equal -nocase [lindex $words 1] $node]} {
                lset words 2 ${node}_loop
                set line [join $words " "]
                incr moved
            }
        }
        lappend out $line
    }
    if {!$moved} {
        error "insert_gate_probe: no MOS gate on $node in $cell"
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

# Half the difference of two phasors, the differential half-circuit's value
proc tian::half {p n} {
    list [expr {([lindex $p 0] - [lindex $n 0]) / 2.0}] [expr {([lindex $p 1] - [lindex $n 1]) / 2.0}]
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

# Magnitude of the return ratio at one frequency, interpolated in log-log between the sweep's points
proc tian::magnitude_at {frequencies ratios frequency} {
    if {[llength $frequencies] != [llength $ratios] || [llength $frequencies] < 2} {
        error "magnitude_at: needs matching frequency and ratio lists of two or more points"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "magnitude_at: '$frequency' is not a frequency"
    }
    set previous {}
    foreach point $frequencies ratio $ratios {
        set magnitude [expr {hypot([lindex $ratio 0], [lindex $ratio 1])}]
        if {$previous ne {}} {
            lassign $previous last_point last_magnitude
            if {$point <= $last_point} {
                error "magnitude_at: the sweep's frequencies do not rise"
            }
            if {$frequency >= $last_point && $frequency <= $point} {
                set share [expr {log($frequency / $last_point) / log($point / $last_point)}]
                return [expr {exp(log($last_magnitude) + $share * (log($magnitude) - log($last_magnitude)))}]
            }
        }
        set previous [list $point $magnitude]
    }
    error "magnitude_at: [format %g $frequency] Hz lies outside the sweep"
}

# Check that two runs sample the same frequencies
proc tian::same_sweep {first second caller} {
    if {[llength $first] != [llength $second]} {
        error "$caller: the two runs have different sweeps"
    }
    foreach row $first other $second {
        set frequency [lindex $row 0]
        if {abs($frequency - [lindex $other 0]) > 1e-9 * $frequency} {
            error "$caller: the two runs sample different frequencies"
        }
    }
}

# Differential return ratio from the two runs, one row per frequency
# The voltage run holds v(BP) v(BN) v(XP) v(XN), the current run i(vloop_P) i(vloop_N).
proc tian::differential_ratio {voltage_rows current_rows} {
    same_sweep $voltage_rows $current_rows differential_ratio
    set frequencies {}
    set ratios {}
    foreach vrow $voltage_rows irow $current_rows {
        lassign $vrow frequency bp bn xp xn
        lassign $irow other loop_p loop_n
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

# Single-ended return ratio from the two runs of a gate probe, one row per frequency
# The voltage run holds v(G_loop) v(G), the current run i(vcm_G).
proc tian::single_ratio {voltage_rows current_rows} {
    same_sweep $voltage_rows $current_rows single_ratio
    set frequencies {}
    set ratios {}
    foreach vrow $voltage_rows irow $current_rows {
        lassign $vrow frequency v_forward v_return
        set i_forward [neg [lindex $irow 1]]
        set i_return [add {1 0} [neg $i_forward]]
        lappend frequencies $frequency
        lappend ratios [return_ratio $v_forward $v_return $i_forward $i_return]
    }
    list $frequencies $ratios
}

# Divider at the input: D = Rx/(RY + RF + Rx) of the differential half-circuit
# Rx is the input node's own impedance (the pair's input included), RF the feedback network and
# RY the output node's own impedance, with the pair's collector current taken out. Each run row holds
# v(XP) v(XN) v(YP) v(YN) i(vcol_P) i(vcol_N) for a unit differential current into Y (y_row) or
# into X (x_row). The collector current is cancelled by superposing the two runs, and the network's
# z-parameters give D = zxy (zxx - zyx) / (zxx zyy - zxy zyx), exact for the pi network of Rx, RF, RY.
proc tian::divider {y_row x_row} {
    foreach name {y_row x_row} {
        if {[llength [set $name]] != 7} {
            error "divider: a run row must hold a frequency and six phasors"
        }
    }
    lassign $y_row frequency xpa xna ypa yna cpa cna
    lassign $x_row other xpb xnb ypb ynb cpb cnb
    if {abs($frequency - $other) > 1e-9 * $frequency} {
        error "divider: the two runs sample different frequencies"
    }
    foreach run {a b} {
        set vx$run [half [set xp$run] [set xn$run]]
        set vy$run [half [set yp$run] [set yn$run]]
        set c$run [half [set cp$run] [set cn$run]]
    }

    # Scale the Y run so that its injection less the collector current is one
    set keep [add {1 0} [neg $ca]]
    set alpha_y [div {1 0} $keep]
    set zyy [mul $alpha_y $vya]
    set zxy [mul $alpha_y $vxa]

    # Add to the X run the Y injection that cancels its collector current
    set alpha_x [div $cb $keep]
    set zxx [add [mul $alpha_x $vxa] $vxb]
    set zyx [add [mul $alpha_x $vya] $vyb]

    set ratio [div [mul $zxy [add $zxx [neg $zyx]]] [add [mul $zxx $zyy] [neg [mul $zxy $zyx]]]]
    if {abs([lindex $ratio 1]) > 0.05 * abs([lindex $ratio 0])} {
        error "divider: the network is not resistive at [format %.3g $frequency] Hz (D = $ratio)"
    }
    return [lindex $ratio 0]
}

# Gilbert quad layout

# Size the devices as in design/quad.sch
set nx 1
set dummy_nx $nx

# Hold two units of each device in a 2 x 4 core with a row of dummies above and below
set columns 2
set rows 6

# Describe the kit's npn13G2 cell against its origin (the first emitter), in um
set span [expr {($nx - 1) * 1.85}]
set ring_left -3.15
set ring_right [expr {3.15 + $span}]
set ring_bottom -3.13
set ring_top 3.58
set ring_width 0.5
set implant_left -3.35
set implant_right [expr {3.35 + $span}]
set implant_bottom -3.33
set implant_top 3.78
set collector_y [expr {$nx == 1 ? 1.21 : 1.24}]
set base_y -1.14
set base_end 0.975
set emitter_y -0.0075
set emitter_end 0.925
set emitter_top 0.77

# Lay neighbouring rings on top of each other
set pitch_x [expr {$ring_right - $ring_left - $ring_width}]
set pitch_y [expr {$ring_top - $ring_bottom - $ring_width}]
set cell_width [expr {$implant_right - $implant_left + ($columns - 1) * $pitch_x}]
set cell_height [expr {$implant_top - $implant_bottom + ($rows - 1) * $pitch_y}]
set centre_x [expr {$cell_width / 2.0}]

# Set the wiring
# The distances from the centre line and the via's inset hold for Nx=1 only; check them again for another Nx.
set tail_offset 5.0
set tail_width 2.0
set inner_riser 2.2
set outer_riser 2.95
set riser_width 0.5
set trunk_width 0.5
set pin_depth 0.5
set strap_left -1.2
set strap_right -0.6
# Land the tail via 0.23 um inside the outer emitter's end, so that the tail jog stays 0.245 um clear of
# the outer collector riser: both are wider than 0.39 um and run side by side for 1.4 um, where the kit
# asks 0.24 um (Mn.e)
set via_inset 0.23

proc at {value} {
    return [format %.3fum $value]
}

proc area {x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layers x y {width 0.3} {height 0.3}} {
    foreach layer $layers {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc device_x {column} {
    return [expr {-$::implant_left + $column * $::pitch_x}]
}

proc device_y {row} {
    return [expr {-$::implant_bottom + $row * $::pitch_y}]
}

proc riser_x {name distance} {
    set side [expr {$::column_of($name) == 0 ? -1 : 1}]
    return [expr {$::centre_x + $side * $distance}]
}

proc is_core {column row} {
    return [expr {$row >= 1 && $row <= 4}]
}

# Make the kit devices
puts "quad: npn13G2 Nx = $nx, dummies Nx = $dummy_nx"
set pcells [file join $env(PROJECT_ROOT) layout pcells.py]
puts [exec $env(PYTHON_EXE) $pcells devices.gds quad_npn=npn13G2:Nx=$nx \
    quad_dummy=npn13G2:Nx=$dummy_nx 2>@1]

gds readonly true
gds read devices.gds
load quad

# Place the units A B / C D / C D / A B from the top, so that XP (A, D) and XN (B, C) share one centroid
puts "quad: placing a $columns x $rows array"
foreach {name column first second} {QA 0 1 4 QB 1 1 4 QC 0 2 3 QD 1 2 3} {
    set column_of($name) $column
    set rows_of($name) [list $first $second]
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set master [expr {[is_core $column $row] ? "quad_npn" : "quad_dummy"}]
        box values 0 0 0 0
        getcell $master child 0 0 parent [at [device_x $column]] [at [device_y $row]]
    }
}

# Short every dummy terminal to a substrate contact on its ring
puts "quad: tying the dummies"
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[is_core $column $row]} continue
        set x [device_x $column]
        set y [device_y $row]
        set ring_y [expr {$y + $ring_bottom + $ring_width / 2.0}]
        rect metal1 [expr {$x + $strap_left}] [expr {$ring_y - 0.15}] \
            [expr {$x + $strap_right}] [expr {$y + $collector_y + 0.22}]
        via psc [expr {$x + ($strap_left + $strap_right) / 2.0}] $ring_y
        via via1 [expr {$x + $strap_right - 0.15}] [expr {$y + $emitter_y}]
    }
}

# Join the emitters of each row and drop a Metal3 stub from both rows of a tail to the bottom edge
puts "quad: wiring the tails"
foreach {left right tail side index} {QA QB TAILP -1 3 QC QD TAILN 1 4} {
    set left_x [device_x $column_of($left)]
    set right_x [device_x $column_of($right)]
    set stub_x [expr {$centre_x + $side * $tail_offset}]
    set stub_left [expr {$stub_x - $tail_width / 2.0}]
    set stub_right [expr {$stub_x + $tail_width / 2.0}]
    set outer_x [expr {$side < 0 ? $left_x : $right_x}]
    set via_x [expr {max($outer_x - $emitter_end + $via_inset, min($stub_x, $outer_x + $span + $emitter_end - $via_inset))}]
    set top 0
    foreach row $rows_of($left) {
        set y [expr {[device_y $row] + $emitter_y}]
        set top [expr {max($top, $y)}]
        rect metal2 [expr {$left_x + $span + $emitter_end}] [expr {$y - 0.3}] \
            [expr {$right_x - $emitter_end}] [expr {$y + 0.3}]

        # Land the stub on the outer emitter at the point nearest to it, with a Metal3 jog where
        # a short emitter does not reach under the stub
        rect metal3 [expr {min($stub_left, $via_x - 0.15)}] [expr {$y - 0.7}] \
            [expr {max($stub_right, $via_x + 0.15)}] [expr {$y + 0.7}]
        via via2 $via_x $y 0.3 1.4
    }
    rect metal3 $stub_left 0 $stub_right [expr {$top + 0.7}]
    pin $tail $index metal3 $stub_left 0 $stub_right $tail_width
}

# Run each column's four bases on a Metal2 trunk over the outer ring, out to the side edge
puts "quad: wiring the bases"
set exit_y [expr {([device_y 2] + [device_y 3]) / 2.0 + 0.2}]
foreach {name base side index} {QA QBP -1 1 QB QBN 1 2} {
    set x [device_x $column_of($name)]
    if {$side < 0} {
        set trunk_x [expr {$x + $ring_left + $ring_width / 2.0}]
        set end_x [expr {$x - $base_end}]
        set edge 0
    } else {
        set trunk_x [expr {$x + $ring_right - $ring_width / 2.0}]
        set end_x [expr {$x + $span + $base_end}]
        set edge $cell_width
    }
    for {set row 1} {$row <= 4} {incr row} {
        set y [expr {[device_y $row] + $base_y}]
        rect metal1 [expr {$trunk_x + $side * 0.15}] [expr {$y - 0.15}] \
            [expr {$end_x - $side * 0.15}] [expr {$y + 0.15}]
        via via1 $trunk_x $y
    }
    rect metal2 [expr {$trunk_x - $trunk_width / 2.0}] [expr {[device_y 1] + $base_y - 0.15}] \
        [expr {$trunk_x + $trunk_width / 2.0}] [expr {[device_y 4] + $base_y + 0.15}]
    rect metal2 $edge [expr {$exit_y - $trunk_width / 2.0}] \
        $trunk_x [expr {$exit_y + $trunk_width / 2.0}]
    pin $base $index metal2 $edge [expr {$exit_y - $trunk_width / 2.0}] \
        [expr {$edge - $side * $pin_depth}] [expr {$exit_y + $trunk_width / 2.0}]
}

# Cross the collectors between the columns. The outer units (A, B) of each column rise on a Metal3
# riser away from the centre line and the inner units (C, D) on one nearer to it. A Metal4 track
# between the two inner rows joins each outer riser to the inner riser of the other column, so XP
# and XN have equal lengths and cross once each, where a track passes over the other net's inner
# riser.
puts "quad: wiring the collectors"
set track_xn [expr {[device_y 2] + 2.66}]
set track_xp [expr {[device_y 2] + 3.76}]
set half [expr {$riser_width / 2.0}]
foreach {outer inner net track index} [list QA QD XP $track_xp 5 QB QC XN $track_xn 6] {
    set outer_x [riser_x $outer $outer_riser]
    set inner_x [riser_x $inner $inner_riser]
    foreach {name x} [list $outer $outer_x $inner $inner_x] {
        set ends {}
        foreach row $rows_of($name) {
            set y [expr {[device_y $row] + $collector_y}]
            lappend ends $y
            via {via1 via2} $x $y 0.4 0.4
        }
        rect metal3 [expr {$x - $half}] [lindex $ends 0] [expr {$x + $half}] [lindex $ends 1]
        via via3 $x $track
    }
    rect metal4 [expr {min($outer_x, $inner_x) - $half}] [expr {$track - $half}] \
        [expr {max($outer_x, $inner_x) + $half}] [expr {$track + $half}]

    # Start both outlets at the lower track, so that XP and XN carry equal Metal4
    rect metal4 [expr {$outer_x - $half}] [expr {min($track_xn, $track_xp) - $half}] \
        [expr {$outer_x + $half}] $cell_height
    pin $net $index metal4 [expr {$outer_x - $half}] [expr {$cell_height - $pin_depth}] \
        [expr {$outer_x + $half}] $cell_height
}

# Label the substrate on the strap of the lower left dummy
set x [device_x 0]
set y [expr {[device_y 0] + $ring_bottom + $ring_width / 2.0}]
pin VSS 7 metal1 [expr {$x + $strap_left}] [expr {$y + 0.2}] [expr {$x + $strap_right}] [expr {$y + 0.5}]

# Write the cell. Magic warns that parent and child disagree on PSD wherever two rings overlap;
# ignore it, because read-only cells go out with their own layers and the kit's deck passes them.
select top cell
puts "quad: [box values] um"
gds write ../quad.gds
puts "quad: wrote ../quad.gds"
quit -noprompt

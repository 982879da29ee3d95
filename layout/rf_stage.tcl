# Class-AB RF stage layout

# Device sizes, as in design/rf_stage.sch
set npn_nx 4
set re_w 10
set re_l 1.65
set c1_side 52
set c2_side 36

set root $::env(PROJECT_ROOT)
set python $::env(PYTHON_EXE)

# Build the kit's PCells into one device GDS
puts "rf_stage: building the devices"
if {[catch {exec $python $root/layout/pcells.py devices.gds \
        rf_stage_npn=npn13G2:Nx=$npn_nx \
        rf_stage_rppd=rppd:w=${re_w}u,l=${re_l}u,b=0 \
        rf_stage_c1=cmim:w=${c1_side}u,l=${c1_side}u \
        rf_stage_c2=cmim:w=${c2_side}u,l=${c2_side}u 2>@1} log]} {
    puts "rf_stage: pcells.py failed\n$log"
    quit -noprompt
}
puts $log

gds readonly true
gds read devices.gds
load rf_stage

# Work on the 5 nm grid, since the PCells' bars sit on half-lambda edges
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Paint a via stack from metal lo to metal hi over one area, metals first
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        set margin [expr {$level == 6 ? 0.35 : 0.06}]
        rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Measure the npn13G2 from its first emitter, with its rings abutting in the row
set span [expr {($npn_nx - 1) * 1.85}]
set pitch [expr {$span + 6.7}]

# Plan the floor with C1 at the left, the row along the top, RE1 to RE3 under it and C2 below
set c1_x 0.6
set c1_y 0.6
set x1 [expr {$c1_side + 1.2 + 5.9}]

# Put the row on the 0.34 um contact pitch, because Magic aligns contact cuts to a fixed grid
# and the ring contacts must land inside a ring only 0.5 um wide
set yq [expr {ceil(($c1_side + 1.2 - 4.3) / 0.34) * 0.34}]
set top [expr {$yq + 4.3}]
for {set i 1} {$i <= 4} {incr i} {
    set x$i [expr {$x1 + ($i - 1) * $pitch}]
    set xc$i [expr {[set x$i] + $span / 2}]
}
set yr [expr {$yq - 3.33 - 1.0 - ($re_l + 0.61)}]
set re_top [expr {$yr + $re_l + 0.13}]
set c2_x [expr {$x4 + $span + 3.35 - 0.6 - $c2_side}]
set c2_y [expr {$yr - 2.5 - $c2_side}]

# Place the devices
puts "rf_stage: placing the devices"
place rf_stage_c1 C1 $c1_x $c1_y
place rf_stage_c2 C2 $c2_x $c2_y
foreach i {1 2 3 4} {
    place rf_stage_npn Q$i [set x$i] $yq
}
foreach i {1 2 3} {
    place rf_stage_rppd RE$i [expr {[set xc$i] - $re_w / 2.0}] $yr
}

puts "rf_stage: drawing the wires"

# Bring the tails up to Metal3 and along the top edge to the quad's pitch
set mid [expr {($xc1 + $xc4) / 2}]
foreach {i dir} {1 -1 4 1} {
    set x [set x$i]
    rect m1 [expr {$x - 0.925}] [expr {$yq + 1.02}] [expr {$x + $span + 0.925}] [expr {$yq + 2.6}]
    stack 1 3 [expr {$x - 0.86}] [expr {$yq + 1.7}] [expr {$x + $span + 0.86}] [expr {$yq + 2.54}]
    set stub [expr {$mid + 6 * $dir}]
    set xc [set xc$i]
    rect m3 [expr {min($xc, $stub)}] [expr {$top - 2}] [expr {max($xc, $stub)}] [expr {$top - 1}]
}

# Take VB1 from Q1 down on Metal2 to a bus under the resistors, and from Q4 down to C2
# Keep the columns right of Q1, Q2 and Q4 0.245 um from the emitter's Metal2 end: Q1's column and
# emitter are both wider than 0.39 um and run side by side for 1.1 um, where the kit asks 0.24 um (Mn.e).
set right [expr {$span + 1.17}]
set vb_x [expr {$x4 + $span + 0.8}]
set vb_y [expr {$yr - 1.4}]
set bus_y [expr {$yr - 2.4}]
foreach i {1 4} {
    set x [set x$i]
    rect m1 [expr {$x + $span + 0.95}] [expr {$yq - 1.26}] [expr {$x + $right + 1}] [expr {$yq - 1.02}]
}
rect m1 [expr {$x1 + $right}] [expr {$yq - 1.26}] [expr {$x1 + $right + 1}] [expr {$yq + 0.3}]
stack 1 2 [expr {$x1 + $right + 0.06}] [expr {$yq - 1.2}] [expr {$x1 + $right + 0.94}] [expr {$yq + 0.24}]
rect m2 [expr {$x1 + $right}] $bus_y [expr {$x1 + $right + 1}] [expr {$yq + 0.3}]
rect m2 [expr {$x1 + $right}] $bus_y [expr {$x4 + $right + 1}] [expr {$bus_y + 0.7}]
rect m2 [expr {$x4 + $right}] $bus_y [expr {$x4 + $right + 1}] $vb_y
rect m1 [expr {$x4 + $right}] $vb_y [expr {$x4 + $right + 1}] [expr {$yq - 1.02}]
stack 1 6 $vb_x $vb_y [expr {$vb_x + 1.5}] [expr {$vb_y + 1.5}]
rect m6 [expr {$vb_x - 0.35}] [expr {$c2_y + $c2_side - 2.5}] [expr {$vb_x + 1.85}] [expr {$vb_y + 1.85}]

# Join the RF node from the Q2 diode and both bases over to RE1 and C1
rect m1 [expr {$x2 + $span + 0.9}] [expr {$yq + 1.02}] [expr {$x2 + $right + 1}] [expr {$yq + 1.46}]
rect m1 [expr {$x2 + $right}] [expr {$yq - 2.3}] [expr {$x2 + $right + 1}] [expr {$yq + 1.46}]
rect m1 [expr {$x2 - 0.975}] [expr {$yq - 2.3}] [expr {$x2 + $right + 1}] [expr {$yq - 1.02}]
rect m1 [expr {$x3 - 0.975}] [expr {$yq - 2.3}] [expr {$x3 + $span + 0.975}] [expr {$yq - 1.02}]
rect m1 [expr {$x1 - 5.6}] [expr {$yq - 2.3}] [expr {$x3 + $span + 0.975}] [expr {$yq - 1.5}]
rect m1 [expr {$xc1 - 1.5}] $re_top [expr {$xc1 + 1.5}] [expr {$yq - 1.5}]
rect m1 [expr {$x1 - 5.6}] [expr {$yq - 2.3}] [expr {$x1 - 3.6}] [expr {$yq - 0.4}]
stack 1 5 [expr {$x1 - 5.54}] [expr {$yq - 2.24}] [expr {$x1 - 3.66}] [expr {$yq - 0.46}]
rect m5 [expr {$x1 - 5.95}] [expr {$yq - 2.3}] [expr {$x1 - 3.6}] [expr {$yq - 0.4}]

# Tie the Q3 collector to the Q4 emitter
rect m1 [expr {$x3 + $span + 0.9}] [expr {$yq + 1.02}] [expr {$x4 - 1.2}] [expr {$yq + 1.46}]
rect m1 [expr {$x4 - 2.2}] [expr {$yq - 0.61}] [expr {$x4 - 1.2}] [expr {$yq + 1.46}]
rect m2 [expr {$x4 - 2.2}] [expr {$yq - 0.785}] [expr {$x4 - 0.9}] [expr {$yq + 0.77}]
rect via1 [expr {$x4 - 2.14}] [expr {$yq - 0.55}] [expr {$x4 - 1.26}] [expr {$yq + 0.55}]

# Run the emitters down to the resistors, e1 to the far end of RE1
set xc $xc1
rect m1 [expr {$xc - 1.5}] [expr {$yr - 1.4}] [expr {$xc + 1.5}] [expr {$yr - 0.13}]
rect m2 [expr {$xc - 1.5}] [expr {$yr - 1.4}] [expr {$xc + 1.5}] [expr {$yq - 0.5}]
rect via1 [expr {$xc - 1.44}] [expr {$yr - 1.34}] [expr {$xc + 1.44}] [expr {$yr - 0.5}]
foreach i {2 3} {
    set xc [set xc$i]
    rect m1 [expr {$xc - 1.5}] $re_top [expr {$xc + 1.5}] [expr {$re_top + 1.32}]
    rect m2 [expr {$xc - 1.5}] [expr {$re_top + 0.36}] [expr {$xc + 1.5}] [expr {$yq - 0.5}]
    rect via1 [expr {$xc - 1.44}] [expr {$re_top + 0.42}] [expr {$xc + 1.44}] [expr {$re_top + 1.26}]
}

# Tap the bottom rings of Q2 to Q4 and join them to RE2, RE3 and the bottom plate of C2
foreach i {2 3 4} {
    set x [set x$i]
    set end [expr {$i == 4 ? $span + 0.6 : $span + 3.08}]
    rect psc [expr {$x - 3.08}] [expr {$yq - 3.06}] [expr {$x + $end}] [expr {$yq - 2.70}]
}
rect m1 [expr {$x2 - 3.2}] [expr {$yq - 3.25}] [expr {$x4 + $span + 0.65}] [expr {$yq - 2.52}]
set gap [expr {($xc2 + $xc3) / 2}]
rect m1 [expr {$gap - 0.6}] [expr {$yr - 1.4}] [expr {$gap + 0.6}] [expr {$yq - 2.52}]
rect m1 [expr {$xc2 - 5}] [expr {$yr - 1.4}] [expr {$xc3 + 5}] [expr {$yr - 0.13}]
stack 1 5 [expr {$gap - 0.54}] [expr {$yr - 1.34}] [expr {$gap + 0.54}] [expr {$yr - 0.25}]
rect m5 [expr {$gap - 0.6}] [expr {$c2_y + $c2_side + 0.5}] [expr {$gap + 0.6}] [expr {$yr - 0.19}]

# Label the ports in the schematic's order
puts "rf_stage: labelling the ports"
set c1_mid [expr {$c1_y + $c1_side / 2.0}]
pin RFIN m6 1 [expr {$c1_x + 2}] [expr {$c1_mid - 2}] [expr {$c1_x + 6}] [expr {$c1_mid + 2}]
pin VB1 m6 2 [expr {$vb_x - 0.35}] [expr {$vb_y - 0.35}] [expr {$vb_x + 1.85}] [expr {$vb_y + 1.85}]
pin TAILP m3 3 [expr {$mid - 7}] [expr {$top - 2}] [expr {$mid - 5}] $top
pin TAILN m3 4 [expr {$mid + 5}] [expr {$top - 2}] [expr {$mid + 7}] $top
pin VSS m1 5 [expr {$xc2 - 5}] [expr {$yr - 1.4}] [expr {$xc3 + 5}] [expr {$yr - 0.13}]

# Write the cell
select top cell
puts "rf_stage: cell box [box values] um"
puts [format "rf_stage: TAILP at x = %.3f, TAILN at x = %.3f, top edge at y = %.3f um" \
    [expr {$mid - 6}] [expr {$mid + 6}] $top]
gds write ../rf_stage.gds
quit -noprompt

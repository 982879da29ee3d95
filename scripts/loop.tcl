# IF stage loop gain and phase margin

source [file join [file dirname [file normalize [info script]]] tian.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)

# Probe the IF stage in front of its input pair
set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {[catch {tian::insert_probe $netlist if_tia {XP XN}} probed]} {
    fail $probed
}
set channel [open [file join $folder probed.spice] w]
puts $channel $probed
close $channel

# Write the deck: both modes, voltage then current injection
# The X nodes are ports of the IF stage, so they carry the names of the level above.
set probe xdut.xcore.xif
set above xdut.xcore
set runs {}
set lines [list "* IF loop gain" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include [file join $folder probed.spice]" \
    ".include [file join $root design mixer.spice]" \
    ".include [file join $root benches at_rest.inc]" \
    ".param loop_v=1 loop_i=0" \
    "vrf rf_s 0 dc 0" \
    ".control"]
foreach {mode level} {hg 1 lg 0} {
    lappend lines "alterparam gain_level = $level" "alterparam loop_v = 1" "alterparam loop_i = 0" "reset" \
        "ac dec 40 1meg 200g" \
        "wrdata ${mode}_voltage.txt v($probe.xp_loop) v($probe.xn_loop) v($above.xp) v($above.xn)" \
        "alterparam loop_v = 0" "alterparam loop_i = 1" "reset" \
        "ac dec 40 1meg 200g" \
        "wrdata ${mode}_current.txt v.$probe.vloop_xp#branch v.$probe.vloop_xn#branch"
}
lappend lines ".endc" ".end"
set channel [open [file join $folder loop.sp] w]
puts $channel [join $lines \n]
close $channel

# Run it
puts "loop: running ngspice in $folder"
if {[catch {exec sh -c "cd '$folder' && ngspice -b loop.sp > loop.log 2>&1"} message]} {
    fail "ngspice failed: $message (see $folder/loop.log)"
}
set channel [open [file join $folder loop.log] r]
set log [read $channel]
close $channel
if {[regexp -line {^.*(Error|error:).*$} $log line]} {
    fail "ngspice reported: $line"
}

# Reduce each mode to its margin
foreach mode {hg lg} {
    if {[catch {
        set voltage [tian::read_columns [file join $folder ${mode}_voltage.txt] 4]
        set current [tian::read_columns [file join $folder ${mode}_current.txt] 2]
        lassign [tian::differential_ratio $voltage $current] frequencies ratios
        lassign [tian::phase_margin $frequencies $ratios] margin crossing
    } message]} {
        fail "$mode: $message"
    }
    set low [lindex $ratios 0]
    puts [format "loop_gain_%s_1mhz = %.4g" $mode [expr {hypot([lindex $low 0], [lindex $low 1])}]]
    puts [format "crossing_%s_ghz = %.4g" $mode [expr {$crossing / 1e9}]]
    puts [format "pm_%s_deg = %.4g" $mode $margin]
}

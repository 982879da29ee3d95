# IF stage loop gain, divider and phase margins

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

# Probe the IF stage in front of its input pair and in the gate line of its X current sources
set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {[catch {
    lassign [tian::collectors $netlist if_tia {XP XN}] yp yn
    set probed [tian::insert_probe $netlist if_tia {XP XN}]
    set probed [tian::insert_gate_probe $probed if_tia PG]
} message]} {
    fail $message
}
set channel [open [file join $folder probed.spice] w]
puts $channel $probed
close $channel

# Write the deck: in each mode the differential loop, the divider at 1 MHz and the common-mode loop
# The X nodes are ports of the IF stage, so they carry the names of the level above.
set probe xdut.xcore.xif
set above xdut.xcore
set quiet {loop_v 0 loop_i 0 div_y 0 cm_v 0 cm_i 0}
set lines [list "* IF loop gain" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include [file join $folder probed.spice]" \
    ".include [file join $root design mixer.spice]" \
    ".include [file join $root benches at_rest.inc]" \
    ".param [join [lmap {name value} $quiet {string cat $name = $value}]]" \
    "vrf rf_s 0 dc 0" \
    ".control"]
set nodes "v($above.xp) v($above.xn) v($probe.[string tolower $yp]) v($probe.[string tolower $yn])"
set sensors "v.$probe.vcol_xp#branch v.$probe.vcol_xn#branch"
foreach {mode level} {hg 1 lg 0} {
    lappend lines "alterparam gain_level = $level"
    foreach {run drive sweep vectors} [list \
            voltage loop_v "dec 40 1meg 200g" "v($probe.xp_loop) v($probe.xn_loop) v($above.xp) v($above.xn)" \
            current loop_i "dec 40 1meg 200g" "v.$probe.vloop_xp#branch v.$probe.vloop_xn#branch" \
            divider_y div_y "dec 10 1meg 2meg" "$nodes $sensors" \
            divider_x loop_i "dec 10 1meg 2meg" "$nodes $sensors" \
            cm_voltage cm_v "dec 40 1k 100g" "v($probe.pg_loop) v($probe.pg)" \
            cm_current cm_i "dec 40 1k 100g" "v.$probe.vcm_pg#branch"] {
        foreach {name value} $quiet {
            lappend lines "alterparam $name = [expr {$name eq $drive ? 1 : $value}]"
        }
        lappend lines "reset" "ac $sweep" "wrdata ${mode}_$run.txt $vectors"
    }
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

# Reduce each mode to its loop gain, divider and margins
# The divider is D = Rx/(RY + RF + Rx) of the differential half-circuit at 1 MHz, with Rx the
# impedance of X alone (the pair's input included), RF the feedback network and RY the impedance of
# Y alone, so that T = gm5 RY D (tian::divider).
set margins {}
foreach mode {hg lg} {
    if {[catch {
        set voltage [tian::read_columns [file join $folder ${mode}_voltage.txt] 4]
        set current [tian::read_columns [file join $folder ${mode}_current.txt] 2]
        lassign [tian::differential_ratio $voltage $current] frequencies ratios
        lassign [tian::phase_margin $frequencies $ratios] margin crossing
        set at_100mhz [tian::magnitude_at $frequencies $ratios 100e6]
        set at_500mhz [tian::magnitude_at $frequencies $ratios 500e6]

        set divider [tian::divider [lindex [tian::read_columns [file join $folder ${mode}_divider_y.txt] 6] 0] \
                         [lindex [tian::read_columns [file join $folder ${mode}_divider_x.txt] 6] 0]]

        set voltage [tian::read_columns [file join $folder ${mode}_cm_voltage.txt] 2]
        set current [tian::read_columns [file join $folder ${mode}_cm_current.txt] 1]
        lassign [tian::single_ratio $voltage $current] cm_frequencies cm_ratios
        lassign [tian::phase_margin $cm_frequencies $cm_ratios] cm_margin cm_crossing
    } message]} {
        fail "$mode: $message"
    }
    set low [lindex $ratios 0]
    set cm_low [lindex $cm_ratios 0]
    puts [format "loop_gain_%s_1mhz = %.4g" $mode [expr {hypot([lindex $low 0], [lindex $low 1])}]]
    puts [format "loop_gain_%s_100mhz = %.4g" $mode $at_100mhz]
    puts [format "loop_gain_%s_500mhz = %.4g" $mode $at_500mhz]
    puts [format "divider_%s = %.4g" $mode $divider]
    puts [format "crossing_%s_ghz = %.4g" $mode [expr {$crossing / 1e9}]]
    puts [format "pm_%s_deg = %.4g" $mode $margin]
    puts [format "loop_gain_cm_%s_1khz = %.4g" $mode [expr {hypot([lindex $cm_low 0], [lindex $cm_low 1])}]]
    puts [format "crossing_cm_%s_mhz = %.4g" $mode [expr {$cm_crossing / 1e6}]]
    puts [format "pm_cm_%s_deg = %.4g" $mode $cm_margin]
    lappend margins $cm_margin
}
puts [format "pm_cm_deg = %.4g" [tcl::mathfunc::min {*}$margins]]

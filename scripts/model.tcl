# Real-number model parameters and check

source [file join [file dirname [file normalize [info script]]] rffit.tcl]

proc progress {message} {
    puts "model: $message"
    flush stdout
}

# Stop the runs still going, if any have been started, then report
proc fail {message} {
    if {[llength [info commands jobs::stop]]} {
        jobs::stop
    }
    puts stderr "model: $message"
    exit 1
}

# With "low_gain" only the low-gain parameters are derived and only the model's low-gain two tones run,
# which is all that the model fault is judged on; without it the whole mixer runs for the comparison
set scope [lindex $argv 0]
if {$argc > 1 || $scope ni {"" low_gain}} {
    fail "usage: tclsh scripts/model.tcl ?low_gain?"
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]
set folder [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
set benches [file join $root benches]
set modes {hg 1 lg 0}
set fitted [expr {$scope eq "low_gain" ? {lg 0} : $modes}]
set backoffs {35 30}

# Largest spread of the two modes' X levels at which they share the front-end runs, in mV
set shared_front_mv 1.0

# Levels of the front end's sweep in dBm, of the IF stage's tone in amperes, and of the whole mixer's tone in dBm
# The whole mixer's small-signal gain is taken at -30 dBm, the first level of the model's own sweep.
set sweep_powers {-22 -19 -16 -13 -10 -7 -4 -1 2 5}
set swing_amplitudes {0.5m 0.7m 1m 1.4m 2m 2.8m 4m 5.6m 8m}
set tone_powers {-30 -10 -4}
set results {}

# Available volts of a tone at this power in dBm
proc available {power} {
    expr {sqrt(2.0 * 50.0 * 1e-3 * 10 ** ($power / 10.0))}
}

proc record {name value} {
    dict set ::results $name $value
}

proc result {name} {
    if {![dict exists $::results $name]} {
        fail "no result $name"
    }
    dict get $::results $name
}

# ngspice runs, at most three at once, each in a folder of its own
namespace eval jobs {
    variable limit 3
    variable queue {}
    variable running {}
    variable serial 0
    variable finished 0
}

# Queue a deck, given as text, with the command to run on its folder when it ends well
# Runs start only when a run ends or the script waits, so that what a callback queues is started by priority.
proc jobs::submit {name priority deck callback} {
    variable queue
    variable serial
    set directory [file join $::folder $name]
    file mkdir $directory
    set channel [open [file join $directory run.sp] w]
    puts $channel $deck
    close $channel
    lappend queue [list $priority [incr serial] $name $callback]
}

proc jobs::dispatch {} {
    variable limit
    variable queue
    variable running
    variable finished
    while {[dict size $running] < $limit && [llength $queue]} {
        set queue [lsort -index 0 -integer [lsort -index 1 -integer $queue]]
        lassign [lindex $queue 0] priority serial name callback
        set queue [lrange $queue 1 end]
        set directory [file join $::folder $name]
        set command "cd '$directory' && exec stdbuf -oL ngspice -b run.sp 2>&1"
        set channel [open |[list sh -c $command] r]
        fconfigure $channel -blocking 0
        set log [open [file join $directory run.log] w]
        fileevent $channel readable [list jobs::collect $channel]
        dict set running $channel [list $name $callback $log]
        ::progress "running $name"
    }
    if {![dict size $running] && ![llength $queue]} {
        set finished 1
    }
}

# Copy a run's output to its log; at its end check the log and hand the folder to its command
proc jobs::collect {channel} {
    variable running
    lassign [dict get $running $channel] name callback log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    dict unset running $channel
    fconfigure $channel -blocking 1
    set directory [file join $::folder $name]
    set status [catch {close $channel}]
    if {[catch {rffit::log_figures [file join $directory run.log] {}} message]} {
        ::fail "$name: $message"
    }
    if {$status} {
        ::fail "$name: ngspice exited abnormally, see $directory/run.log"
    }
    if {[catch {{*}$callback $directory} message]} {
        ::fail "$name: $message"
    }
    dispatch
}

proc jobs::wait {} {
    variable finished
    dispatch
    if {!$finished} {
        vwait jobs::finished
    }
}

# End the runs still going, by their own process ids
proc jobs::stop {} {
    variable running
    foreach channel [dict keys $running] {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
    }
    set running {}
}

# Read a deck of the project and complete it for this corner
proc deck {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    rffit::complete_deck $text [file dirname $path] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
}

proc set_params {text values} {
    foreach {name value} $values {
        set text [rffit::set_param $text $name $value]
    }
    return $text
}

# Keep only the low-gain mode of the whole mixer's two-tone deck
proc low_gain_only {text} {
    if {[regsub -all -line {^foreach level 1 0$} $text {foreach level 0} text] != 1} {
        error "the two-tone deck has no single line 'foreach level 1 0'"
    }
    set lines {}
    set dropped 0
    foreach line [split $text \n] {
        if {[string match *im3_slope_hg* $line]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    if {$dropped != 2} {
        error "the two-tone deck has $dropped lines on im3_slope_hg, not two"
    }
    join $lines \n
}

# Four phasors of a two-tone window: both tones, then the lower and upper IM3 products
proc tone_phasors {times values} {
    set phasors {}
    foreach frequency {100e6 110e6 90e6 120e6} {
        lappend phasors [rffit::phasor $times $values $frequency]
    }
    return $phasors
}

proc decibels {ratio} {
    expr {20.0 * log10($ratio)}
}

# Operating point: X level, quad currents and IF common mode of each mode
proc operating_point_done {directory} {
    set units {x_level v x_error mv iq_p a iq_n a vcm_if v}
    set names {}
    foreach {mode level} $::modes {
        foreach {name unit} $units {
            lappend names ${name}_${mode}_$unit
        }
    }
    set figures [rffit::log_figures [file join $directory run.log] $names]
    foreach {mode level} $::modes {
        foreach {name unit} $units {
            record ${name}_$mode [dict get $figures ${name}_${mode}_$unit]
        }
        if {abs([result x_error_$mode]) > 1.0} {
            error "$mode: the IF stage's input sits [result x_error_$mode] mV off the held level"
        }
        progress [format "%s: X held at %.4f V, quad %.1f and %.1f uA, IF common mode %.4f V" $mode \
            [result x_level_$mode] [expr {[result iq_p_$mode] * 1e6}] [expr {[result iq_n_$mode] * 1e6}] \
            [result vcm_if_$mode]]
    }

    # Where the two modes hold X at the same level, one set of front-end runs serves both
    set spread [expr {abs([result x_level_hg] - [result x_level_lg]) * 1e3}]
    if {$spread <= $::shared_front_mv} {
        progress [format "front end: X levels %.2f mV apart, so one set of front-end runs serves both modes" $spread]
        front_submit hg [dict keys $::fitted]
    } else {
        foreach mode [dict keys $::fitted] {
            front_submit $mode $mode
        }
    }
    foreach {mode level} $::fitted {
        stage_submit $mode $level
    }
    if {$::scope eq ""} {
        mixer_submit
    }
}

# Call a callback for each mode that shares one run
proc shared_done {callback modes args} {
    set directory [lindex $args end]
    set rest [lrange $args 0 end-1]
    foreach mode $modes {
        {*}$callback $mode {*}$rest $directory
    }
}

# Front-end runs at the X level of one mode, for every mode in `modes`
# The two-tone runs and their playbacks into the IF stage take longest, so they are queued ahead of the rest.
proc front_submit {mode modes} {
    set x_level [result x_level_$mode]
    foreach backoff $::backoffs {
        set emf [expr {2.0 * [available -$backoff]}]
        jobs::submit front_${mode}_m$backoff 0 \
            [set_params [deck [file join $::benches model front_two_tone.sp]] [list x_level $x_level tone_emf $emf]] \
            [list shared_done front_two_tone_done $modes $backoff]
    }
    set emf [expr {2.0 * [available -40]}]
    jobs::submit front_tone_$mode 1 \
        [set_params [deck [file join $::benches model front_tone.sp]] [list x_level $x_level rf_emf $emf]] \
        [list shared_done front_tone_done $modes]
    set text [set_params [deck [file join $::benches model front_sweep.sp]] [list x_level $x_level]]
    jobs::submit front_sweep_$mode 1 [rffit::set_foreach $text power $::sweep_powers] \
        [list shared_done front_sweep_done $modes]
}

# IF stage runs of one mode
proc stage_submit {mode level} {
    set currents [list gain_level $level iq_p [result iq_p_$mode] iq_n [result iq_n_$mode]]
    jobs::submit if_ac_$mode 1 [set_params [deck [file join $::benches model if_ac.sp]] $currents] \
        [list if_ac_done $mode]
    set quiescent [expr {sqrt([result iq_p_$mode] * [result iq_n_$mode])}]
    set text [set_params [deck [file join $::benches model if_swing.sp]] [list gain_level $level iq $quiescent]]
    jobs::submit if_swing_$mode 1 [rffit::set_foreach $text amplitude $::swing_amplitudes] [list if_swing_done $mode]
}

# Take the front end's gain at each level, and V_TURN where it is highest
# The turn bounds an expansive G3 only. A compressive front end has its highest gain at the first level.
proc front_sweep_done {mode directory} {
    set gains {}
    foreach power $::sweep_powers {
        lassign [rffit::read_wrdata [file join $directory front_sweep_$power.txt] 2 1000] times values
        set current [rffit::magnitude [rffit::phasor $times $values 100e6]]
        lappend gains [decibels [expr {$current / [available $power]}]]
    }
    record front_sweep_$mode $gains
    lassign [rffit::peak $::sweep_powers $gains] power gain where
    record V_TURN_$mode [available $power]
    progress [format "%s: front end gain highest at %.2f dBm (%s of the sweep), %.2f dB of IF current per available volt" \
        $mode $power $where $gain]
}

# Take V_CLIP from the IF stage's largest tone, and I_TURN where its gain is highest
# The waveform's own peak lies higher than the clip, but a clip there left the model's overdriven tone 1 dB above
# the stage's. The turn bounds an expansive B3 only.
proc if_swing_done {mode directory} {
    set swing [rffit::if_swing $directory $::swing_amplitudes]
    foreach {name key} {V_CLIP v_clip I_TURN i_turn if_peak peak} {
        record ${name}_$mode [dict get $swing $key]
    }
    progress [format "%s: IF tone at most %.1f mV (%s of the drives), waveform peak %.1f mV, V_CLIP %.1f mV,\
        gain highest at %.3f mA (%s)" $mode [expr {[dict get $swing tone] * 1e3}] [dict get $swing clip] \
        [expr {[dict get $swing peak] * 1e3}] [expr {[dict get $swing v_clip] * 1e3}] \
        [expr {[dict get $swing i_turn] * 1e3}] [dict get $swing turn]]
}

# Take G1 from the tail current and K_LO from the output current over it, at -40 dBm
proc front_tone_done {mode directory} {
    lassign [rffit::read_wrdata [file join $directory front_tone.txt] 4 1000] times tail - out
    set rf [rffit::magnitude [rffit::phasor $times $tail 4.0e9]]
    set if [rffit::magnitude [rffit::phasor $times $out 100e6]]
    record G1_$mode [expr {$rf / [available -40]}]
    record K_LO_$mode [rffit::switching_factor $if $rf]
    progress [format "%s: tail current %.2f uA at 4.0 GHz, IF current %.2f uA, G1 %.4g S, K_LO %.4f" \
        $mode [expr {$rf * 1e6}] [expr {$if * 1e6}] [result G1_$mode] [result K_LO_$mode]]
}

# Front end two-tone level: fit its cubic once both levels are in, and drive the IF stage with its current
proc front_two_tone_done {mode backoff directory} {
    lassign [rffit::read_wrdata [file join $directory front_two_tone.txt] 4 1000] times quad_p - quad_n
    set difference {}
    foreach positive $quad_p negative $quad_n {
        lappend difference [expr {$positive - $negative}]
    }
    lassign [rffit::window $times $difference 30e-9] window_times window_values
    set phasors [tone_phasors $window_times $window_values]
    record front_${mode}_m$backoff [linsert $phasors 0 [available -$backoff]]
    lassign $phasors near far low high
    set tone [expr {([rffit::magnitude $near] + [rffit::magnitude $far]) / 2.0}]
    set product [expr {([rffit::magnitude $low] + [rffit::magnitude $high]) / 2.0}]
    progress [format "%s: front end at -%d dBm per tone, IF current %.2f uA, IM3 %.1f dBc" \
        $mode $backoff [expr {$tone * 1e6}] [decibels [expr {$product / $tone}]]]

    # Play the recording back into the IF stage
    set name playback_${mode}_m$backoff
    file mkdir [file join $::folder $name]
    rffit::write_table [file join $::folder $name quad_current.txt] $times $quad_p $quad_n
    set text [set_params [deck [file join $::benches model if_playback.sp]] [list gain_level [dict get $::modes $mode]]]
    jobs::submit $name 0 $text [list playback_done $mode $backoff $phasors]

    set levels {}
    foreach level $::backoffs {
        if {![dict exists $::results front_${mode}_m$level]} {
            return
        }
        lappend levels [result front_${mode}_m$level]
    }
    lassign [rffit::cubic_fit $levels] a1 a3 intercept
    record front_ratio_$mode [expr {$a3 / $a1}]
    record front_iip3_$mode [rffit::dbm $intercept]
}

# R_T at 10 MHz and the IF stage's -3 dB point
proc if_ac_done {mode directory} {
    lassign [rffit::read_wrdata [file join $directory if_low.txt] 3 1] frequency real imag
    record R_T_$mode [expr {hypot([lindex $real 0], [lindex $imag 0])}]
    lassign [rffit::read_wrdata [file join $directory if_sweep.txt] 3 100] frequencies reals imags
    set magnitudes {}
    foreach real $reals imag $imags {
        lappend magnitudes [expr {hypot($real, $imag)}]
    }
    record F_IF_$mode [rffit::corner $frequencies $magnitudes [result R_T_$mode]]
    progress [format "%s: R_T %.2f ohm, -3 dB at %.3f GHz" $mode [result R_T_$mode] [expr {[result F_IF_$mode] / 1e9}]]
}

# IF stage under the quad's own current; with both levels in, fit B3
proc playback_done {mode backoff inputs directory} {
    lassign [rffit::read_wrdata [file join $directory if_playback.txt] 2 1000] times values
    set outputs [tone_phasors $times $values]
    record playback_${mode}_m$backoff [list $inputs $outputs]
    lassign $outputs near far low high
    set tone [expr {([rffit::magnitude $near] + [rffit::magnitude $far]) / 2.0}]
    set product [expr {([rffit::magnitude $low] + [rffit::magnitude $high]) / 2.0}]
    progress [format "%s: IF stage on the quad's current at -%d dBm, IF %.2f mV, IM3 %.1f dBc" \
        $mode $backoff [expr {$tone * 1e3}] [decibels [expr {$product / $tone}]]]
    set levels {}
    foreach level $::backoffs {
        if {![dict exists $::results playback_${mode}_m$level]} {
            return
        }
        lappend levels [result playback_${mode}_m$level]
    }
    lassign [rffit::playback_fit $levels] b3 each larger
    progress "$mode: B3 matches the larger IM3 product of each level ([join $larger {, }])"
    record B3_$mode $b3
    foreach level $::backoffs value $each {
        record b3_${mode}_m$level $value
    }
}

# Noise figure, the worse switching state
proc noise_done {mode directory} {
    set figures [rffit::log_figures [file join $directory run.log] {nf_dsb_state1 nf_dsb_state2 tail_split}]
    if {[dict get $figures tail_split] < 99} {
        error "$mode: the quad is not held, tail split [dict get $figures tail_split] under 99:1"
    }
    lassign [rffit::worse [dict get $figures nf_dsb_state1] [dict get $figures nf_dsb_state2] higher] figure state
    record NF_DSB_$mode $figure
    record tail_split_$mode [dict get $figures tail_split]
    progress [format "%s: DSB noise figure %.2f dB, switching state %d" $mode $figure $state]
}

# Whole mixer and noise runs, after the block runs that the operating point starts
# The two-tone run is the longest of them, so it goes ahead of the rest to keep it from ending last.
proc mixer_submit {} {
    jobs::submit two_tone_lg 1 [low_gain_only [deck [file join $::benches two_tone.sp]]] two_tone_done
    jobs::submit conversion 2 [deck [file join $::benches conversion.sp]] conversion_done
    foreach {mode level} $::modes {
        jobs::submit noise_$mode 2 [set_params [deck [file join $::benches noise.sp]] [list gain_level $level]] \
            [list noise_done $mode]
        foreach power $::tone_powers {
            set text [set_params [deck [file join $::benches model mixer_tone.sp]] \
                [list gain_level $level rf_emf [expr {2.0 * [available $power]}]]]
            jobs::submit mixer_${mode}_[level_name $power] 2 $text [list mixer_tone_done $mode $power]
        }
    }
}

# Name of a level in dBm as the figures spell it: m10 for -10, p2 for +2
proc level_name {power} {
    if {$power < 0} {
        return m[expr {-$power}]
    }
    expr {$power > 0 ? "p$power" : "0"}
}

# Whole mixer's conversion gain at one level, by the DFT that the compression benches use
proc mixer_tone_done {mode power directory} {
    lassign [rffit::read_wrdata [file join $directory mixer_tone.txt] 2 1000] times values
    set amplitude [rffit::magnitude [rffit::phasor $times $values 100e6]]
    record transistors_cg_${mode}_[level_name $power] [decibels [expr {$amplitude / [available $power]}]]
    progress [format "%s: whole mixer at %d dBm, IF %.2f mV, conversion gain %.3f dB" $mode $power \
        [expr {$amplitude * 1e3}] [result transistors_cg_${mode}_[level_name $power]]]
}

proc conversion_done {directory} {
    foreach {name value} [rffit::log_figures [file join $directory run.log] {cg_hg_db cg_lg_db}] {
        record transistors_$name $value
    }
}

proc two_tone_done {directory} {
    set names {iip3_lg_m35_dbm iip3_lg_m30_dbm im3_slope_lg iip3_lg_dbm}
    foreach {name value} [rffit::log_figures [file join $directory run.log] $names] {
        record transistors_$name $value
    }
}

# Block runs first, then the whole-mixer runs that the model is compared with
progress "corner $corner in $folder"
if {[catch {
    jobs::submit operating_point 0 [deck [file join $benches model operating_point.sp]] operating_point_done
} message]} {
    fail $message
}
jobs::wait

# Low gain alone: the model's two tones in Icarus, with the low-gain parameters of this run set on the
# testbench and the committed package compiled for the high-gain ones, which low gain never selects
if {$scope eq "low_gain"} {
    set overrides {}
    foreach name {G1 G3 V_TURN K_LO R_T B3 I_TURN V_CLIP F_IF VCM_IF} {
        switch $name {
            G3 {set value [expr {[result G1_lg] * [result front_ratio_lg]}]}
            VCM_IF {set value [result vcm_if_lg]}
            default {set value [result ${name}_lg]}
        }
        if {[catch {rffit::number $value} value]} {
            fail "${name}_LG: $value"
        }
        set value [format %.6e $value]
        puts "[string tolower $name]_lg = $value"
        lappend overrides -Pmicromixer_two_tone_tb.$name=$value
    }
    set compiled [file join $folder micromixer_two_tone_tb.vvp]
    set tb_log [file join $folder micromixer_two_tone_tb.log]
    set sources [lmap name {micromixer_params.sv micromixer.sv micromixer_two_tone_tb.sv} {file join $root model $name}]
    progress "compiling the model's low-gain two-tone testbench"
    if {[catch {exec iverilog -g2012 {*}$overrides -o $compiled {*}$sources 2>@1} message]} {
        fail "iverilog failed: [lindex [split $message \n] 0]"
    }
    progress "running it, log in $tb_log"
    if {[catch {exec vvp -n $compiled > $tb_log 2>@1} message]} {
        fail "the model's two-tone testbench failed: [lindex [split $message \n] 0] (see $tb_log)"
    }
    set names {iip3_lg_m35_dbm iip3_lg_m30_dbm im3_slope_lg iip3_lg_dbm failures}
    if {[catch {rffit::log_figures $tb_log $names} model]} {
        fail "model testbench: $model"
    }
    if {[dict get $model failures] != 0} {
        fail "the model's two-tone testbench reports [dict get $model failures] failures (see $tb_log)"
    }
    foreach name [lrange $names 0 end-1] {
        puts [format "%s = %.4f" $name [dict get $model $name]]
    }
    exit 0
}

# Gather the parameters
set values {}
foreach {mode level} $modes {
    set suffix [string toupper $mode]
    dict set values G1_$suffix [result G1_$mode]
    dict set values G3_$suffix [expr {[result G1_$mode] * [result front_ratio_$mode]}]
    foreach name {V_TURN K_LO R_T B3 I_TURN V_CLIP F_IF NF_DSB} {
        dict set values ${name}_$suffix [result ${name}_$mode]
    }
    dict set values VCM_IF_$suffix [result vcm_if_$mode]
}
set package [file join $folder micromixer_params.sv]
if {[catch {rffit::write_package $package $corner $values} message]} {
    fail $message
}
progress "wrote $package"

# Print every parameter, then what they imply
foreach {mode level} $modes {
    set suffix [string toupper $mode]
    foreach name $rffit::parameters {
        puts [format "%s_%s = %.6e" [string tolower $name] $mode [dict get $values ${name}_$suffix]]
    }
}
set pi [expr {acos(-1)}]
foreach {mode level} $modes {
    set suffix [string toupper $mode]
    set image [expr {1.0 / sqrt(1.0 + (100e6 / 1.5e9) ** 4)}]
    set pole [expr {1.0 / sqrt(1.0 + (100e6 / [dict get $values F_IF_$suffix]) ** 2)}]
    set gain [expr {2.0 / $pi * [dict get $values K_LO_$suffix] * [dict get $values G1_$suffix] \
        * [dict get $values R_T_$suffix] * $image * $pole}]
    set if_intercept [expr {sqrt(4.0 / 3.0 / abs([dict get $values B3_$suffix]))}]
    set if_iip3 [rffit::dbm [expr {$if_intercept / (2.0 / $pi * [dict get $values K_LO_$suffix] \
        * [dict get $values G1_$suffix])}]]
    puts [format "x_level_%s_v = %.4f" $mode [result x_level_$mode]]
    puts [format "tail_split_%s = %.4g" $mode [result tail_split_$mode]]
    puts [format "front_iip3_%s_dbm = %.3f" $mode [result front_iip3_$mode]]
    foreach backoff $backoffs {
        puts [format "b3_%s_m%d = %.6e" $mode $backoff [result b3_${mode}_m$backoff]]
    }
    puts [format "if_iip3_%s_dbm = %.3f" $mode $if_iip3]
    puts [format "cg_%s_params_db = %.3f" $mode [decibels $gain]]
    puts [format "if_peak_%s_v = %.4f" $mode [result if_peak_$mode]]

    # Compare the front end's own compression with the bounded form's, both against the gain at -40 dBm
    set linear [dict get $values G1_$suffix]
    set reference [decibels [expr {2.0 / $pi * [dict get $values K_LO_$suffix] * $linear}]]
    foreach power {-10 -4} {
        set index [lsearch -exact $sweep_powers $power]
        if {$index < 0} {
            fail "the front end's sweep has no level at $power dBm"
        }
        set bounded [rffit::describing $linear [dict get $values G3_$suffix] [dict get $values V_TURN_$suffix] \
            [available $power]]
        puts [format "front_compression_%s_%s_db = %.3f" $mode [level_name $power] \
            [expr {[lindex [result front_sweep_$mode] $index] - $reference}]]
        puts [format "front_bounded_compression_%s_%s_db = %.3f" $mode [level_name $power] \
            [decibels [expr {$bounded / $linear}]]]
    }
}

# Run the model's testbench on these parameters
set sources [list $package [file join $root model micromixer.sv] [file join $root model micromixer_tb.sv]]
foreach source [lrange $sources 1 end] {
    if {![file isfile $source]} {
        fail "no [file tail $source], so the model cannot run"
    }
}
set compiled [file join $folder micromixer_tb.vvp]
set tb_log [file join $folder micromixer_tb.log]
progress "compiling the model"
if {[catch {exec iverilog -g2012 -o $compiled {*}$sources 2>@1} message]} {
    fail "iverilog failed: [lindex [split $message \n] 0]"
}
progress "running the model's testbench, log in $tb_log"
if {[catch {exec vvp -n $compiled +spectrum=[file join $folder two_tone_spectrum.txt] > $tb_log 2>@1} message]} {
    fail "the model's testbench failed: [lindex [split $message \n] 0] (see $tb_log)"
}
set names {cg_hg_db cg_lg_db iip3_lg_m35_dbm iip3_lg_m30_dbm im3_slope_lg iip3_lg_dbm iip3_hg_m35_dbm iip3_hg_m30_dbm
    im3_slope_hg iip3_hg_dbm failures}
if {[catch {rffit::log_figures $tb_log $names} model]} {
    fail "model testbench: $model"
}
if {[dict get $model failures] != 0} {
    fail "the model's testbench reports [dict get $model failures] failures (see $tb_log)"
}

# Compare the model with the transistors
foreach name [lrange $names 0 end-1] {
    puts [format "%s = %.4f" $name [dict get $model $name]]
}
foreach mode {hg lg} {
    set transistors [result transistors_cg_${mode}_db]
    puts [format "cg_%s_transistors_db = %.4f" $mode $transistors]
    puts [format "cg_err_%s_db = %.4f" $mode [expr {[dict get $model cg_${mode}_db] - $transistors}]]
}
puts [format "iip3_lg_m35_transistors_dbm = %.4f" [result transistors_iip3_lg_m35_dbm]]
puts [format "iip3_lg_m30_transistors_dbm = %.4f" [result transistors_iip3_lg_m30_dbm]]
puts [format "im3_slope_lg_transistors = %.4f" [result transistors_im3_slope_lg]]
puts [format "iip3_lg_transistors_dbm = %.4f" [result transistors_iip3_lg_dbm]]
puts [format "iip3_lg_excess_db = %.4f" [expr {[dict get $model iip3_lg_dbm] - [result transistors_iip3_lg_dbm]}]]

# Compare the model's single-tone sweep with the whole mixer's compression on transistors
# Compression is the conversion gain at a level less the small-signal gain, taken at -30 dBm in both.
set sweep_levels {}
for {set power -30} {$power <= 0} {incr power 2} {
    lappend sweep_levels $power
}
foreach mode {hg lg} {
    set sweep_names [lmap power $sweep_levels {format sweep_%s_%s_db $mode [level_name $power]}]
    if {[catch {rffit::log_figures $tb_log $sweep_names} figures]} {
        fail "model testbench: $figures"
    }
    set gains [lmap name $sweep_names {dict get $figures $name}]
    lassign [rffit::compression $sweep_levels $gains] step_min p1db
    puts [format "model_step_min_%s_db = %.4f" $mode $step_min]
    if {$p1db eq ""} {
        progress "$mode: the model's input P1dB is not reached by 0 dBm"
    } else {
        puts [format "model_p1db_%s_dbm = %.3f" $mode $p1db]
    }
    set small [result transistors_cg_${mode}_m30]
    foreach power {-10 -4} {
        set name [level_name $power]
        set model_compression [expr {[dict get $figures sweep_${mode}_${name}_db] - [lindex $gains 0]}]
        set transistors_compression [expr {[result transistors_cg_${mode}_$name] - $small}]
        puts [format "model_compression_%s_%s_db = %.4f" $mode $name $model_compression]
        puts [format "transistors_compression_%s_%s_db = %.4f" $mode $name $transistors_compression]
        puts [format "compression_err_%s_%s_db = %.4f" $mode $name [expr {$model_compression - $transistors_compression}]]
    }
}

# Datasheet plots

source [file join [file dirname [file normalize [info script]]] crossings.tcl]
source [file join [file dirname [file normalize [info script]]] rffit.tcl]

namespace eval datasheet {
    variable available 3.1623e-3
    variable jobs {}
    variable running 0
    variable failed {}
    variable last
}

# Read the [[NAME]] tables of a plain TOML configuration, in order
proc datasheet::read_tables {path name} {
    if {![file readable $path]} {
        error "read_tables: no configuration $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tables {}
    set table ""
    set entry {}
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> next]} {
            if {$table eq $name} {
                lappend tables $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "read_tables: $path: unreadable line: $line"
        }
        regexp {^"(.*)"$} $value -> value
        dict set entry $key $value
    }
    return $tables
}

# Find one corner of a configuration by name
proc datasheet::corner {path name} {
    foreach corner [read_tables $path corner] {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "corner: $path: corner $name has no $key"
                }
            }
            return $corner
        }
    }
    error "corner: $path has no corner $name"
}

# Read a wrdata file of one scale and one vector, under the header that names them
proc datasheet::read_wave {path header} {
    if {![file readable $path]} {
        error "read_wave: no data $path"
    }
    set channel [open $path r]
    set first [join [regexp -all -inline {\S+} [gets $channel]]]
    if {$first ne $header} {
        close $channel
        error "read_wave: $path: header is '$first', not '$header'"
    }
    set scale {}
    set values {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![crossings::is_number [lindex $fields 0]]
            || ![crossings::is_number [lindex $fields 1]]} {
            close $channel
            error "read_wave: $path: garbled line: [string trim $line]"
        }
        lappend scale [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }
    close $channel
    if {[llength $scale] < 2} {
        error "read_wave: $path holds fewer than two points"
    }
    list $scale $values
}

# Take the amplitude of one tone by the model bench's DFT over whole periods
proc datasheet::tone {wave frequency} {
    lassign $wave times values
    rffit::magnitude [rffit::phasor $times $values $frequency]
}

# Give the gain in dB of an IF amplitude over the available RF amplitude
proc datasheet::gain_db {amplitude {available {}}} {
    if {$available eq ""} {
        set available $::datasheet::available
    }
    if {$amplitude <= 0 || $available <= 0} {
        error "gain_db: amplitude $amplitude over $available has no level in dB"
    }
    expr {20.0 * log10($amplitude / $available)}
}

# Pick the largest value and where it lies, the first of equals
proc datasheet::largest {scale values} {
    if {![llength $values] || [llength $scale] != [llength $values]} {
        error "largest: no values, or a scale of another length"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    list [lindex $scale $best] [lindex $values $best]
}

# Read the sign-off figures of some rows at some corners
proc datasheet::signoff_values {path rows corners} {
    set table [crossings::read_values $path]
    set found {}
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $table $row $corner]} {
                error "signoff_values: $path has no $row at $corner"
            }
            dict set found $row $corner [lindex [dict get $table $row $corner] 0]
        }
    }
    return $found
}

# Read the model's two-tone spectrum, one bin of 10 MHz a line from 10 to 400 MHz
proc datasheet::read_spectrum {path} {
    if {![file readable $path]} {
        error "read_spectrum: no spectrum $path"
    }
    set channel [open $path r]
    set bins {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# /}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![crossings::is_number [lindex $fields 0]]
            || ![crossings::is_number [lindex $fields 1]]} {
            close $channel
            error "read_spectrum: $path: garbled line: $line"
        }
        lappend bins [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]
    }
    close $channel
    if {[llength $bins] != 80} {
        error "read_spectrum: $path holds [expr {[llength $bins] / 2}] bins, not 40"
    }
    set index 1
    foreach {frequency level} $bins {
        if {abs($frequency - $index * 10e6) > 1.0} {
            error "read_spectrum: $path: bin $index is at $frequency Hz, not [expr {$index * 10}] MHz"
        }
        incr index
    }
    return $bins
}

# Quote a string for gnuplot
proc datasheet::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Install gnuplot from Debian where it is missing
proc datasheet::need_gnuplot {} {
    if {[auto_execok gnuplot] ne ""} {
        return
    }
    puts "datasheet: gnuplot is missing, installing gnuplot-nox"
    set ::env(DEBIAN_FRONTEND) noninteractive
    if {[catch {exec apt-get install -y --no-install-recommends gnuplot-nox >@ stdout 2>@ stderr}]} {
        puts "datasheet: refreshing the package lists and trying again"
        exec apt-get update >@ stdout 2>@ stderr
        exec apt-get install -y --no-install-recommends gnuplot-nox >@ stdout 2>@ stderr
    }

    # Forget the earlier miss, which auto_execok keeps
    array unset ::auto_execs gnuplot
    if {[auto_execok gnuplot] eq ""} {
        error "need_gnuplot: gnuplot is still missing after the install"
    }
}

# Queue a command, named for the progress lines, with its output kept in a log
proc datasheet::queue {name log command} {
    variable jobs
    lappend jobs [list $name $log $command]
}

# Run the queued commands, at most limit at once
# After a failure no new command starts, and those running are allowed to finish.
proc datasheet::run_queue {limit} {
    variable jobs
    variable running
    variable failed
    set failed {}
    set running 0
    while {[llength $jobs] || $running} {
        while {$running < $limit && [llength $jobs] && ![llength $failed]} {
            set jobs [lassign $jobs job]
            start {*}$job
        }
        if {!$running} {
            break
        }
        vwait ::datasheet::running
    }
    set left [lmap job $jobs {lindex $job 0}]
    set jobs {}
    if {[llength $left]} {
        lappend failed "not started: [join $left {, }]"
    }
    return $failed
}

# Start one queued command, its output relayed and logged
proc datasheet::start {name log command} {
    variable running
    puts "datasheet: $name: started"
    set channel [open |[list {*}$command 2>@1] r]
    set file [open $log w]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list datasheet::relay $channel $file $name $log [clock seconds]]
    incr running
}

# Pass on a line of a running command, or close it at its end
proc datasheet::relay {channel file name log began} {
    variable running
    variable failed
    variable last
    if {[gets $channel line] >= 0} {
        puts $file $line
        if {[string trim $line] ne ""} {
            puts "datasheet: $name: $line"
            set last($name) [string trim $line]
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    close $file
    set seconds [expr {[clock seconds] - $began}]
    if {[catch {close $channel}]} {
        puts "datasheet: $name: FAILED after $seconds s"
        set said [expr {[info exists last($name)] ? $last($name) : "nothing"}]
        lappend failed "$name failed, its last line: $said (log $log)"
    } else {
        puts "datasheet: $name: done in $seconds s"
    }
    incr running -1
}

# Write gnuplot data blocks, two blank lines apart
proc datasheet::write_blocks {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
}

# Run one gnuplot script and check the picture it leaves
proc datasheet::gnuplot {script png path} {
    file delete $png
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@ stderr
    check_png $png
}

# Fail on a missing, empty or oversized picture
proc datasheet::check_png {png} {
    if {![file exists $png] || [file size $png] == 0} {
        error "check_png: no picture $png"
    }
    if {[file size $png] > 100000} {
        error "check_png: $png is [file size $png] bytes, over 100 kB"
    }
    puts "datasheet: wrote $png ([expr {([file size $png] + 512) / 1024}] kB)"
}

# Give the common head of every gnuplot script
proc datasheet::head {png title footer} {
    set font "DejaVu Sans"
    join [list \
        "set terminal pngcairo size 640,400 font [quoted "$font,9"] noenhanced" \
        "set output [quoted $png]" \
        "set title [quoted $title] font [quoted "$font,11"]" \
        "set label 99 [quoted $footer] at screen 0.01,0.05 left font [quoted "$font,7"] textcolor rgb \"#505050\"" \
        "set bmargin 5.5" \
        "set grid xtics ytics mxtics lc rgb \"#d8d8d8\"" \
        "set key box opaque" \
        "set style line 1 lc rgb \"#1f5fbf\" lw 2 pt 7 ps 0.8" \
        "set style line 2 lc rgb \"#d95f02\" lw 2 pt 5 ps 0.8" \
        "set style line 3 lc rgb \"#c00000\" lw 1.5 dt 2"] \n
}

# Plot the conversion gain across the RF band, with the sign-off figures at 4.0 GHz
proc datasheet::plot_band {runs plots footer values png} {
    set frequencies {3100 3400 3700 4000 4300 4600 4800}
    set corners {typ slow_cold fast_hot}
    set points [signoff_values $values {cg_hg cg_lg} $corners]
    set folder [file join $runs cg_band spec cg_band typ]

    # Reduce each run to its gain at an IF of 100 MHz
    set blocks {}
    foreach mode {hg lg} {
        set block {}
        set gains {}
        foreach frequency $frequencies {
            set wave [read_wave [file join $folder cg_${mode}_$frequency.txt] "time vd"]
            set gain [gain_db [tone $wave 100e6]]
            lappend block [list [expr {$frequency / 1000.0}] [format %.4f $gain]]
            lappend gains $gain
        }
        lappend blocks $block
        set at [lindex $gains [lsearch $frequencies 4000]]
        puts [format "datasheet: cg_band %s: %.2f to %.2f dB from 3.1 to 4.8 GHz, %.2f dB at 4.0 GHz against %.2f dB in the sign-off" \
            $mode [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains] $at [dict get $points cg_$mode typ]]
    }
    foreach corner $corners {
        lappend blocks [list [list 4.0 [dict get $points cg_hg $corner]] [list 4.0 [dict get $points cg_lg $corner]]]
    }
    set data [file join $plots cg_band.dat]
    write_blocks $data $blocks

    set script [head $png "Conversion gain across the band, LO 100 MHz below RF, -40 dBm" $footer]
    append script \n [join [list \
        "set xlabel \"RF frequency (GHz)\"" \
        "set ylabel \"Conversion gain (dB)\"" \
        "set xrange \[3.0:4.9\]" \
        "set yrange \[-2:22\]" \
        "set xtics 0.2" \
        "set mxtics 2" \
        "set key right center" \
        "plot [quoted $data] index 0 with linespoints ls 1 title \"high gain, typ\", \\" \
        "  '' index 1 with linespoints ls 2 title \"low gain, typ\", \\" \
        "  '' index 2 with points pt 6 ps 1.6 lc rgb \"black\" title \"sign-off, typ\", \\" \
        "  '' index 3 with points pt 8 ps 1.6 lc rgb \"#008000\" title \"sign-off, slow_cold\", \\" \
        "  '' index 4 with points pt 10 ps 1.6 lc rgb \"#800080\" title \"sign-off, fast_hot\""] \n]
    gnuplot $script $png [file rootname $data].gp
}

# Plot the conversion gain against IF frequency
proc datasheet::plot_if {runs plots footer png} {
    set frequencies {10 20 50 100 200 500 1000 1500 2000}
    set folder [file join $runs if_response spec if_response typ]
    set blocks {}
    foreach mode {hg lg} {
        set wave [read_wave [file join $folder if_$mode.txt] "time vd"]
        set block {}
        set gains {}
        foreach frequency $frequencies {
            set gain [gain_db [tone $wave [expr {$frequency * 1e6}]]]
            lappend block [list $frequency [format %.4f $gain]]
            lappend gains $gain
        }
        lappend blocks $block
        puts [format "datasheet: if_response %s: %.2f dB at 10 MHz, %.2f dB at 500 MHz, %.2f dB at 2 GHz" \
            $mode [lindex $gains 0] [lindex $gains [lsearch $frequencies 500]] [lindex $gains end]]
    }
    set data [file join $plots if_response.dat]
    write_blocks $data $blocks

    set script [head $png "Conversion gain against IF, LO 3.9 GHz, -40 dBm per tone" $footer]
    append script \n [join [list \
        "set xlabel \"IF frequency (MHz)\"" \
        "set ylabel \"Conversion gain (dB)\"" \
        "set logscale x" \
        "set xrange \[8:2500\]" \
        "set yrange \[-2:22\]" \
        "set xtics (10, 20, 50, 100, 200, 500, 1000, 2000)" \
        "set key right center" \
        "plot [quoted $data] index 0 with linespoints ls 1 title \"high gain\", \\" \
        "  '' index 1 with linespoints ls 2 title \"low gain\""] \n]
    gnuplot $script $png [file rootname $data].gp
}

# Plot S11 across the band with the specification's limit
proc datasheet::plot_s11 {runs plots footer png} {
    set folder [file join $runs s11_curve spec s11_curve typ]
    set blocks {}
    set curves {}
    foreach mode {hg lg} {
        lassign [read_wave [file join $folder s11_$mode.txt] "frequency s11_db"] scale values
        if {abs([lindex $scale 0] - 3.1e9) > 1e3 || abs([lindex $scale end] - 4.8e9) > 1e3} {
            error "plot_s11: the $mode sweep runs from [lindex $scale 0] to [lindex $scale end] Hz, not 3.1 to 4.8 GHz"
        }
        set block {}
        foreach frequency $scale value $values {
            lappend block [list [expr {$frequency / 1e9}] $value]
        }
        lappend blocks $block
        dict set curves $mode $values
        lassign [largest $scale $values] where worst
        puts [format "datasheet: s11 %s: worst %.2f dB at %.3f GHz, limit -8 dB" $mode $worst [expr {$where / 1e9}]]
    }
    set apart 0.0
    foreach high [dict get $curves hg] low [dict get $curves lg] {
        set apart [expr {max($apart, abs($high - $low))}]
    }
    puts [format "datasheet: s11: the two modes differ by at most %.3g dB" $apart]
    set data [file join $plots s11.dat]
    write_blocks $data $blocks

    set script [head $png "RF input match S11, LO held" $footer]
    append script \n [join [list \
        "set xlabel \"RF frequency (GHz)\"" \
        "set ylabel \"S11 (dB)\"" \
        "set xrange \[3.1:4.8\]" \
        "set yrange \[-25:0\]" \
        "set xtics 0.2" \
        "set mxtics 2" \
        "set key right top" \
        "plot [quoted $data] index 0 with lines ls 1 title \"high gain\", \\" \
        "  '' index 1 with lines ls 2 dt 3 title \"low gain\", \\" \
        "  -8 with lines ls 3 title \"limit -8 dB\""] \n]
    gnuplot $script $png [file rootname $data].gp
}

# Plot the model's low-gain two-tone spectrum at -30 dBm per tone
proc datasheet::plot_spectrum {spectrum plots footer png} {
    set bins [read_spectrum $spectrum]
    set floor 0
    set levels {}
    foreach {frequency level} $bins {
        dict set levels [expr {round($frequency / 1e6)}] $level
        set floor [expr {min($floor, floor($level / 20.0) * 20)}]
    }
    set floor [expr {max($floor, -160)}]
    set tones [dict filter $levels key 90 100 110 120]
    puts [format "datasheet: model two-tone: tones %.1f and %.1f dBV, IM3 %.1f and %.1f dBV" \
        [dict get $tones 100] [dict get $tones 110] [dict get $tones 90] [dict get $tones 120]]
    set block {}
    foreach {frequency level} $bins {
        lappend block [list [expr {$frequency / 1e6}] $level]
    }
    set data [file join $plots model_two_tone.dat]
    write_blocks $data [list $block]

    set script [head $png "Model two-tone output, low gain, -30 dBm per tone at 4.0 and 4.01 GHz" $footer]
    append script \n [join [list \
        "set xlabel \"IF frequency (MHz)\"" \
        "set ylabel \"Differential IF amplitude (dBV)\"" \
        "set xrange \[0:410\]" \
        "set yrange \[$floor:0\]" \
        "set xtics 50" \
        "set mxtics 5" \
        "set label 1 \"IM3\" at 90,[dict get $tones 90] offset -1,1 right font \",8\"" \
        "set label 2 \"IM3\" at 120,[dict get $tones 120] offset 1,1 left font \",8\"" \
        "set key right top" \
        "plot [quoted $data] using 1:($floor):(0):(\$2-($floor)) with vectors nohead ls 1 lw 3 title \"10 MHz bins\""] \n]
    gnuplot $script $png [file rootname $data].gp
}

# Draw a layout to a picture through KLayout
proc datasheet::picture {gds png footer layers} {
    file delete $png
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set command [list $python layout/picture.py $gds $png --footer $footer]
    if {$layers ne ""} {
        lappend command --layers $layers
    }
    exec {*}$command >@ stdout 2>@ stderr
    check_png $png
}

# Find the kit's layer properties for KLayout, or none
proc datasheet::kit_layers {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $root ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    if {[file readable $path]} {
        return $path
    }
    return ""
}

# Draw one layout, in the kit's colours where it has them
proc datasheet::layout_picture {gds footer png} {
    set layers [kit_layers]
    if {$layers eq ""} {
        puts "datasheet: the kit has no KLayout layer properties, so KLayout's own colours are used"
    }
    picture $gds $png $footer $layers
}

# Make every plot: run the benches and the model, then reduce and draw
proc datasheet::make {config runs output command} {
    set values build/signoff/micromixer/spec/values.csv
    set model {model/micromixer_params.sv model/micromixer.sv model/micromixer_tb.sv}
    set layouts {build/layout/quad.gds build/layout/rf_stage.gds}
    set benches {cg_band if_response s11_curve}
    set began [clock seconds]
    set problems {}

    # Describe the run in every plot
    set corner [corner $config typ]
    set commit [exec git describe --always --dirty]
    set setting [format "corner typ (%s, %s V, %s C)" \
        [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    set head "$command, commit $commit, $setting"
    set transistors "transistors, rf_stage and quad extracted"
    puts "datasheet: $head"

    # Check the inputs that no bench makes
    foreach path [list $config $values {*}$layouts {*}$model] {
        if {![file readable $path]} {
            lappend problems "missing $path"
            puts "datasheet: missing $path"
        }
    }
    set have_model [expr {[lsearch -glob $problems "missing model/*"] < 0}]
    if {$have_model} {
        set channel [open [lindex $model 0] r]
        set text [read $channel]
        close $channel
        if {![regexp {parameter\s+string\s+CORNER\s*=\s*"([^"]*)"} $text -> made]} {
            lappend problems "[lindex $model 0] names no corner"
            set have_model 0
        } elseif {$made ne "typ"} {
            lappend problems "[lindex $model 0] is for corner $made, not typ"
            set have_model 0
        }
    }
    need_gnuplot
    set plots [file join $runs plots]

    # Clear the last run's results, so that a bench that does not run leaves nothing to plot
    set model_folder [file join $runs model_tb]
    set spectrum [file join $model_folder two_tone_spectrum.txt]
    foreach folder [list {*}$benches model_tb plots] {
        file delete -force [file join $runs $folder] [file join $runs $folder.log]
    }
    file mkdir $runs $plots $output

    # Compile the model and its testbench
    if {$have_model} {
        file mkdir $model_folder
        puts "datasheet: compiling the model"
        if {[catch {exec iverilog -g2012 -o [file join $model_folder micromixer_tb.vvp] {*}$model 2>@1} message]} {
            lappend problems "model compile: $message"
            set have_model 0
        }
    }

    # Run the benches and the model's testbench, two at once
    foreach bench $benches {
        queue $bench [file join $runs $bench.log] \
            [list signoff sim $config $bench --corner typ --out [file join $runs $bench]]
    }
    if {$have_model} {
        queue model [file join $model_folder run.log] \
            [list vvp -n [file join $model_folder micromixer_tb.vvp] +spectrum=$spectrum]
    }
    lappend problems {*}[run_queue 2]
    if {$have_model && [catch {model_failures [file join $model_folder run.log]} message]} {
        lappend problems $message
    }

    # Draw each plot, going on past a failed one
    set jobs [list \
        cg_band.png [list plot_band $runs $plots \
            "$head\ncurves: $transistors, points: sign-off run build/signoff/micromixer" $values] \
        if_response.png [list plot_if $runs $plots "$head\n$transistors"] \
        s11.png [list plot_s11 $runs $plots "$head\n$transistors"] \
        quad_layout.png [list layout_picture build/layout/quad.gds "$command, commit $commit, drawn layout build/layout/quad.gds"] \
        rf_stage_layout.png [list layout_picture build/layout/rf_stage.gds "$command, commit $commit, drawn layout build/layout/rf_stage.gds"] \
        model_two_tone.png [list plot_spectrum $spectrum $plots \
            "$head\nreal-number model (model/micromixer.sv), noise off"]]
    foreach {name job} $jobs {
        set png [file join $output $name]
        file delete $png
        if {[catch {{*}$job $png} message]} {
            puts "datasheet: FAILED $png: $message"
            lappend problems "$name: $message"
        }
    }

    puts "datasheet: finished in [expr {[clock seconds] - $began}] s"
    return $problems
}

# Check the last line of the model's testbench
proc datasheet::model_failures {log} {
    if {![file readable $log]} {
        error "model: no testbench log $log"
    }
    set channel [open $log r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Pass over the note that vvp itself prints at $finish
    if {[regexp {: \$finish called at } [lindex $lines end]]} {
        set lines [lrange $lines 0 end-1]
    }
    if {![regexp {^failures = (\d+)$} [string trim [lindex $lines end]] -> count]} {
        error "model: the testbench did not end on its failures line"
    }
    if {$count != 0} {
        error "model: the testbench reports $count failures"
    }
}

# Run from make datasheet
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl CONFIG RUN_FOLDER OUTPUT_FOLDER COMMAND"
        exit 2
    }
    if {[catch {datasheet::make {*}$argv} problems]} {
        puts stderr "datasheet: $problems"
        exit 1
    }
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "datasheet: $problem"
        }
        exit 1
    }
}

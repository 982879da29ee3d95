# Mismatch table from a sign-off run

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval mismatch {}

# Give the mean, sigma and distances to the limits of one row's sample values, and its worst sample
# A distance is the room from the mean to a limit in sigma, negative where the mean lies beyond it.
proc mismatch::statistics {spec samples} {
    set count [dict size $samples]
    if {$count < 2} {
        error "statistics: row [dict get $spec name] has $count samples, too few for a sigma"
    }
    set sum 0.0
    set inside 0
    dict for {where value} $samples {
        set sum [expr {$sum + $value}]
        if {[crossings::margin $spec $value] >= 0} {
            incr inside
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    dict for {where value} $samples {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$sigma <= 0} {
        error "statistics: row [dict get $spec name] has no spread, so no distance in sigma"
    }
    set below {}
    set above {}
    if {[dict exists $spec min]} {
        set below [expr {($mean - [dict get $spec min]) / $sigma}]
    }
    if {[dict exists $spec max]} {
        set above [expr {([dict get $spec max] - $mean) / $sigma}]
    }
    lassign [crossings::least $spec $samples] worst_where margin worst
    dict create count $count mean $mean sigma $sigma below $below above $above worst $worst \
        where $worst_where margin $margin inside [expr {double($inside) / $count}]
}

# Name the one corner that every sample of a row ran at
proc mismatch::corner {row samples} {
    set corners {}
    foreach where [dict keys $samples] {
        if {![regexp {^(\S+) sample \d+$} $where -> corner]} {
            error "corner: row $row has a value at '$where', which is no mismatch sample"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    if {[llength $corners] != 1} {
        error "corner: row $row has samples at [llength $corners] corners ([join $corners {, }])"
    }
    lindex $corners 0
}

# Write a distance in sigma, or a dash where the row has no such limit
proc mismatch::distance {value} {
    expr {$value eq {} ? "-" : [format %.2f $value]}
}

# Write the mismatch document from a configuration and its run folder
proc mismatch::document {config folder heading} {
    set values [crossings::read_values [file join $folder spec values.csv]]
    set lines [list "# Mismatch" "" {*}$heading ""]
    lappend lines "| Row | Corner | Limit | Samples | Mean | Sigma | Lower limit (sigma) | Upper limit (sigma) | Worst | Worst sample | Inside the limit |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach spec [dict get $config specs] {
        set row [dict get $spec name]
        if {![dict exists $spec samples]} {
            error "document: row $row has no samples"
        }
        set wanted [dict get $spec samples]
        if {![dict exists $values $row]} {
            error "document: no value of row $row in $folder"
        }

        # Keep the value of each sample, and count them against the row
        set samples {}
        dict for {where entry} [dict get $values $row] {
            dict set samples $where [lindex $entry 0]
        }
        if {[dict size $samples] != $wanted} {
            error "document: row $row has [dict size $samples] of its $wanted samples"
        }
        set corner [corner $row $samples]
        set figures [statistics $spec $samples]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : {}}]
        set mark [expr {[dict get $figures margin] < 0 ? "*" : ""}]
        lappend lines [format "| %s | %s | %s %s | %d | %.4g | %.4g | %s | %s | %.4g%s | %s | %.1f%% |" \
            $row $corner [crossings::limit_text $spec] $unit [dict get $figures count] \
            [dict get $figures mean] [dict get $figures sigma] \
            [distance [dict get $figures below]] [distance [dict get $figures above]] \
            [dict get $figures worst] $mark [dict get $figures where] \
            [expr {100.0 * [dict get $figures inside]}]]
    }
    set drawn [crossings::drawn $config]
    lappend lines "" "A limit's distance is the room from the mean to that limit in sigma. A worst sample outside the limit is marked with an asterisk. The share of samples inside a limit describes these samples only and is no yield estimate." \
        "[join $drawn { and }] are simulated from their extracted layouts (capacitance only), every other cell from its schematic."
    join $lines \n
}

# Run from make mismatch
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/mismatch.tcl CONFIG RUN_FOLDER OUTPUT COMMAND"
        exit 2
    }
    lassign $argv config_path folder output command
    if {[catch {
        puts "mismatch: reading $config_path and $folder"
        set config [crossings::read_config $config_path]
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne ""} {
            append commit " with uncommitted changes"
        }
        set heading [list \
            "Generated file, written by scripts/mismatch.tcl from the run of `$command` on commit $commit. Run that command again to renew it, and do not edit it by hand." \
            "" \
            "The conversion bench runs over fixed-seed mismatch samples of every device, at the typical corner and at fast_hot, where the Vbe differences grow with absolute temperature, with the sign-off's limits. Sigma is the sample standard deviation. CI runs 8 samples at typ and never this table."]
        set text [mismatch::document $config $folder $heading]
    } message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts "mismatch: wrote $output"
}

# Crossings table from a sign-off run

namespace eval crossings {}

# Tell a finite number from anything else, nan and inf included
proc crossings::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the corners and rows of a configuration, in the plain TOML that the project writes
proc crossings::read_config {path} {
    if {![file readable $path]} {
        error "read_config: no configuration $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set specs {}
    set cells {}
    set table ""
    set entry {}
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next] || [regexp {^\[(\w+)\]$} $line -> next]} {
            if {$table eq "corner"} {
                lappend corners $entry
            } elseif {$table eq "spec"} {
                lappend specs $entry
            } elseif {$table eq "cell"} {
                lappend cells $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "read_config: $path: unreadable line: $line"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set entry $key $value
    }
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "read_config: $path: a row has no $key"
            }
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "read_config: $path: row [dict get $spec name] has no limit"
        }
        foreach key {min max} {
            if {[dict exists $spec $key] && ![is_number [dict get $spec $key]]} {
                error "read_config: $path: row [dict get $spec name] has an unreadable $key"
            }
        }
    }
    if {![llength $corners] || ![llength $specs]} {
        error "read_config: $path holds no corner or no row"
    }
    dict create corners $corners specs $specs cells $cells
}

# Name the cells that a configuration simulates from their layouts
proc crossings::drawn {config} {
    set names {}
    foreach cell [dict get $config cells] {
        if {[dict exists $cell layout] && [dict get $cell layout] ne ""} {
            lappend names [dict get $cell name]
        }
    }
    return $names
}

# Read every "name = number" line that one run printed
proc crossings::read_figures {path} {
    if {![file readable $path]} {
        error "read_figures: no run log $path"
    }
    set channel [open $path r]
    set figures {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^([A-Za-z_]\w*) = (\S+)} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            close $channel
            error "read_figures: $path: garbled figure: $line"
        }
        dict set figures $name $value
    }
    close $channel
    if {![dict size $figures]} {
        error "read_figures: $path holds no figure"
    }
    return $figures
}

# Read the row values of a spec run, keyed by row and corner
proc crossings::read_values {path} {
    if {![file readable $path]} {
        error "read_values: no values $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "read_values: $path: unexpected header: $header"
    }
    set values {}
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![is_number [lindex $fields 2]]} {
            close $channel
            error "read_values: $path: garbled line: $line"
        }
        lassign $fields row where value unit netlist
        dict set values $row $where [list $value $netlist]
    }
    close $channel
    return $values
}

# Give a value's margin against a row's limits, positive when the row is met
proc crossings::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {![llength $margins]} {
        error "margin: row [dict get $spec name] has no limit"
    }
    tcl::mathfunc::min {*}$margins
}

# Pick the corner with the least margin of a row
proc crossings::least {spec values} {
    if {![dict size $values]} {
        error "least: no value for row [dict get $spec name]"
    }
    set worst {}
    dict for {corner value} $values {
        set margin [margin $spec $value]
        if {![llength $worst] || $margin < [lindex $worst 1]} {
            set worst [list $corner $margin $value]
        }
    }
    return $worst
}

# Write a row's limits in words
proc crossings::limit_text {spec} {
    set words {}
    if {[dict exists $spec min]} {
        lappend words "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend words "at most [dict get $spec max]"
    }
    join $words ", "
}

# Write the crossings document from a configuration and its run folder
proc crossings::document {config folder heading} {
    set corners [dict get $config corners]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set values [read_values [file join $folder spec values.csv]]
    set missing 0
    set lines [list "# Crossings" "" {*}$heading ""]

    # List the crossings
    lappend lines "| Crossing | Process | VDD (V) | Temp (C) | res | cap | hbt |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set cells [list [dict get $corner name]]
        foreach key {process vdd temp res cap hbt} {
            lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : ""}]
        }
        lappend lines "| [join $cells { | }] |"
    }

    # Hold each row at each crossing
    lappend lines "" "## Rows" "" \
        "Each row keeps the sign-off's limit. A miss is marked with an asterisk, and a row with no value at a crossing is marked as not measured." ""
    lappend lines "| Row | Limit | [join $names { | }] | Least margin | At |" \
        "|---|---|[string repeat ---| [llength $names]]---|---|"
    foreach spec [dict get $config specs] {
        set row [dict get $spec name]
        set found {}
        set cells [list $row "[limit_text $spec] [expr {[dict exists $spec unit] ? [dict get $spec unit] : {}}]"]
        foreach name $names {
            if {[dict exists $values $row $name]} {
                set value [lindex [dict get $values $row $name] 0]
                dict set found $name $value
                set mark [expr {[margin $spec $value] < 0 ? "*" : ""}]
                lappend cells [format %.4g $value]$mark
            } else {
                lappend cells "not measured"
                incr missing
            }
        }
        if {[dict size $found]} {
            lassign [least $spec $found] where margin
            lappend cells [format %.4g $margin] $where
        } else {
            lappend cells "" ""
        }
        lappend lines "| [join $cells { | }] |"
    }
    set drawn [drawn $config]
    if {[llength $drawn]} {
        lappend lines "" "[join $drawn { and }] are simulated from their extracted layouts (capacitance only), every other cell from its schematic."
    } else {
        lappend lines "" "Every cell is simulated from its schematic."
    }

    # Give every figure of every bench
    set benches [lsort [glob -nocomplain -tails -type d -directory [file join $folder spec] *]]
    if {![llength $benches]} {
        error "document: no bench runs under $folder/spec"
    }
    foreach bench $benches {
        set table {}
        foreach name $names {
            # Take a deck's run log, or a command bench's own log
            set log [file join $folder spec $bench $name run.log]
            if {![file exists $log]} {
                set log [file join $folder spec $bench $name command.log]
            }
            if {[file exists $log]} {
                dict set table $name [read_figures $log]
            } else {
                dict set table $name {}
                incr missing
            }
        }
        set figures {}
        dict for {name printed} $table {
            foreach figure [dict keys $printed] {
                if {$figure ni $figures} {
                    lappend figures $figure
                }
            }
        }
        lappend lines "" "## Bench $bench" "" "| Figure | [join $names { | }] |" \
            "|---|[string repeat ---| [llength $names]]"
        foreach figure $figures {
            set cells [list $figure]
            foreach name $names {
                if {[dict exists $table $name $figure]} {
                    lappend cells [format %.4g [dict get $table $name $figure]]
                } else {
                    lappend cells ""
                }
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    list [join $lines \n] $missing
}

# Run from make crossings
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/crossings.tcl CONFIG RUN_FOLDER OUTPUT COMMAND"
        exit 2
    }
    lassign $argv config_path folder output command
    if {[catch {
        puts "crossings: reading $config_path and $folder"
        set config [crossings::read_config $config_path]
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne ""} {
            append commit " with uncommitted changes"
        }
        set heading [list \
            "Generated file, written by scripts/crossings.tcl from the run of `$command` on commit $commit. Run that command again to renew it, and do not edit it by hand." \
            "" \
            "The crossings pair the ends of the specification's ranges of process, supply, temperature and passives in ways that the three sign-off corners do not. CI never runs them."]
        lassign [crossings::document $config $folder $heading] text missing
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts "crossings: wrote $output"
    if {$missing} {
        puts stderr "crossings: $missing figures or runs are missing, marked in $output"
        exit 1
    }
}

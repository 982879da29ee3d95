# Tests of the crossings table

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts crossings.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases crossings]
set window {name window min 0 max 6}
set floor {name floor min 50}
set ceiling {name ceiling max -8}

# Write a scratch file that cleanupTests removes, and give its path
proc scratch {name text} {
    makeFile $text $name
}

test margin-floor {a lone minimum gives the distance above it} -body {
    crossings::margin $floor 61.5
} -result 11.5

test margin-ceiling {a lone maximum gives the distance below it, with its sign} -body {
    list [crossings::margin $ceiling -14] [crossings::margin $ceiling -6]
} -result {6 -2}

test margin-window {a window gives the nearer edge, negative outside} -body {
    list [crossings::margin $window 5.5] [crossings::margin $window 0.25] [crossings::margin $window 7]
} -result {0.5 0.25 -1}

test least-last {the least margin is found when it comes last} -body {
    crossings::least $floor {cold 72 hot 61}
} -result {hot 11 61}

test least-first {the least margin is found when it comes first} -body {
    crossings::least $floor {hot 61 cold 72}
} -result {hot 11 61}

test least-ceiling {a maximum takes the largest value as the least margin, in both orders} -body {
    list [crossings::least $ceiling {a -14 b -9}] [crossings::least $ceiling {b -9 a -14}]
} -result {{b 1 -9} {b 1 -9}}

test least-window {a window takes the value nearest either edge} -body {
    list [crossings::least $window {a 5.5 b 0.25}] [crossings::least $window {b 0.25 a 5.5}]
} -result {{b 0.25 0.25} {b 0.25 0.25}}

test least-droop {a window about zero takes the value nearest either edge, in both orders} -body {
    set droop {name droop min -0.5 max 0.5}
    list [crossings::least $droop {a -0.25 b 0.375}] [crossings::least $droop {b 0.375 a -0.25}] \
        [crossings::margin $droop -0.75]
} -result {{b 0.125 0.375} {b 0.125 0.375} -0.25}

test figures-read {figures are read from a run log, a measure's extra words ignored} -body {
    crossings::read_figures [file join $cases run spec gain cold run.log]
} -result {supply_mw 1.600000e+01 gain_db 6.5}

test figures-missing {a missing run log fails} -body {
    crossings::read_figures [file join $cases run spec gain warm run.log]
} -returnCodes error -match glob -result {read_figures: no run log*}

test figures-garbled {a figure that is no number fails} -body {
    crossings::read_figures [scratch garbled.log "gain_db = 6.5\npm_deg = nan\n"]
} -returnCodes error -match glob -result {*garbled figure: pm_deg = nan}

test figures-empty {a log with no figure fails} -body {
    crossings::read_figures [scratch empty.log "Circuit: * gain\n"]
} -returnCodes error -match glob -result {*holds no figure}

test values-header {a values file with another header fails} -body {
    crossings::read_values [scratch values.csv "row,value\ngain,1\n"]
} -returnCodes error -match glob -result {*unexpected header*}

test values-garbled {a values line with a word for a number fails} -body {
    crossings::read_values [scratch values.csv "row,where,value,unit,netlist\ngain,cold,high,dB,schematic\n"]
} -returnCodes error -match glob -result {*garbled line*}

test config-read {corners and rows are read in order} -body {
    set config [crossings::read_config [file join $cases crossings.toml]]
    list [lmap corner [dict get $config corners] {dict get $corner name}] \
        [lmap spec [dict get $config specs] {dict get $spec name}] \
        [dict get [lindex [dict get $config specs] 0] max]
} -result {{cold hot} {gain margin} 6}

test config-no-limit {a row with no limit fails} -body {
    crossings::read_config [scratch nolimit.toml "\[\[corner\]\]\nname = \"cold\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain.gain_db\"\n"]
} -returnCodes error -match glob -result {*row gain has no limit}

test config-negative {a negative minimum is read and written as a limit} -body {
    set config [crossings::read_config [scratch droop.toml "\[\[corner\]\]\nname = \"cold\"\n\[\[spec\]\]\nname = \"droop\"\nfigure = \"conversion.if_flat_hg_db\"\nmin = -0.5\nmax = 0.5\n"]]
    crossings::limit_text [lindex [dict get $config specs] 0]
} -result {at least -0.5, at most 0.5}

test document-table {the document marks a miss and names the least margin of each row} -body {
    set config [crossings::read_config [file join $cases crossings.toml]]
    lassign [crossings::document $config [file join $cases run] {heading}] text missing
    list $missing \
        [regexp -line {^\| gain \| at least 0, at most 6 dB \| 6.5\* \| 1.5 \| -0.5 \| cold \|$} $text] \
        [regexp -line {^\| margin \| at least 50 deg \| 61 \| 72 \| 11 \| cold \|$} $text] \
        [regexp -line {^\| pm_deg \| 61 \| 72 \|$} $text] \
        [regexp -line {^quad are simulated from their extracted layouts} $text]
} -result {0 1 1 1 1}

test document-missing-run {a crossing with no run is counted and written as not measured} -setup {
    set folder [file join [temporaryDirectory] partial]
    file delete -force $folder
    file copy [file join $cases run] $folder
    file delete [file join $folder spec loop hot command.log]
    set channel [open [file join $folder spec values.csv] w]
    puts $channel "row,where,value,unit,netlist\ngain,cold,6.5,dB,schematic\ngain,hot,1.5,dB,schematic\nmargin,cold,61,deg,schematic"
    close $channel
} -body {
    set config [crossings::read_config [file join $cases crossings.toml]]
    lassign [crossings::document $config $folder {heading}] text missing
    list $missing [regexp -line {^\| margin \| at least 50 deg \| 61 \| not measured \| 11 \| cold \|$} $text]
} -cleanup {
    file delete -force $folder
} -result {2 1}

cleanupTests

# Tests of the wide-metal spacing check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout wide_space.drc]

# Write boxes in um as a GDS2 text file of one cell, one BOUNDARY each
proc write_layout {path boxes} {
    set channel [open $path w]
    puts $channel "HEADER 600\nBGNLIB\nLIBNAME CASES\nUNITS 0.001 1e-09\nBGNSTR\nSTRNAME TOP"
    foreach {layer x1 y1 x2 y2} $boxes {
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] x1 y1 x2 y2
        puts $channel "BOUNDARY\nLAYER $layer\nDATATYPE 0\nXY $x1: $y1\n$x1: $y2\n$x2: $y2\n$x2: $y1\n$x1: $y1\nENDEL"
    }
    puts $channel "ENDSTR\nENDLIB"
    close $channel
}

# Two lines side by side, left edge at x, over a run along y
proc pair {layer x y left gap right run} {
    set inner [expr {$x + $left + $gap}]
    list $layer $x $y [expr {$x + $left}] [expr {$y + $run}] \
        $layer $inner $y [expr {$inner + $right}] [expr {$y + $run}]
}

# Run the check on one file and return its exit status and its report lines
proc run_check {path {pdk_root {}}} {
    set saved [array get ::env PDK_ROOT]
    if {$pdk_root ne {}} {
        set ::env(PDK_ROOT) $pdk_root
    }
    set status [catch {exec klayout -b -r $::check -rd input=$path 2>@1} output options]
    array unset ::env PDK_ROOT
    array set ::env $saved
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "klayout did not run: $output"
        }
        set code [lindex $error 2]
    }
    list $code [split [string trimright [string map {"child process exited abnormally" ""} $output]] \n]
}

# Pick the report line of one rule
proc rule_line {lines rule} {
    set found [lsearch -all -inline -glob $lines "$rule: *"]
    if {[llength $found] != 1} {
        return -code error "$rule: [llength $found] report lines"
    }
    lindex $found 0
}

# Lay one case per 10 um band: spaces at and under each limit, widths at and over each threshold
# and runs at and over 1 um, with the wide line on either side
set cases [file join [temporaryDirectory] wide_space_cases.txt]
write_layout $cases [concat \
    [pair 30 0 0 0.5 0.23 0.5 2] \
    [pair 30 0 10 0.5 0.24 0.5 2] \
    [pair 30 0 20 0.5 0.23 0.39 2] \
    [pair 30 0 30 0.39 0.23 0.5 2] \
    [pair 30 0 40 0.39 0.23 0.39 2] \
    [pair 30 0 50 0.5 0.23 0.5 1.0] \
    [pair 30 0 60 0.5 0.23 0.5 1.1] \
    [pair 8 0 70 0.5 0.23 0.5 2] \
    [pair 8 0 80 0.5 0.21 0.5 2] \
    [pair 8 0 90 0.35 0.21 0.35 2] \
    [pair 10 0 100 0.5 0.23 0.5 2] \
    [pair 50 0 110 0.5 0.23 0.5 2] \
    [pair 67 0 120 0.5 0.23 0.5 2] \
    [pair 50 0 130 11 0.5 11 12] \
    [pair 50 0 150 11 0.7 11 12] \
    [pair 50 0 170 11 0.5 11 9]]
lassign [run_check $cases] case_code case_lines
puts "wide_space cases: exit $case_code\n[join $case_lines \n]"

test metal3-limits {Metal3 pairs fail under 0.24 um with a line over 0.39 um on either side and a run over 1 um} -body {
    rule_line $case_lines M3.e
} -result {M3.e: 4 at (0.615, 1.000), (0.615, 21.000), (0.505, 31.000), (0.615, 60.550)}

test metal1-values {Metal1 takes its own 0.22 um space and 0.3 um width} -body {
    rule_line $case_lines M1.e
} -result {M1.e: 2 at (0.605, 81.000), (0.455, 91.000)}

test layers {Metal2, Metal4 and Metal5 are read from their own layers} -body {
    list [rule_line $case_lines M2.e] [rule_line $case_lines M4.e] [rule_line $case_lines M5.e]
} -result {{M2.e: 1 at (0.615, 101.000)} {M4.e: 1 at (0.615, 111.000)} {M5.e: 1 at (0.615, 121.000)}}

test very-wide {lines over 10 um wide need 0.6 um over a run of more than 10 um} -body {
    list [rule_line $case_lines M4.f] [rule_line $case_lines M1.f] [rule_line $case_lines M3.f]
} -result {{M4.f: 1 at (11.250, 136.000)} {M1.f: 0} {M3.f: 0}}

test total {the check counts every pair once and fails} -body {
    list $case_code [lindex $case_lines end]
} -result [list 1 "wide_space: 10 in $cases"]

test clean {a layout with legal spaces passes} -body {
    set path [file join [temporaryDirectory] wide_space_clean.txt]
    write_layout $path [concat [pair 30 0 0 0.5 0.24 0.5 2] [pair 8 0 10 0.5 0.22 0.5 2]]
    lassign [run_check $path] code lines
    list $code [lindex $lines end]
} -result [list 0 "wide_space: 0 in [file join [temporaryDirectory] wide_space_clean.txt]"]

test missing-layout {a missing layout fails with no count} -body {
    lassign [run_check [file join [temporaryDirectory] no_such_layout.gds]] code lines
    list [expr {$code != 0}] [lsearch -glob $lines "wide_space: *"]
} -result {1 -1}

test garbled-layout {a file that is no layout fails with no count} -body {
    set path [file join [temporaryDirectory] wide_space_garbled.gds]
    set channel [open $path w]
    puts $channel "BOUNDARY LAYER 30 XY 0 0"
    close $channel
    lassign [run_check $path] code lines
    list [expr {$code != 0}] [lsearch -glob $lines "wide_space: *"]
} -result {1 -1}

test missing-rules {a kit without the rule values fails with no count} -body {
    lassign [run_check $cases [temporaryDirectory]] code lines
    list [expr {$code != 0}] [lsearch -glob $lines "wide_space: *"]
} -result {1 -1}

# Remove the case files
foreach name {wide_space_cases.txt wide_space_clean.txt wide_space_garbled.gds} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests

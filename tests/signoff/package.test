# Committed model package against the sign-off run

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts params.tcl]

set committed [file join $root model micromixer_params.sv]
set run [file join $root build signoff micromixer spec model typ micromixer_params.sv]

# Show the largest differences before the verdict
if {![catch {params::compare $committed $run} entries]} {
    puts "package: $committed against $run, largest differences first"
    foreach entry [lrange $entries 0 4] {
        puts "package:   [lindex $entry 2]"
    }
}

test package-fresh {the committed package holds the typical parameters that the model bench derived in this run} -body {
    params::stale $committed $run
} -result {}

cleanupTests

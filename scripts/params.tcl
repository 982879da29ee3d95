# Model parameter package comparison

source [file join [file dirname [file normalize [info script]]] rffit.tcl]

namespace eval params {
    namespace export parse compare stale
    variable relative_limit 0.01
    variable noise_limit_db 0.05
}

# Read a package's parameters into a dict of name and {type value}, reals checked as finite numbers
proc params::parse {path} {
    if {![file isfile $path]} {
        error "parse: no package $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*parameter\M} $line]} {
            continue
        }
        if {[regexp {^\s*parameter\s+real\s+(\w+)\s*=\s*([^;\s]+)\s*;\s*$} $line -> name value]} {
            if {[catch {rffit::number $value} value]} {
                error "parse: $path line $number: $name is $value"
            }
            set type real
        } elseif {[regexp {^\s*parameter\s+string\s+(\w+)\s*=\s*"([^"]*)"\s*;\s*$} $line -> name value]} {
            set type string
        } else {
            error "parse: $path line $number is no parameter: [string trim $line]"
        }
        if {[dict exists $values $name]} {
            error "parse: $path gives $name twice"
        }
        dict set values $name [list $type $value]
    }

    # Check that the file is the whole package and holds every parameter of the model
    foreach pattern {{^package micromixer_params;$} {^endpackage\M}} {
        if {[lsearch -regexp $lines $pattern] < 0} {
            error "parse: $path is not a whole package micromixer_params"
        }
    }
    foreach name [list CORNER {*}[lmap name $rffit::parameters {string cat $name _HG}] \
        {*}[lmap name $rffit::parameters {string cat $name _LG}]] {
        if {![dict exists $values $name]} {
            error "parse: $path has no $name"
        }
    }
    return $values
}

# Compare two packages parameter by parameter
# Each entry is {name share text}, worst first, where share is the difference over its limit, so that
# a share above 1 is a failure. A noise figure is held in dB, every other real in a share of the larger
# magnitude of the two, and a string must be equal.
proc params::compare {committed run} {
    variable relative_limit
    variable noise_limit_db
    set old [parse $committed]
    set new [parse $run]
    foreach {first second one other} [list $old $new $committed $run $new $old $run $committed] {
        foreach name [dict keys $first] {
            if {![dict exists $second $name]} {
                error "compare: $name is in $one and not in $other"
            }
        }
    }

    set entries {}
    foreach name [dict keys $new] {
        lassign [dict get $old $name] type was
        lassign [dict get $new $name] kind now
        if {$type ne $kind} {
            error "compare: $name is a $type in $committed and a $kind in $run"
        }
        if {$type eq "string"} {
            set share [expr {$was eq $now ? 0.0 : 1e300}]
            set text "$name: committed \"$was\", run \"$now\""
        } elseif {[string match NF_DSB_* $name]} {
            set difference [expr {abs($was - $now)}]
            set share [expr {$difference / $noise_limit_db}]
            set text [format "%s: committed %.6g dB, run %.6g dB, %.3f dB apart (limit %.2f dB)" \
                $name $was $now $difference $noise_limit_db]
        } else {
            set scale [expr {max(abs($was), abs($now))}]
            set relative [expr {$scale > 0.0 ? abs($was - $now) / $scale : 0.0}]
            set share [expr {$relative / $relative_limit}]
            set text [format "%s: committed %.6e, run %.6e, %.2f %% apart (limit %.0f %%)" \
                $name $was $now [expr {$relative * 100.0}] [expr {$relative_limit * 100.0}]]
            if {$was * $now < 0.0} {
                append text ", sign changed"
            }
        }
        lappend entries [list $name $share $text]
    }
    lsort -real -decreasing -index 1 $entries
}

# Entries of the comparison over their limits, worst first; an empty list means the committed package is fresh
proc params::stale {committed run} {
    set failed {}
    foreach entry [compare $committed $run] {
        lassign $entry name share text
        if {$share > 1.0} {
            lappend failed $text
        }
    }
    return $failed
}

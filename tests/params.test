# Tests of the parameter package comparison

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts params.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases params]

proc case {name} {
    file join $::cases $name.sv
}

# Name and share of the worst entry
proc worst {committed run} {
    lassign [lindex [params::compare [case $committed] [case $run]] 0] name share
    list $name [format %.2f $share]
}

# Reading a package
test parse-known {a package gives every parameter with its type} -body {
    set values [params::parse [case typ]]
    list [dict size $values] [dict get $values CORNER] [dict get $values R_T_HG] [dict get $values NF_DSB_LG]
} -result {23 {string typ} {real 513.7063} {real 13.1909}}

test parse-missing-file {a missing package fails} -body {
    params::parse [case absent]
} -returnCodes error -match glob -result {parse: no package *absent.sv}

test parse-garbled {a value that is no number fails} -body {
    params::parse [case garbled]
} -returnCodes error -match glob -result {parse: *garbled.sv line 13: F_IF_HG is not a finite number: '1.686.791e+09'}

test parse-nan {a nan fails} -body {
    params::parse [case nan]
} -returnCodes error -match glob -result {parse: *nan.sv line 19: K_LO_LG is not a finite number: 'nan'}

test parse-missing-parameter {a package without one of the model's parameters fails} -body {
    params::parse [case missing]
} -returnCodes error -match glob -result {parse: *missing.sv has no V_CLIP_LG}

test parse-truncated {a package cut off before its end fails} -body {
    params::parse [case truncated]
} -returnCodes error -match glob -result {parse: *truncated.sv is not a whole package micromixer_params}

# Comparing two packages
test compare-equal {equal packages are fresh} -body {
    list [params::stale [case typ] [case typ]] [worst typ typ]
} -result {{} {CORNER 0.00}}

test compare-half-percent {0.5 % apart passes} -body {
    list [params::stale [case typ] [case half_percent]] [worst typ half_percent]
} -result {{} {R_T_HG 0.50}}

test compare-two-percent {2 % apart fails, named and measured} -body {
    params::stale [case typ] [case two_percent]
} -result {{R_T_HG: committed 5.137063e+02, run 5.239804e+02, 1.96 % apart (limit 1 %)}}

test compare-sign {a sign change fails and is named} -body {
    params::stale [case typ] [case sign]
} -result {{G3_LG: committed -1.638172e-01, run 1.638172e-01, 200.00 % apart (limit 1 %), sign changed}}

test compare-noise-pass {a noise figure 0.04 dB apart passes} -body {
    list [params::stale [case typ] [case nf_pass]] [worst typ nf_pass]
} -result {{} {NF_DSB_HG 0.80}}

test compare-noise-fail {a noise figure 0.06 dB apart fails} -body {
    params::stale [case nf_fail] [case typ]
} -result {{NF_DSB_HG: committed 9.40434 dB, run 9.34434 dB, 0.060 dB apart (limit 0.05 dB)}}

test compare-corner {a run at another corner fails} -body {
    params::stale [case typ] [case slow_cold]
} -result {{CORNER: committed "typ", run "slow_cold"}}

test compare-worst-first {the worst of two is found where it comes first in the file, in both orders of the files} -body {
    list [worst typ worst_first] [worst worst_first typ] [llength [params::stale [case typ] [case worst_first]]]
} -result {{G1_HG 2.91} {G1_HG 2.91} 2}

test compare-worst-last {the worst of two is found where it comes last in the file, in both orders of the files} -body {
    list [worst typ worst_last] [worst worst_last typ]
} -result {{B3_LG 2.91} {B3_LG 2.91}}

test compare-extra {a parameter in one package and not the other fails, either way round} -body {
    list [catch {params::compare [case typ] [case extra]} first] $first \
        [catch {params::compare [case extra] [case typ]} second] $second
} -match glob -result {1 {compare: GAIN_STEP_LG is in *extra.sv and not in *typ.sv} 1 {compare: GAIN_STEP_LG is in *extra.sv and not in *typ.sv}}

test compare-missing-run {a missing run package fails} -body {
    params::stale [case typ] [case absent]
} -returnCodes error -match glob -result {parse: no package *absent.sv}

test compare-garbled-run {a garbled run package fails} -body {
    params::stale [case typ] [case garbled]
} -returnCodes error -match glob -result {parse: *garbled.sv line 13: F_IF_HG is not a finite number: '1.686.791e+09'}

cleanupTests

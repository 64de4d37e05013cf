# Tests of the sense offset summary in benches/budget

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches budget offset.tcl]
set cases [file join $root tests cases offset]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

test figures-1 {every value of a name, in order} -body {
    offset::figures "dv40_mv = 40\nnoise\nmargin_p40_mv = 60\ndv40_mv = 41.5\n"
} -result {dv40_mv {40 41.5} margin_p40_mv 60}

test figures-2 {a garbled number fails} -body {
    offset::figures "margin_p40_mv = 6O\n"
} -returnCodes error -match glob -result {*not a number*}

# I1 moves 60 mV up for +40 mV and 100 mV down for -40 mV: the null is 10 mV above zero
test sample-1 {known offset} -body {
    set sample [offset::sample [offset::figures "margin_p40_mv = 60\ndv40_mv = 40\nmargin_m40_mv = 100\ndv40_mv = 40\n"]]
    list [near [dict get $sample offset_mv] 10.0] [dict get $sample margin_mv]
} -result {1 60}

test sample-2 {swapped moves give the opposite offset} -body {
    set sample [offset::sample [offset::figures "margin_p40_mv = 100\ndv40_mv = 40\nmargin_m40_mv = 60\ndv40_mv = 40\n"]]
    list [near [dict get $sample offset_mv] -10.0] [dict get $sample margin_mv]
} -result {1 60}

# unequal steps: half their difference shifts the null, and the gain is over their sum
test sample-3 {unequal differentials} -body {
    set sample [offset::sample [offset::figures "margin_p40_mv = 60\ndv40_mv = 42\nmargin_m40_mv = 100\ndv40_mv = 40\n"]]
    near [dict get $sample offset_mv] 11.25
} -result 1

# both reads move I1 up: a gain of 0.5 and the null at -80 mV
test sample-4 {a wrong read has a negative margin} -body {
    set sample [offset::sample [offset::figures "margin_p40_mv = 60\ndv40_mv = 40\nmargin_m40_mv = -20\ndv40_mv = 40\n"]]
    list [near [dict get $sample offset_mv] -80.0] [dict get $sample margin_mv]
} -result {1 -20}

test sample-5 {a missing figure fails} -body {
    offset::sample [offset::figures "margin_p40_mv = 60\nmargin_m40_mv = 100\n"]
} -returnCodes error -result {no dv40_mv}

test sample-6 {one read alone fails} -body {
    offset::sample [offset::figures "margin_p40_mv = 60\ndv40_mv = 40\n"]
} -returnCodes error -result {no margin_m40_mv}

test stats-1 {mean, spread and range} -body {
    set stats [offset::stats {3 1 2}]
    list [near [dict get $stats mean] 2.0] [near [dict get $stats sigma] 1.0] \
        [dict get $stats least] [dict get $stats greatest]
} -result {1 1 1 3}

test stats-2 {the range does not depend on the order} -body {
    set stats [offset::stats {1 3 2}]
    list [dict get $stats least] [dict get $stats greatest]
} -result {1 3}

test stats-3 {one value has no spread} -body {
    dict exists [offset::stats {5}] sigma
} -result 0

test stats-4 {no values fail} -body {
    offset::stats {}
} -returnCodes error -result {no values}

test corners-1 {samples and a nominal run, by corner} -body {
    set corners [offset::corners [file join $cases runs]]
    set tt [dict get $corners tt]
    list [lsort [dict keys $corners]] [llength $tt] \
        [near [dict get [lindex $tt 0] offset_mv] 10.0] [near [dict get [lindex $tt 1] offset_mv] -10.0]
} -result {{ss tt} 2 1 1}

test corners-2 {the report} -body {
    offset::report [offset::corners [file join $cases runs]]
} -result {ss samples = 1
ss offset_mean_mv = -81.000
ss offset_least_mv = -81.000
ss offset_greatest_mv = -81.000
ss margin40_mean_mv = -20.000
ss margin40_least_mv = -20.000
tt samples = 2
tt offset_mean_mv = 0.000
tt offset_sigma_mv = 14.142
tt offset_least_mv = -10.000
tt offset_greatest_mv = 10.000
tt margin40_mean_mv = 60.000
tt margin40_sigma_mv = 0.000
tt margin40_least_mv = 60.000}

test corners-3 {a garbled log fails and names itself} -body {
    offset::corners [file join $cases garbled]
} -returnCodes error -match glob -result {*tt_sample_1/run.log: figure margin_p40_mv is not a number*}

test corners-4 {a folder without runs fails} -body {
    offset::corners [file join $cases empty]
} -returnCodes error -match glob -result {no run folders*}

test corners-5 {a missing folder fails} -body {
    offset::corners [file join $cases nowhere]
} -returnCodes error -match glob -result {no run folders*}

cleanupTests

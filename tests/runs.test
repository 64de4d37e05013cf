# Tests of the run checks and the array64 halves

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib runs.tcl]
source [file join $root benches lib stimulus.tcl]
set cases [file join $root tests cases]

# run logs

test log-clean {a log of a finished run passes} -body {
    runs::check_log [file join $cases run_clean.log]
} -result {}

test log-error {an ngspice error voids the run} -body {
    runs::check_log [file join $cases run_error.log]
} -returnCodes error -match glob -result {*unknown subckt*}

test log-timestep {a transient that gave up voids the run} -body {
    runs::check_log [file join $cases run_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-missing {a missing log fails} -body {
    runs::check_log [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*is missing}

test log-empty {an empty log fails} -body {
    runs::check_log [file join $cases empty.txt]
} -returnCodes error -match glob -result {*is empty}

test end-short {waveforms that stop early fail} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    list [runs::check_end $waves 2e-9] [catch {runs::check_end $waves 4e-9} message] $message
} -match glob -result {{} 1 {*before the stop time*}}

# combining the halves

test combine-known {errors add up, peak and changes take the worse half} -body {
    set halves [dict create \
        checker {errors 1 wl_peak_mv 20.5 q_changes_outside_lat 0} \
        inverse {errors 2 wl_peak_mv 35.25 q_changes_outside_lat 3}]
    measure::combine_halves $halves {checker inverse}
} -result {errors 3 wl_peak_mv 35.25 q_changes_outside_lat 3}

test combine-order {the worse half is found in either order} -body {
    set halves [dict create \
        checker {errors 0 wl_peak_mv 35.25 q_changes_outside_lat 3} \
        inverse {errors 4 wl_peak_mv 20.5 q_changes_outside_lat 0}]
    measure::combine_halves $halves {checker inverse}
} -result {errors 4 wl_peak_mv 35.25 q_changes_outside_lat 3}

test combine-missing {a half without figures fails, never counts as 0} -body {
    measure::combine_halves [dict create checker {errors 0 wl_peak_mv 20 q_changes_outside_lat 0}] \
        {checker inverse}
} -returnCodes error -match glob -result {half inverse has no figures}

test combine-garbled {a half with a figure that is no number fails} -body {
    set halves [dict create \
        checker {errors 0 wl_peak_mv 20 q_changes_outside_lat 0} \
        inverse {errors nan? wl_peak_mv 20 q_changes_outside_lat 0}]
    measure::combine_halves $halves {checker inverse}
} -returnCodes error -match glob -result {half inverse has no number for errors}

# the halves of the 64-word pattern

test halves-cover {the two halves hold exactly the accesses of both passes over all 64 words} -body {
    set words {}
    for {set word 0} {$word < 64} {incr word} { lappend words $word }
    set whole [lmap access [pattern::passes $words] { dict remove $access edge }]
    set halves {}
    foreach half {checker inverse} {
        lappend halves {*}[lmap access [pattern::accesses array64_$half] { dict remove $access edge }]
    }
    list [llength $halves] [expr {$halves eq $whole}]
} -result {256 1}

test halves-data {the checkerboard half writes the checkerboard, the inverse half its inverse} -body {
    set first [lindex [pattern::accesses array64_checker] 1]
    set second [lindex [pattern::accesses array64_inverse] 1]
    list [dict get $first word] [dict get $first data] [dict get $second word] [dict get $second data]
} -result {1 15 1 0}

test halves-preload {the inverse half starts from the checkerboard, the other from its inverse} -body {
    list [dict get [pattern::preload array64_checker] 1] [dict get [pattern::preload array64_inverse] 1] \
        [dict get [pattern::preload array64_inverse] 4]
} -result {0 15 15}

test halves-stop {each half stops four cycles after its 128 accesses} -body {
    list [format %.1f [expr {1e9 * [pattern::stop_time array64_checker]}]] \
        [format %.1f [expr {1e9 * [pattern::stop_time array64_inverse]}]]
} -result {1427.0 1427.0}

test halves-stimulus {each half's stimulus sets the cells to its own preload} -body {
    set result {}
    foreach half {checker inverse} {
        set path [makeFile {} stimulus_$half.inc]
        write_stimulus array64_$half $path
        set handle [open $path r]
        set text [read $handle]
        close $handle
        regexp {\.ic v\(xm\.xarr\.xc_0_1\.q\)=(\S+)} $text -> level
        lappend result $level
        removeFile stimulus_$half.inc
    }
    set result
} -result {0 {{vdd}}}

set failed $::tcltest::numTests(Failed)
cleanupTests

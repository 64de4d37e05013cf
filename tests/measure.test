# Tests of the bench measurement code in benches/lib

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases]

# Builds a waveform dict from piecewise-linear signals given as {t v t v ...},
# on the union of their breakpoints.
proc build {args} {
    set grid {}
    foreach {name points} $args {
        foreach {t v} $points { lappend grid $t }
    }
    set grid [lsort -real -unique $grid]
    set waves [dict create names {} time $grid]
    foreach {name points} $args {
        dict lappend waves names $name
        set values {}
        foreach t $grid {
            set previous_t {}
            set value {}
            foreach {pt pv} $points {
                if {$pt == $t} { set value $pv; break }
                if {$pt > $t} {
                    if {$previous_t eq ""} { set value $pv; break }
                    set value [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
                    break
                }
                set previous_t $pt
                set previous_v $pv
            }
            if {$value eq ""} { set value $previous_v }
            lappend values $value
        }
        dict set waves $name $values
    }
    return $waves
}

# a signal that steps between 0 and vdd with 20 ps edges at the given times
proc steps {vdd start changes {end 1e-6}} {
    set points [list 0 $start]
    set level $start
    foreach t $changes {
        set next [expr {$level > 0 ? 0 : $vdd}]
        lappend points $t $level [expr {$t + 20e-12}] $next
        set level $next
    }
    lappend points $end $level
    return $points
}

set vdd 1.8

# reading

test read-ramp {a ramp is read with its names} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    list [dict get $waves names] [dict get $waves time] [dict get $waves v(a)]
} -result {v(a) {0 1e-9 2e-9} {0 1.8 0}}

test read-whole-plot {repeated time columns are dropped} -body {
    set waves [waves::read [file join $cases whole_plot.txt]]
    list [dict get $waves names] [dict get $waves a] [dict get $waves b]
} -result {{a b} {0 1} {1 0}}

test read-missing {a missing file fails} -body {
    waves::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*is missing}

test read-empty {an empty file fails} -body {
    waves::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no header}

test read-garbled-fields {a short or long line fails} -body {
    waves::read [file join $cases garbled_fields.txt]
} -returnCodes error -match glob -result {*fields*}

test read-garbled-number {a field that is no number fails} -body {
    waves::read [file join $cases garbled_number.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-no-time {a file without a leading time column fails} -body {
    waves::read [file join $cases no_time.txt]
} -returnCodes error -match glob -result {*time column}

test read-backwards {time that goes back fails} -body {
    waves::read [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*back in time}

# edges

test crossing-rise-fall {rise and fall are told apart on a known ramp} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    set rise [waves::crossings $waves v(a) 0.9 rise 0 2e-9]
    set fall [waves::crossings $waves v(a) 0.9 fall 0 2e-9]
    list [format %.4g $rise] [format %.4g $fall]
} -result {5e-10 1.5e-09}

test crossing-none {no crossing in the window is an error for first_crossing} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    waves::first_crossing $waves v(a) 0.9 rise 0.6e-9 2e-9
} -returnCodes error -match glob -result {*does not rise*}

test value-outside {a sample outside the waveform fails} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    waves::value_at $waves v(a) 3e-9
} -returnCodes error -match glob -result {*outside*}

test maximum-window {the peak inside a window, edges interpolated} -body {
    set waves [waves::read [file join $cases ramp.txt]]
    list [format %.4g [waves::maximum $waves v(a) 0 2e-9]] [format %.4g [waves::maximum $waves v(a) 1.5e-9 2e-9]]
} -result {1.8 0.9}

# read access, worst bit in both orders

proc access_waves {delays} {
    # reads of words 0 and 63 at edges 5, 11, 17, 23; Q toggles on each read
    global vdd
    set clock {}
    for {set edge 0} {$edge < 30} {incr edge} {
        set t [pattern::edge_time $edge]
        lappend clock $t [expr {$t + 1e-9}]
    }
    set signals [list v(clk) [steps $vdd 0 $clock]]
    for {set bit 0} {$bit < 4} {incr bit} {
        set changes {}
        foreach edge {11 17 23} {
            lappend changes [expr {[pattern::edge_time $edge] + [lindex $delays $bit]}]
        }
        lappend signals v(q$bit) [steps $vdd 0 $changes]
    }
    return [build {*}$signals]
}

test access-known {the slowest bit sets the access time} -body {
    set waves [access_waves {5e-9 6e-9 7.5e-9 6.5e-9}]
    set t [measure::access_time $waves [pattern::alternate 0 63 4 6] 1.8]
    format %.3f [expr {1e9 * $t}]
} -result 7.500

test access-order {the worst bit is found whichever bit is slow} -body {
    set first [access_waves {7.5e-9 5e-9 5e-9 5e-9}]
    set last [access_waves {5e-9 5e-9 5e-9 7.5e-9}]
    list [format %.3f [expr {1e9 * [measure::access_time $first [pattern::alternate 0 63 4 6] 1.8]}]] \
        [format %.3f [expr {1e9 * [measure::access_time $last [pattern::alternate 0 63 4 6] 1.8]}]]
} -result {7.500 7.500}

test access-stuck {an output that never moves fails} -body {
    set waves [access_waves {5e-9 5e-9 5e-9 20e-9}]
    measure::access_time $waves [pattern::alternate 0 63 4 6] 1.8
} -returnCodes error -match glob -result {*does not either*}

# data errors

proc data_waves {accesses flip} {
    # Q follows each read's data 7 ns after its edge; bit 2 of read number flip is wrong
    global vdd
    set reads [pattern::expected_reads $accesses]
    set signals {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set points [list 0 0]
        set level 0
        set index 0
        foreach access $reads {
            set want [expr {([dict get $access data] >> $bit) & 1}]
            if {$bit == 2 && $index == $flip} { set want [expr {!$want}] }
            set t [expr {[pattern::edge_time [dict get $access edge]] + 7e-9}]
            set value [expr {$want ? $vdd : 0}]
            lappend points $t [expr {$level}] [expr {$t + 20e-12}] $value
            set level $value
            incr index
        }
        lappend points 1e-5 $level
        lappend signals v(q$bit) $points
    }
    return [build {*}$signals]
}

test errors-none {a correct readback has no error} -body {
    set accesses [pattern::accesses rows16]
    measure::errors [data_waves $accesses -1] $accesses 1.8
} -result 0

test errors-one {one wrong bit is one error, early or late in the pattern} -body {
    set accesses [pattern::accesses rows16]
    list [measure::errors [data_waves $accesses 0] $accesses 1.8] \
        [measure::errors [data_waves $accesses 31] $accesses 1.8]
} -result {1 1}

test pattern-rows16 {rows16 reaches every row once and every column} -body {
    set words [pattern::row_words]
    set rows {}
    set columns {}
    foreach word $words {
        lappend rows [expr {$word >> 2}]
        lappend columns [expr {$word & 3}]
    }
    list [llength [lsort -unique $rows]] [lsort -unique $columns]
} -result {16 {0 1 2 3}}

test pattern-checker {the checkerboard alternates along a row and down a column} -body {
    list [pattern::checker 0 0] [pattern::checker 1 0] [pattern::checker 4 0] [pattern::checker 5 0] \
        [pattern::checker 0 1]
} -result {0 15 15 0 15}

# wordline peak and Q outside LAT

test peak-unselected {only rows other than the addressed one count} -body {
    set access [dict create op read word 21 data 0 edge 5]
    set t0 [pattern::edge_time 5]
    set signals {}
    for {set row 0} {$row < 16} {incr row} {
        set level [expr {$row == 5 ? 1.8 : ($row == 9 ? 0.25 : 0.01)}]
        lappend signals v(xm.xarr.wl$row) [list 0 0 [expr {$t0 + 2e-9}] $level [expr {$t0 + 4e-9}] 0 1e-7 0]
    }
    format %.3f [measure::unselected_peak [build {*}$signals] [list $access]]
} -result 0.250

# wordlines for the writes pattern: each row low, with pulses given as {row start end level}
proc wordline_waves {pulses} {
    set signals {}
    for {set row 0} {$row < 16} {incr row} {
        set points {0 0}
        foreach pulse $pulses {
            lassign $pulse pulse_row start end level
            if {$pulse_row != $row} continue
            lappend points $start 0 [expr {$start + 20e-12}] $level [expr {$end - 20e-12}] $level $end 0
        }
        lappend points 1e-7 0
        lappend signals v(xm.xarr.wl$row) $points
    }
    return [build {*}$signals]
}

test peak-run-selected {a row high during its own access does not count} -body {
    set accesses [pattern::accesses writes]
    set waves [wordline_waves [list [list 5 12e-9 17e-9 1.8] [list 10 22e-9 27e-9 1.8]]]
    measure::wordline_peak $waves $accesses 0 1e-7
} -result 0.0

test peak-run-known {a pulse on the last row as the next access starts is counted} -body {
    set accesses [pattern::accesses writes]
    set waves [wordline_waves [list [list 5 12e-9 17e-9 1.8] [list 5 21.1e-9 21.2e-9 0.35] \
        [list 10 22e-9 27e-9 1.8]]]
    format %.3f [measure::wordline_peak $waves $accesses 0 1e-7]
} -result 0.350

test peak-run-idle {every row counts before the first access and after the last} -body {
    set accesses [pattern::accesses writes]
    list [format %.3f [measure::wordline_peak [wordline_waves {{5 2e-9 3e-9 0.2}}] $accesses 0 1e-7]] \
        [format %.3f [measure::wordline_peak [wordline_waves {{10 60e-9 61e-9 0.3}}] $accesses 0 1e-7]] \
        [format %.3f [measure::wordline_peak [wordline_waves {{10 60e-9 61e-9 0.3}}] $accesses 0 50e-9]]
} -result {0.200 0.300 0.000}

test peak-run-order {the higher of two pulses is the peak in either order} -body {
    set accesses [pattern::accesses writes]
    set first [wordline_waves {{5 21.1e-9 21.2e-9 0.4} {0 33e-9 34e-9 0.15}}]
    set second [wordline_waves {{5 21.1e-9 21.2e-9 0.15} {0 33e-9 34e-9 0.4}}]
    list [format %.3f [measure::wordline_peak $first $accesses 0 1e-7]] \
        [format %.3f [measure::wordline_peak $second $accesses 0 1e-7]]
} -result {0.400 0.400}

test peak-run-missing {a wordline missing from the waveform fails} -body {
    set waves [wordline_waves {}]
    dict unset waves v(xm.xarr.wl15)
    measure::wordline_peak $waves [pattern::accesses writes] 0 1e-7
} -returnCodes error -match glob -result {*no vector v(xm.xarr.wl15)}

test q-outside-lat {a change of Q while LAT is low is counted, one inside is not} -body {
    set waves [build v(xm.lat) [steps 1.8 0 {10e-9 12e-9}] \
        v(q0) [steps 1.8 0 {11e-9 20e-9}] v(q1) [steps 1.8 0 {}] v(q2) [steps 1.8 0 {}] v(q3) [steps 1.8 0 {}]]
    measure::changes_outside_lat $waves 1.8
} -result 1

test pattern-writes {back-to-back writes to new rows and columns, each over the inverse data} -body {
    set accesses [pattern::accesses writes]
    set preload [pattern::preload writes]
    lassign $accesses first second
    set word1 [dict get $first word]
    set word2 [dict get $second word]
    set data1 [dict get $first data]
    set data2 [dict get $second data]
    set row1 [expr {$word1 >> 2}]
    set column2 [expr {$word2 & 3}]
    list [lmap access $accesses { dict get $access op }] [lmap access $accesses { dict get $access edge }] \
        [expr {$row1 != $word2 >> 2}] [expr {($word1 & 3) != $column2}] \
        [expr {[dict get $preload $word1] ^ $data1}] [expr {[dict get $preload $word2] ^ $data2}] \
        [expr {[dict get $preload [expr {4 * $row1 + $column2}]] ^ $data2}] \
        [lmap access [pattern::expected_reads $accesses] { list [dict get $access word] [dict get $access data] }]
} -result {{write write read read} {5 10 15 21} 1 1 15 15 15 {{22 9} {41 5}}}

# wake-up

test wake-known {wake-up runs from PD's fall to the last correct bit} -body {
    set waves [build v(pd) [steps 1.8 1.8 {10e-9}] \
        v(q0) [steps 1.8 0 {19e-9}] v(q1) [steps 1.8 0 {20e-9}] v(q2) [steps 1.8 0 {21e-9}] v(q3) [steps 1.8 0 {19.5e-9}]]
    format %.3f [expr {1e9 * [measure::wake_time $waves 15 1.8 0 1e-6]}]
} -result 11.000

test wake-window {a dip of PD before the window is not taken for its fall} -body {
    set waves [build v(pd) {0 1.8 0.01e-9 0.5 0.02e-9 1.8 10e-9 1.8 10.02e-9 0 1e-6 0} \
        v(q0) [steps 1.8 0 {19e-9}] v(q1) [steps 1.8 0 {20e-9}] v(q2) [steps 1.8 0 {21e-9}] v(q3) [steps 1.8 0 {19.5e-9}]]
    list [format %.3f [expr {1e9 * [measure::wake_time $waves 15 1.8 4e-9 1e-6]}]] \
        [format %.3f [expr {1e9 * [measure::wake_time $waves 15 1.8 0 1e-6]}]]
} -result {11.000 21.003}

test wake-wrong-way {a bit that moves the wrong way fails} -body {
    set waves [build v(pd) [steps 1.8 1.8 {10e-9}] \
        v(q0) [steps 1.8 1.8 {19e-9}] v(q1) [steps 1.8 0 {20e-9}] v(q2) [steps 1.8 0 {21e-9}] v(q3) [steps 1.8 0 {19.5e-9}]]
    measure::wake_time $waves 15 1.8 0 1e-6
} -returnCodes error -match glob -result {*never reaches*}

test cells-lost {a cell that differs from its preload at the end is counted} -body {
    set preload [dict create 0 0 5 15]
    set signals {}
    foreach column {0 4 8 12} { lappend signals xm.xarr.xc_0_$column.q [list 0 0 1e-8 0] }
    foreach column {1 5 9} { lappend signals xm.xarr.xc_1_$column.q [list 0 1.8 1e-8 1.8] }
    lappend signals xm.xarr.xc_1_13.q [list 0 1.8 1e-8 0]
    measure::cells_lost [build {*}$signals] $preload 1.8
} -result 1

# cells of words 0 (row 0, column 0) and 5 (row 1, column 1), all low, with some high at the end
proc cell_waves {high} {
    set signals {}
    foreach {row column} {0 0 1 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set node xm.xarr.xc_${row}_[expr {4 * $bit + $column}].q
            set end [expr {$node in $high ? 1.8 : 0}]
            lappend signals $node [list 0 0 1e-8 $end]
        }
    }
    return [build {*}$signals]
}

test cells-changed {a changed cell counts unless its word was written} -body {
    set preload [dict create 0 0 5 0]
    set accesses [list [dict create op write word 5 data 15 edge 5] [dict create op read word 5 data 15 edge 10]]
    set reads [list [dict create op read word 5 data 0 edge 5]]
    set waves [cell_waves {xm.xarr.xc_0_8.q xm.xarr.xc_1_1.q xm.xarr.xc_1_13.q}]
    list [measure::cells_changed $waves $preload $accesses 1.8] [measure::cells_changed $waves $preload $reads 1.8]
} -result {1 3}

test cells-changed-missing {a cell missing from the waveform fails} -body {
    set waves [cell_waves {}]
    dict unset waves xm.xarr.xc_0_12.q
    measure::cells_changed $waves [dict create 0 0 5 0] [list [dict create op write word 5 data 15 edge 5]] 1.8
} -returnCodes error -match glob -result {*no vector v(xm.xarr.xc_0_12.q)}

set failed $::tcltest::numTests(Failed)
cleanupTests

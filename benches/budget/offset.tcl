#!/usr/bin/env tclsh
# Input-referred offset of the sense amplifier over mismatch samples, from the sense bench's logs.
# usage: tclsh benches/budget/offset.tcl FOLDER  (FOLDER holds CORNER/run.log or CORNER_sample_N/run.log)

namespace eval offset {}

# every "name = number" line, as a dict of name to the list of its values in order
proc offset::figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# the first COUNT values of a figure
proc offset::values {figures name count} {
    if {![dict exists $figures $name]} {
        error "no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] < $count} {
        error "$name has [llength $values] values, not $count"
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# The first two 40 mV reads are +40 and -40 mV, each after a full-swing read of the opposite
# data, and their differentials are printed in that order. A margin is I1's move towards the
# correct side, so the signed moves are up and minus down. The offset is the differential
# (BL - BLB) at which I1's input would not move, for a move linear in the differential.
proc offset::sample {figures} {
    set up [values $figures margin_p40_mv 1]
    set down [values $figures margin_m40_mv 1]
    lassign [values $figures dv40_mv 2] plus minus
    set rise $up
    set fall [expr {-$down}]
    if {$rise == $fall} {
        error "equal moves for +40 and -40 mV"
    }
    set offset [expr {($plus - $minus) / 2.0 - ($rise + $fall) * ($plus + $minus) / (2.0 * ($rise - $fall))}]
    set margin [expr {min($up, $down)}]
    return [dict create offset_mv $offset margin_mv $margin]
}

# mean, range and, from two values on, spread (n - 1)
proc offset::stats {values} {
    set n [llength $values]
    if {$n == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set sorted [lsort -real $values]
    set stats [dict create count $n mean $mean least [lindex $sorted 0] greatest [lindex $sorted end]]
    if {$n > 1} {
        set squares 0.0
        foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
        dict set stats sigma [expr {sqrt($squares / ($n - 1))}]
    }
    return $stats
}

# runs in a folder, by corner: a dict of corner to a list of sample dicts
proc offset::corners {folder} {
    set runs [glob -nocomplain -directory $folder -type d *]
    if {[llength $runs] == 0} {
        error "no run folders in $folder"
    }
    set corners [dict create]
    foreach run [lsort -dictionary $runs] {
        regsub {_sample_\d+$} [file tail $run] {} corner
        set log [file join $run run.log]
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[catch {sample [figures $text]} result]} {
            error "$log: $result"
        }
        dict lappend corners $corner $result
    }
    return $corners
}

proc offset::report {corners} {
    set lines {}
    foreach corner [lsort [dict keys $corners]] {
        set offsets {}
        set margins {}
        foreach sample [dict get $corners $corner] {
            lappend offsets [dict get $sample offset_mv]
            lappend margins [dict get $sample margin_mv]
        }
        set offset [stats $offsets]
        set margin [stats $margins]
        lappend lines [format "%s samples = %d" $corner [dict get $offset count]]
        foreach key {mean sigma least greatest} {
            if {![dict exists $offset $key]} continue
            lappend lines [format "%s offset_%s_mv = %.3f" $corner $key [dict get $offset $key]]
        }
        foreach key {mean sigma least} {
            if {![dict exists $margin $key]} continue
            lappend lines [format "%s margin40_%s_mv = %.3f" $corner $key [dict get $margin $key]]
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: offset.tcl FOLDER"
        exit 2
    }
    if {[catch {puts [offset::report [offset::corners [lindex $argv 0]]]} message]} {
        puts stderr "offset.tcl: $message"
        exit 1
    }
}

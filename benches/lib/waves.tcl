# Waveform reading and edge measurements for the bench post-processors

namespace eval waves {
    namespace export read value_at crossings first_crossing maximum
}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: names -> list of vector names, time -> list, and one list per name.
proc waves::read {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set header [string trim [gets $handle]]
    if {$header eq ""} {
        close $handle
        error "waveform file $path has no header"
    }
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        close $handle
        error "waveform file $path does not start with a time column"
    }
    # wrdata of a whole plot repeats the time column before every vector
    set names {}
    set keep {}
    set index 0
    foreach name $header {
        if {$index > 0 && $name ne "time"} {
            lappend names $name
            lappend keep $index
        }
        incr index
    }
    if {[llength $names] == 0} {
        close $handle
        error "waveform file $path holds no vector"
    }
    set time {}
    foreach name $names { set columns($name) {} }
    set count [llength $header]
    set lineNumber 1
    while {[gets $handle line] >= 0} {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count} {
            close $handle
            error "$path line $lineNumber has [llength $line] fields, expected $count"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                close $handle
                error "$path line $lineNumber has a field that is not a number: $field"
            }
        }
        set stamp [lindex $line 0]
        if {[llength $time] > 0 && $stamp < [lindex $time end]} {
            close $handle
            error "$path line $lineNumber goes back in time"
        }
        lappend time $stamp
        foreach name $names index $keep {
            lappend columns($name) [lindex $line $index]
        }
    }
    close $handle
    if {[llength $time] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    set result [dict create names $names time $time]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

proc waves::column {waves name} {
    if {![dict exists $waves $name] || $name in {names time}} {
        error "waveform has no vector $name"
    }
    return [dict get $waves $name]
}

# index of the last point at or before t (binary search)
proc waves::index_before {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$t <= [lindex $time 0]} { return 0 }
    if {$t >= [lindex $time $high]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc waves::value_at {waves name t} {
    set time [dict get $waves time]
    set values [column $waves $name]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t lies outside the waveform"
    }
    set i [index_before $time $t]
    if {$i >= [llength $time] - 1} { return [lindex $values end] }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which a vector crosses level between t0 and t1.
# direction is rise, fall or either.
proc waves::crossings {waves name level direction t0 t1} {
    if {$direction ni {rise fall either}} {
        error "direction must be rise, fall or either, not $direction"
    }
    set time [dict get $waves time]
    set values [column $waves $name]
    set result {}
    set start [index_before $time $t0]
    set last [expr {[llength $time] - 1}]
    for {set i $start} {$i < $last} {incr i} {
        set ta [lindex $time $i]
        if {$ta > $t1} break
        set tb [lindex $time [expr {$i + 1}]]
        set va [expr {[lindex $values $i] - $level}]
        set vb [expr {[lindex $values [expr {$i + 1}]] - $level}]
        set rising [expr {$va < 0 && $vb >= 0}]
        set falling [expr {$va >= 0 && $vb < 0}]
        if {!($rising || $falling)} continue
        if {$direction eq "rise" && !$rising} continue
        if {$direction eq "fall" && !$falling} continue
        set tc [expr {$ta + ($tb - $ta) * (-$va) / ($vb - $va)}]
        if {$tc >= $t0 && $tc <= $t1} {
            lappend result $tc
        }
    }
    return $result
}

# First crossing, or an error when there is none
proc waves::first_crossing {waves name level direction t0 t1} {
    set found [crossings $waves $name $level $direction $t0 $t1]
    if {[llength $found] == 0} {
        error "$name does not $direction through $level between $t0 and $t1"
    }
    return [lindex $found 0]
}

proc waves::maximum {waves name t0 t1} {
    set time [dict get $waves time]
    set values [column $waves $name]
    set best [value_at $waves $name $t0]
    set end [value_at $waves $name $t1]
    if {$end > $best} { set best $end }
    set i [expr {[index_before $time $t0] + 1}]
    set last [llength $time]
    for {} {$i < $last} {incr i} {
        if {[lindex $time $i] > $t1} break
        set value [lindex $values $i]
        if {$value > $best} { set best $value }
    }
    return $best
}

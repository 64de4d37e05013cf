# Figures that the whole-macro benches take from their waveforms

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] pattern.tcl]

namespace eval measure {}

proc measure::bit {waves bit t vdd} {
    return [expr {[waves::value_at $waves "v(q$bit)" $t] > $vdd / 2}]
}

# wrong bits over every read of the pattern
proc measure::errors {waves accesses vdd} {
    set errors 0
    foreach access [pattern::expected_reads $accesses] {
        set t [pattern::sample_time $access]
        set data [dict get $access data]
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[bit $waves $bit $t $vdd] != (($data >> $bit) & 1)} {
                incr errors
            }
        }
    }
    return $errors
}

# highest level of any wordline other than the addressed row during each access
proc measure::unselected_peak {waves accesses} {
    set peak 0.0
    foreach access $accesses {
        set row [expr {[dict get $access word] >> 2}]
        set start [pattern::edge_time [dict get $access edge]]
        set steps [dict get $pattern::steps [dict get $access op]]
        set stop [pattern::edge_time [expr {[dict get $access edge] + $steps}]]
        for {set other 0} {$other < 16} {incr other} {
            if {$other == $row} continue
            set level [waves::maximum $waves "v(xm.xarr.wl$other)" $start $stop]
            if {$level > $peak} { set peak $level }
        }
    }
    return $peak
}

# Highest level of any wordline between t0 and t1, leaving out each row only
# while an access to it runs. Between accesses every row counts.
proc measure::wordline_peak {waves accesses t0 t1} {
    set peak 0.0
    for {set row 0} {$row < 16} {incr row} {
        set name "v(xm.xarr.wl$row)"
        set from $t0
        foreach access $accesses {
            if {([dict get $access word] >> 2) != $row} continue
            set start [pattern::edge_time [dict get $access edge]]
            set steps [dict get $pattern::steps [dict get $access op]]
            set stop [pattern::edge_time [expr {[dict get $access edge] + $steps}]]
            set until [expr {min($start, $t1)}]
            if {$until > $from} {
                set peak [expr {max($peak, [waves::maximum $waves $name $from $until])}]
            }
            set from [expr {max($from, $stop)}]
        }
        if {$t1 > $from} {
            set peak [expr {max($peak, [waves::maximum $waves $name $from $t1])}]
        }
    }
    return $peak
}

# Changes of Q while LAT is low. A crossing within settle after LAT's fall
# still belongs to the latch's output inverter and is not counted.
proc measure::changes_outside_lat {waves vdd {settle 300e-12}} {
    set time [dict get $waves time]
    set t0 [lindex $time 0]
    set t1 [lindex $time end]
    set level [expr {$vdd / 2}]
    set count 0
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach t [waves::crossings $waves "v(q$bit)" $level either $t0 $t1] {
            set earlier [expr {max($t0, $t - $settle)}]
            if {[waves::value_at $waves "v(xm.lat)" $t] < $level
                && [waves::value_at $waves "v(xm.lat)" $earlier] < $level} {
                incr count
            }
        }
    }
    return $count
}

# Read access: from the CLK edge that takes the read to Q at 50%, worst bit.
# Only reads whose data differ from the previous read count, so every bit moves.
proc measure::access_time {waves accesses vdd} {
    set level [expr {$vdd / 2}]
    set worst {}
    set previous {}
    foreach access $accesses {
        set word [dict get $access word]
        set nominal [pattern::edge_time [dict get $access edge]]
        set window_end [pattern::edge_time [expr {[dict get $access edge] + 6}]]
        set edge [waves::first_crossing $waves "v(clk)" $level rise \
            [expr {$nominal - 0.5e-9}] [expr {$nominal + 0.9e-9}]]
        if {$previous ne "" && $previous != $word} {
            for {set bit 0} {$bit < 4} {incr bit} {
                set q [waves::first_crossing $waves "v(q$bit)" $level either $edge $window_end]
                set delay [expr {$q - $edge}]
                if {$worst eq "" || $delay > $worst} { set worst $delay }
            }
        }
        set previous $word
    }
    if {$worst eq ""} {
        error "no read changed the output"
    }
    return $worst
}

# Wake-up: from PD's fall to the moment the last bit of the first read reaches
# its correct level. expected is the word's data.
proc measure::wake_time {waves expected vdd t0 t1} {
    set level [expr {$vdd / 2}]
    set release [waves::first_crossing $waves "v(pd)" $level fall $t0 $t1]
    set done $release
    for {set bit 0} {$bit < 4} {incr bit} {
        set want [expr {($expected >> $bit) & 1}]
        set direction [expr {$want ? "rise" : "fall"}]
        set crossings [waves::crossings $waves "v(q$bit)" $level $direction $release $t1]
        if {[llength $crossings] == 0} {
            error "bit $bit never reaches $want after PD falls"
        }
        set t [lindex $crossings 0]
        if {$t > $done} { set done $t }
    }
    return [expr {$done - $release}]
}

# Cells whose state at the end differs from the preload. The cell file is a
# whole plot written by wrdata, so names come with or without v().
proc measure::cells_lost {waves preload vdd} {
    set end [lindex [dict get $waves time] end]
    set lost 0
    dict for {word data} $preload {
        set row [expr {$word >> 2}]
        set column [expr {$word & 3}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set node "xm.xarr.xc_${row}_[expr {4 * $bit + $column}].q"
            if {[dict exists $waves $node]} {
                set name $node
            } else {
                set name "v($node)"
            }
            set stored [expr {[waves::value_at $waves $name $end] > $vdd / 2}]
            if {$stored != (($data >> $bit) & 1)} {
                incr lost
            }
        }
    }
    return $lost
}

# Cells that differ from the preload at the end, other than those of the
# written words, which the reads check
proc measure::cells_changed {waves preload accesses vdd} {
    foreach access $accesses {
        if {[dict get $access op] eq "write"} {
            set preload [dict remove $preload [dict get $access word]]
        }
    }
    return [cells_lost $waves $preload $vdd]
}

# wrong bits of Q at the end of a run
proc measure::final_errors {waves expected vdd} {
    set end [lindex [dict get $waves time] end]
    set errors 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[bit $waves $bit $end $vdd] != (($expected >> $bit) & 1)} {
            incr errors
        }
    }
    return $errors
}

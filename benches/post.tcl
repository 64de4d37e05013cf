#!/usr/bin/env tclsh
# Prints a whole-macro bench's figures from the waveforms its deck wrote.
# usage: tclsh benches/post.tcl BENCH  (in $SIGNOFF_DIR, or with a waveform path as second argument)

source [file join [file dirname [info script]] lib measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {bench path} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set vdd $::env(SIGNOFF_VDD)
    set waves [waves::read $path]
    switch -- $bench {
        array64 - rows16 {
            set accesses [pattern::accesses $bench]
            figure errors [measure::errors $waves $accesses $vdd]
            figure wl_peak_mv [expr {1e3 * [measure::unselected_peak $waves $accesses]}]
            figure q_changes_outside_lat [measure::changes_outside_lat $waves $vdd]
        }
        access {
            set accesses [pattern::accesses $bench]
            figure t_access_ns [expr {1e9 * [measure::access_time $waves $accesses $vdd]}]
        }
        wakeup {
            set preload [pattern::preload $bench]
            set expected [dict get $preload 21]
            set directory [file dirname $path]
            set worst 0
            set lost 0
            foreach case {edge mid reset} {
                set waves [waves::read [file join $directory wake_$case.txt]]
                set cells [waves::read [file join $directory cells_$case.txt]]
                set end [lindex [dict get $waves time] end]
                incr lost [measure::cells_lost $cells $preload $vdd]
                if {$case eq "reset"} {
                    figure wake_reset_errors [measure::final_errors $waves $expected $vdd]
                    continue
                }
                # The runs start with uic, so the input buffers' outputs move during the first
                # 0.1 ns. PD's fall is looked for only after reset is released at 4 ns.
                set wake [measure::wake_time $waves $expected $vdd 4e-9 $end]
                figure t_wake_${case}_ns [expr {1e9 * $wake}]
                if {$wake > $worst} { set worst $wake }
            }
            figure t_wake_ns [expr {1e9 * $worst}]
            figure cells_lost $lost
        }
        writes {
            set accesses [pattern::accesses $bench]
            set end [lindex [dict get $waves time] end]
            set cells [waves::read [file join [file dirname $path] cells.txt]]
            figure errors [measure::errors $waves $accesses $vdd]
            # Under uic every wordline lifts by 70 to 80 mV in the first 0.6 ns while the decoder
            # settles from 0 V, so the peak is taken only after reset is released.
            set peak [measure::wordline_peak $waves $accesses $pattern::reset_release $end]
            figure wl_peak_mv [expr {1e3 * $peak}]
            figure cells_changed [measure::cells_changed $cells [pattern::preload $bench] $accesses $vdd]
        }
        resetread {
            set cells [waves::read $path]
            figure cells_lost [measure::cells_lost $cells [pattern::preload $bench] $vdd]
        }
        default {
            error "no post-processing for bench $bench"
        }
    }
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: post.tcl BENCH ?WAVEFORMS?"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set path [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) [expr {$bench eq "wakeup" ? "wake_edge.txt" : "waves.txt"}]]
} else {
    puts stderr "no waveform file: give one or set SIGNOFF_DIR"
    exit 2
}
if {[catch {main $bench $path} message]} {
    puts stderr "post.tcl $bench: $message"
    exit 1
}

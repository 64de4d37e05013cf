# Checks of the ngspice runs that a command bench starts itself

namespace eval runs {}

# Lines of an ngspice log that void its run
proc runs::check_log {path} {
    if {![file exists $path]} {
        error "run log $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "run log $path is empty"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted} $line]} {
            error "$path: [string trim $line]"
        }
    }
}

# A transient cut short still writes its waveforms, so their end is checked
# against the stop time, to a picosecond.
proc runs::check_end {waves t_stop} {
    set end [lindex [dict get $waves time] end]
    if {$end < $t_stop - 1e-12} {
        error "waveforms end at $end s, before the stop time $t_stop s"
    }
}

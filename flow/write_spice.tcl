#!/usr/bin/env tclsh
# Gate netlist of pecsel_ctrl to a SPICE subcircuit of kit cells
#
# usage: tclsh flow/write_spice.tcl ?netlist.v? ?output.sp?

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [expr {$argc > 0 ? [lindex $argv 0] : "$root/build/ctrl/pecsel_ctrl.v"}]
set output [expr {$argc > 1 ? [lindex $argv 1] : "$root/build/ctrl/pecsel_ctrl.sp"}]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set ports {CLK RST_N PD CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PRE PHI1 PHI2 SAEN WEN SEL0 SEL1 SEL2 SEL3
  WLEN RA0 RA1 RA2 RA3 DIN0 DIN1 DIN2 DIN3 LAT SLEEP CLAMP BUSY}
set supplies {VPWR VDDL VPB VDDL VGND VSS VNB VSS}

proc fail {message} {
  puts stderr "write_spice: $message"
  exit 1
}

proc slurp {path} {
  if {[catch {open $path} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  return $text
}

# pin order of every kit cell
set text [string map {"\n+" " "} [slurp $kit]]
foreach line [split $text "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set order([string tolower $cell]) $pins
  }
}

# Verilog names to SPICE nodes: a port bit A[5] becomes A5, an internal net n plus its name in letters,
# digits and _
proc node {name} {
  set name [string trim $name]
  if {[regexp {^1'[bh]0$} $name]} { return VSS }
  if {[regexp {^1'[bh]1$} $name]} { return VDDL }
  set name [string trimleft $name "\\"]
  if {$name in $::ports} { return $name }
  if {[regexp {^([A-Za-z]\w*)\[(\d+)\]$} $name -> base bit] && "$base$bit" in $::ports} {
    return $base$bit
  }
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return n$name
}

# aliases from assign statements and tie cells
proc find {node} {
  while {[info exists ::alias($node)]} { set node $::alias($node) }
  return $node
}

proc join_nodes {a b} {
  set a [find $a]
  set b [find $b]
  if {$a eq $b} return
  set fixed [concat $::ports VDDL VSS]
  if {$a in $fixed && $b in $fixed} { fail "$a and $b are the same net; a buffer must separate them" }
  if {$a in $fixed} { set ::alias($b) $a } else { set ::alias($a) $b }
}

set verilog [slurp $netlist]
regsub -all {/\*.*?\*/} $verilog "" verilog
regsub -all {//[^\n]*} $verilog "" verilog
regsub -all {\\(\S+)\s} $verilog {\1 } verilog

if {![regexp {module\s+pecsel_ctrl\s*\(([^)]*)\)\s*;(.*)endmodule} $verilog -> header body]} {
  fail "no module pecsel_ctrl in $netlist"
}

# ports of the netlist, expanded bit by bit
set found {}
foreach {- direction range name} [regexp -all -inline {(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;} $body] {
  if {$range eq ""} {
    lappend found $name
  } else {
    regexp {\[(\d+):(\d+)\]} $range -> high low
    for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} { lappend found $name$bit }
  }
}
if {[lsort $found] ne [lsort $ports]} { fail "ports of $netlist differ from pecsel_ctrl's: $found" }

set statements [split $body ";"]
set instances {}
foreach statement $statements {
  set statement [string trim $statement]
  if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
    if {[string match "*\{*" $left] || [string match "*\{*" $right]} { fail "cannot read '$statement'" }
    join_nodes [node $left] [node $right]
  } elseif {[regexp {^(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
    lappend instances [list $cell $name $connections]
  } elseif {[regexp {^(sky130\w*|[a-z]\w*_\w+)\s+\S+\s*\(} $statement]} {
    fail "not a kit cell: '[string range $statement 0 60]'"
  }
}

# Fill and tap cells carry no signal. A tie cell's outputs are tied to the rails directly.
set cells {}
foreach instance $instances {
  lassign $instance cell name connections
  if {[regexp {__(fill|tapvpwrvgnd|tap)_} $cell]} continue
  set pins [dict create]
  foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $connections] {
    dict set pins $pin $net
  }
  if {[regexp {__conb_} $cell]} {
    if {[dict exists $pins HI] && [dict get $pins HI] ne ""} { join_nodes [node [dict get $pins HI]] VDDL }
    if {[dict exists $pins LO] && [dict get $pins LO] ne ""} { join_nodes [node [dict get $pins LO]] VSS }
    continue
  }
  lappend cells [list $cell $name $pins]
}

set lines [list "* pecsel_ctrl, kit cells from [file tail $netlist]" ".subckt pecsel_ctrl [join $ports] VDDL VSS"]
foreach item $cells {
  lassign $item cell name pins
  set key [string tolower $cell]
  if {![info exists order($key)]} { fail "$cell is not in the kit's SPICE" }
  set nodes {}
  foreach pin $order($key) {
    if {[dict exists $supplies $pin]} {
      lappend nodes [dict get $supplies $pin]
    } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
      lappend nodes [find [node [dict get $pins $pin]]]
    } elseif {[regexp {^(Q|Q_N|X|Y|COUT|SUM|HI|LO)$} $pin]} {
      lappend nodes [node "nc_${name}_$pin"]
    } else {
      fail "input $pin of $name ($cell) is not connected"
    }
  }
  regsub -all {[^A-Za-z0-9_]} $name _ label
  lappend lines "X$label [join $nodes] $cell"
}
lappend lines ".ends pecsel_ctrl"

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "write_spice: [llength $cells] cells to $output"

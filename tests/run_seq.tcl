#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_seq.tcl  sequencer testbench on RTL and netlist
# ---------------------------------------------------------------------------
# Usage: tclsh tests/run_seq.tcl ?rtl? ?gate?
# The gate run needs build/syn/refbuf_seq.v from syn/refbuf_seq.tcl.

set root  [file normalize [file join [file dirname [info script]] ..]]
set out   [file join $root build seq]
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set views [expr {[llength $argv] ? $argv : {rtl gate}}]

set sources [dict create \
  rtl  [list [file join $root rtl refbuf_seq.sv]] \
  gate [list [file join $root build syn refbuf_seq.v] \
             [file join $cells sg13g2_stdcell.v] \
             [file join $cells sg13g2_udp.v]]]

file mkdir $out

foreach view $views {
  if {![dict exists $sources $view]} {
    puts stderr "unknown view $view"
    exit 2
  }
  foreach path [dict get $sources $view] {
    if {![file exists $path]} {
      puts stderr "$view: missing $path"
      exit 1
    }
  }

  # compile
  # The kit's cell models hold specify paths that Icarus declines with a
  # warning, so its messages go to a file and only the exit status counts.
  set image    [file join $out $view.vvp]
  set messages [file join $out $view.iverilog.log]
  file delete $image
  set testbench [file join $root tests refbuf_seq_tb.sv]
  if {[catch {exec iverilog -g2012 -o $image $testbench {*}[dict get $sources $view] 2> $messages >@ stdout}]} {
    set channel [open $messages r]
    puts stderr "$view: iverilog failed\n[read $channel]"
    close $channel
    exit 1
  }

  # simulate
  if {[catch {exec vvp -n $image} log]} {
    puts stderr "$view: vvp failed\n$log"
    exit 1
  }
  set figures 0
  foreach line [split $log "\n"] {
    if {[regexp {^(failures|wake_cases|unknown_outputs) = \d+$} $line]} {
      puts $line
      incr figures
    } elseif {[string match "FAIL *" $line]} {
      puts "$view: $line"
    }
  }
  if {$figures != 3} {
    puts stderr "$view: testbench printed $figures of 3 figures\n$log"
    exit 1
  }
}

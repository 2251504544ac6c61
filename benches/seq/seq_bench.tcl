#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# seq_bench.tcl  sequencer with core model at both supply extremes
# ---------------------------------------------------------------------------
# Usage: tclsh benches/seq/seq_bench.tcl

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set top     refbuf_seq_model_tb
set model   [file join $root model refbuf_core_model.sv]
set sources [list $model \
                  [file join $root rtl refbuf_seq.sv] \
                  [file join $root benches seq refbuf_seq_model_tb.sv]]
set figures {failures wake_cases unknown_outputs}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set out $::env(SIGNOFF_DIR)
} else {
  set out [file join $root build seq_model]
}

# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------
# Each set comes from the model bench at its corner. VDDD is no parameter,
# because the logic supply changes only gate delays, which the flow's slow
# and fast timing covers.
set sets [list \
  tt         1.20  [file join $root model params tt.params] \
  slow_cold  1.08  [file join $root model params slow_cold.params] \
  fast_hot   1.32  [file join $root model params fast_hot.params]]

proc stop {message} {
  puts stderr "seq: $message"
  exit 1
}

proc read_text {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc is_number {value} {
  if {![string is double -strict $value]} {
    return 0
  }
  return [expr {$value == $value && abs($value) < 1e30}]
}

# The model's parameters and their defaults, in declaration order.
proc model_defaults {path} {
  set defaults [dict create]
  set pattern {parameter\s+real\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)}
  foreach {match name value} [regexp -all -inline $pattern [read_text $path]] {
    if {![is_number $value]} {
      stop "$path: default of $name is no number ($value)"
    }
    dict set defaults $name $value
  }
  if {[dict size $defaults] == 0} {
    stop "$path: no real parameter found"
  }
  return $defaults
}

# A set file holds comment lines and NAME VALUE lines.
proc read_set {path defaults} {
  if {![file isfile $path]} {
    stop "missing parameter set $path"
  }
  set values [dict create]
  set number 0
  foreach line [split [read_text $path] "\n"] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> name value]} {
      stop "$path:$number: not a NAME VALUE line: $line"
    }
    if {![dict exists $defaults $name]} {
      stop "$path:$number: $name is no parameter of the model"
    }
    if {![is_number $value]} {
      stop "$path:$number: value of $name is no number ($value)"
    }
    if {[dict exists $values $name]} {
      stop "$path:$number: $name is given twice"
    }
    dict set values $name $value
  }
  if {[dict size $values] == 0} {
    stop "$path: no parameter given"
  }

  # A set written before a parameter was added must not fall back on the
  # model's default for it. STEP_NS is the model's own time step.
  foreach name [dict keys $defaults] {
    if {$name ne "STEP_NS" && ![dict exists $values $name]} {
      stop "$path: no value for $name"
    }
  }
  return $values
}

# ---------------------------------------------------------------------------
# Checks before any run
# ---------------------------------------------------------------------------
foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    stop "$tool not found on PATH"
  }
}
foreach path $sources {
  if {![file isfile $path]} {
    stop "missing $path"
  }
}

# Every set file is read before the first run, so that a missing or garbled
# one stops the bench at once.
set defaults [model_defaults $model]
set runs {}
foreach {name vdda path} $sets {
  set values $defaults
  if {$path ne ""} {
    set values [dict merge $defaults [read_set $path $defaults]]
  }
  lappend runs $name $vdda $values
}

file mkdir $out

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
foreach key $figures {
  set total($key) 0
}

foreach {name vdda values} $runs {

  # compile
  set image    [file join $out $name.vvp]
  set messages [file join $out $name.iverilog.log]
  set flags    [list -P$top.VDDA=$vdda]
  dict for {parameter value} $values {
    lappend flags -P$top.$parameter=$value
  }
  file delete $image
  if {[catch {exec iverilog -g2012 -s $top -o $image {*}$flags {*}$sources \
                   > $messages 2>@1}]} {
    stop "$name: iverilog failed\n[read_text $messages]"
  }

  # simulate
  set logfile [file join $out $name.log]
  set status  [catch {exec vvp -n $image 2>@1} log]
  set channel [open $logfile w]
  puts $channel $log
  close $channel
  if {$status} {
    stop "$name: vvp failed, see $logfile\n$log"
  }

  # figures
  set found [dict create]
  foreach line [split $log "\n"] {
    set line [string trimright $line]
    # FAIL lines go to stderr, so that only the sums read as figures.
    if {[string match "FAIL *" $line]} {
      puts stderr "$name: $line"
    } elseif {[regexp {^([a-z_]+)\s*=} $line -> key] && $key in $figures} {
      if {![regexp {^[a-z_]+ = (\d+)$} $line -> value]} {
        stop "$name: cannot parse figure line: $line"
      }
      if {[dict exists $found $key]} {
        stop "$name: $key printed twice"
      }
      dict set found $key $value
    }
  }
  foreach key $figures {
    if {![dict exists $found $key]} {
      stop "$name: testbench printed no $key, see $logfile"
    }
    incr total($key) [dict get $found $key]
  }
  puts [format "%-10s VDDA %s V: %d failures, %d wake cases, %d unknown outputs" \
            $name $vdda [dict get $found failures] [dict get $found wake_cases] \
            [dict get $found unknown_outputs]]
}

foreach key $figures {
  puts "$key = $total($key)"
}

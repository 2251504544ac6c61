# ---------------------------------------------------------------------------
# edges.tcl  sequencer output edges against the RTL's clock cycles
# ---------------------------------------------------------------------------
namespace eval edges {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # An input edge this close to a rising clock edge may be taken on
    # either side of it, because the flops sample through their setup and
    # hold window and the measured level is only an estimate of their trip
    # point.
    variable window 3e-9

    # Longest clock to output delay of a sequencer flop. An output edge any
    # later after a clock edge came with the clock steady. Clock edges in the
    # last delay of the run are not compared.
    variable delay 10e-9

    # Cap on the input edges that may fall either side of a clock edge.
    variable most_open 4

    variable inputs  {clk v(clk) rst_n v(rst_n) en v(en) bias_ok v(xdut.bias_ok)}
    variable outputs {en_a v(xdut.en_a) fast_a v(xdut.fast_a) ready v(ready)}
    variable codes   {clk 0 rst_n 1 en 2 bias_ok 3}
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
# Raises an error unless every edge of en_a, fast_a and READY falls on the
# clock cycle that the RTL gives for the measured inputs. Returns the number
# of output edges compared. folder takes the compiled testbench and the
# stimulus files.
proc edges::check {table params folder} {
    variable inputs
    variable outputs
    variable window
    variable delay
    variable most_open

    set times [measure::column $table time]
    set vddd  [measure::param $params vddd]
    set wake_cycles [measure::wake_cycles $params]
    set level [expr {0.5 * $vddd}]
    set end   [lindex $times end]

    # measured inputs and rising clock edges
    set events {}
    set initial [dict create]
    set clock {}
    foreach {name column} $inputs {
        set values [measure::column $table $column]
        dict set initial $name [expr {[lindex $values 0] >= $level}]
        foreach crossing [measure::crossings $times $values $level] {
            lassign $crossing time rising
            lappend events [list $time $name $rising]
            if {$name eq "clk" && $rising} {
                lappend clock $time
            }
        }
    }
    if {![llength $clock]} {
        error "CLK never rises"
    }

    # measured outputs, each edge on the clock edge before it
    set observed [dict create]
    foreach {name column} $outputs {
        set values [measure::column $table $column]
        if {[lindex $values 0] >= $level} {
            error "$name starts high"
        }
        dict set observed $name {}
        foreach crossing [measure::crossings $times $values $level] {
            lassign $crossing time rising
            set edge [edge_before $clock $time]
            if {$edge < 0 || $time - [lindex $clock $edge] > $delay} {
                error [format "%s %s at %.4f us with the clock steady" \
                    $name [expr {$rising ? "rises" : "falls"}] [expr {$time * 1e6}]]
            }
            if {[lindex $clock $edge] <= $end - $delay} {
                dict lappend observed $name [list $rising $edge]
            }
        }
    }

    # input edges that may be taken on either clock edge
    set open {}
    for {set index 0} {$index < [llength $events]} {incr index} {
        lassign [lindex $events $index] time name
        if {$name eq "clk"} continue
        foreach edge $clock {
            if {abs($time - $edge) <= $window} {
                lappend open [list $index $edge]
                break
            }
        }
    }
    if {[llength $open] > $most_open} {
        error "[llength $open] input edges lie within [expr {$window * 1e9}] ns of a clock edge"
    }

    # every reading of the open edges, until one matches
    set image [compile $folder]
    set first_miss {}
    for {set choice 0} {$choice < (1 << [llength $open])} {incr choice} {
        set shifted $events
        set bit 0
        foreach entry $open {
            lassign $entry index edge
            set time [lindex $shifted $index 0]
            if {($choice >> $bit) & 1} {
                set time [expr {max($time, $edge + 1e-9)}]
            } else {
                set time [expr {min($time, $edge - 1e-9)}]
            }
            lset shifted $index 0 $time
            incr bit
        }
        set stimulus [file join $folder edges_$choice.stim]
        write_stimulus $stimulus $initial $shifted
        set expected [expected $image $stimulus $wake_cycles $clock [expr {$end - $delay}]]
        set miss [compare $observed $expected $clock]
        if {$miss eq ""} {
            set count 0
            dict for {name edges} $observed {
                incr count [llength $edges]
            }
            return $count
        }
        if {$first_miss eq ""} {
            set first_miss $miss
        }
    }
    error $first_miss
}

# Index of the last clock edge at or before time, or -1.
proc edges::edge_before {clock time} {
    set found -1
    foreach edge $clock {
        if {$edge > $time} break
        incr found
    }
    return $found
}

# ---------------------------------------------------------------------------
# RTL
# ---------------------------------------------------------------------------
proc edges::compile {folder} {
    variable root
    if {[catch {exec which iverilog vvp}]} {
        error "iverilog or vvp is not installed"
    }
    set image [file join $folder edges.vvp]
    file delete $image
    set sources [list [file join $root scripts edges_tb.sv] [file join $root rtl refbuf_seq.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources} message]} {
        error "iverilog: $message"
    }
    return $image
}

# Stimulus lines: time in ps, input code, level. Initial levels at 1 ps.
proc edges::write_stimulus {path initial events} {
    variable codes
    set lines {}
    dict for {name high} $initial {
        lappend lines [list 1 [dict get $codes $name] $high]
    }
    foreach event $events {
        lassign $event time name rising
        lappend lines [list [expr {max(2, round($time * 1e12))}] [dict get $codes $name] $rising]
    }
    set lines [lsort -integer -index 0 $lines]
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join $line " "]
    }
    close $channel
}

# Output edges of the RTL as name -> list of {rising edge_index}, up to the
# time last. The first change of each output, out of the unknown state, must
# be to 0.
proc edges::expected {image stimulus wake_cycles clock last} {
    if {[catch {exec vvp -n $image +stimulus=$stimulus +wake_cycles=$wake_cycles} log]} {
        error "vvp: $log"
    }
    set result [dict create en_a {} fast_a {} ready {}]
    set known {}
    set finished 0
    foreach line [split $log "\n"] {
        if {[regexp {^error} $line]} {
            error "RTL testbench: $line"
        }
        if {[regexp {^(\d+) end$} $line]} {
            set finished 1
            continue
        }
        if {![regexp {^(\d+) (en_a|fast_a|ready) (\S+)$} $line -> picoseconds name value]} {
            continue
        }
        if {$value ni {0 1}} {
            error "RTL $name is $value at $picoseconds ps"
        }
        if {$name ni $known} {
            if {$value != 0} {
                error "RTL $name leaves reset at $value"
            }
            lappend known $name
            continue
        }
        set edge -1
        set index 0
        foreach time $clock {
            if {abs(round($time * 1e12) - $picoseconds) <= 1} {
                set edge $index
                break
            }
            incr index
        }
        if {$edge < 0} {
            error "RTL $name changes off a clock edge at $picoseconds ps"
        }
        if {[lindex $clock $edge] <= $last} {
            dict lappend result $name [list $value $edge]
        }
    }
    if {!$finished} {
        error "RTL testbench stopped early"
    }
    return $result
}

# First difference between measured and RTL edges, or "".
proc edges::compare {observed expected clock} {
    foreach name {en_a fast_a ready} {
        set measured [dict get $observed $name]
        set model    [dict get $expected $name]
        set count [expr {max([llength $measured], [llength $model])}]
        for {set index 0} {$index < $count} {incr index} {
            set left  [lindex $measured $index]
            set right [lindex $model $index]
            if {$left eq $right} continue
            return [format "%s edge %d: measured %s, RTL %s" $name [expr {$index + 1}] \
                [describe $left $clock] [describe $right $clock]]
        }
    }
    return ""
}

proc edges::describe {edge clock} {
    if {$edge eq ""} {
        return "missing"
    }
    lassign $edge rising index
    format "%s at the clock edge of %.2f us" [expr {$rising ? "rises" : "falls"}] \
        [expr {[lindex $clock $index] * 1e6}]
}

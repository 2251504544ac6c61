# ---------------------------------------------------------------------------
# core_ready.tcl  READY of a core wake-up from the RTL
# ---------------------------------------------------------------------------
namespace eval core_ready {
    # core deck column -> the whole-macro deck's name for the same net
    variable aliases {v(bias_ok) v(xdut.bias_ok) v(en_a) v(xdut.en_a) v(fast_a) v(xdut.fast_a)}

    # sequencer inputs as edges::inputs names them, in the core deck's columns
    variable inputs {clk v(clk) rst_n v(rst_n) en v(en) bias_ok v(bias_ok)}
}

# ---------------------------------------------------------------------------
# READY rise
# ---------------------------------------------------------------------------
# Replays the measured CLK, RST_N, EN and bias_ok edges through the RTL and
# returns the clock edge on which READY rises, plus ready_delay. An input
# edge within edges::window of a clock edge may be taken on either side of
# it. Every reading is run and the earliest READY is kept, because an early
# READY is the one that can beat settling.
proc core_ready::ready_time {table params folder} {
    variable inputs
    set times [measure::column $table time]
    set vddd  [measure::param $params vddd]
    set delay [measure::param $params ready_delay]
    set wake_cycles [measure::wake_cycles $params]
    set level [expr {0.5 * $vddd}]
    set end   [lindex $times end]
    if {$delay < 0 || $delay > $edges::delay} {
        error "ready_delay $delay s is outside 0 to $edges::delay s"
    }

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

    # input edges that may be taken on either clock edge
    set open {}
    for {set index 0} {$index < [llength $events]} {incr index} {
        lassign [lindex $events $index] time name
        if {$name eq "clk"} continue
        foreach edge $clock {
            if {abs($time - $edge) <= $edges::window} {
                lappend open [list $index $edge]
                break
            }
        }
    }
    if {[llength $open] > $edges::most_open} {
        error "[llength $open] input edges lie within [expr {$edges::window * 1e9}] ns of a clock edge"
    }

    set image [edges::compile $folder]
    set readings {}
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
        set stimulus [file join $folder ready_$choice.stim]
        edges::write_stimulus $stimulus $initial $shifted
        set expected [edges::expected $image $stimulus $wake_cycles $clock $end]
        set ready [dict get $expected ready]
        if {![llength $ready]} {
            error "the RTL does not raise READY before the end of the run"
        }
        if {[llength $ready] > 1 || [lindex $ready 0 0] != 1} {
            error "the RTL's READY does not rise once and stay high"
        }
        lappend readings [lindex $ready 0 1]
    }
    return [expr {[lindex $clock [earliest $readings]] + $delay}]
}

# Lowest clock edge index of the readings.
proc core_ready::earliest {readings} {
    if {![llength $readings]} {
        error "no reading of the inputs"
    }
    return [tcl::mathfunc::min {*}$readings]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
# READY as a column on the table's own time points: a ramp from 0 to vddd
# that crosses vddd/2 at time ready and is as wide as two of the table's
# longest steps, so that interpolation between samples puts the crossing
# exactly there.
proc core_ready::ready_column {times ready vddd} {
    set widest 0.0
    set previous {}
    foreach time $times {
        if {$previous ne {}} {
            set widest [expr {max($widest, $time - $previous)}]
        }
        set previous $time
    }
    if {$widest <= 0} {
        error "the table has no time step"
    }
    set column {}
    foreach time $times {
        set share [expr {0.5 + 0.5 * ($time - $ready) / $widest}]
        lappend column [expr {$vddd * min(1.0, max(0.0, $share))}]
    }
    return $column
}

# The core table under the whole-macro deck's column names, with READY from
# the RTL, for measure::wake_figures and edges::check.
proc core_ready::macro_table {table params folder} {
    variable aliases
    foreach {name alias} $aliases {
        dict set table $alias [measure::column $table $name]
    }
    set ready [ready_time $table $params $folder]
    set times [measure::column $table time]
    if {$ready > [lindex $times end]} {
        error "READY lies after the end of the run"
    }
    dict set table v(ready) [ready_column $times $ready [measure::param $params vddd]]
    return $table
}

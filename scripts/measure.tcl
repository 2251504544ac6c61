# ---------------------------------------------------------------------------
# measure.tcl  waveform measurements for the bench figures
# ---------------------------------------------------------------------------
namespace eval measure {}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
# Table as written by ngspice wrdata with wr_singlescale and wr_vecnames:
# one header line of names, then one row of numbers per time point.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }

    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    set width [llength $names]
    foreach name $names {
        dict set table $name {}
    }

    set last -1e99
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row: [llength $line] values, $width expected"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "$path line $row: time runs backwards"
        }
        set last $time
    }
    return $table
}

# Parameters as lines of "name value".
proc measure::read_params {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set params [dict create]
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path line $row: '$line' is not a name and a number"
        }
        dict set params [string tolower [lindex $line 0]] [lindex $line 1]
    }
    close $channel
    return $params
}

proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

proc measure::param {params name} {
    if {![dict exists $params $name]} {
        error "no parameter $name"
    }
    return [dict get $params $name]
}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
# First upward crossing of level at or after time start, interpolated.
proc measure::first_rise {times values level {start 0}} {
    set previous_time  {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time >= $start
                && $previous_value < $level && $value >= $level} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$crossing >= $start} {
                return $crossing
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    error "no rising crossing of $level after $start"
}

# Time-weighted mean over [from, to], trapezoidal.
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the waveform"
    }
    set area 0.0
    set previous_time  {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left  [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set value_left  [expr {$previous_value + $slope * ($left - $previous_time)}]
                set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# Time after which the signal stays within band of final for good: the
# interpolated re-entry after the last sample outside the band.
proc measure::settle_time {times values final band} {
    if {$band <= 0} {
        error "band must be positive"
    }
    set count [llength $times]
    if {abs([lindex $values end] - $final) > $band} {
        error "the signal has not settled by the end of the waveform"
    }
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} break
    }
    if {$index < 0} {
        return [lindex $times 0]
    }

    # re-entry between index and index + 1
    set time_out  [lindex $times $index]
    set time_in   [lindex $times $index+1]
    set value_out [lindex $values $index]
    set value_in  [lindex $values $index+1]
    set edge [expr {$value_out > $final ? $final + $band : $final - $band}]
    set fraction [expr {($value_out - $edge) / double($value_out - $value_in)}]
    return [expr {$time_out + $fraction * ($time_in - $time_out)}]
}

# ---------------------------------------------------------------------------
# Wake-up figures
# ---------------------------------------------------------------------------
# Final values are the means over the last 2 us, the enabled current the
# mean over the last 6 us, all after READY.
proc measure::wake_figures {table params} {
    set times [column $table time]
    set vout  [column $table v(vout)]
    set ready [column $table v(ready)]
    set vdda  [column $table v(vdda)]
    set idda  [column $table i(vdda)]
    set t_en  [param $params t_en]
    set vddd  [param $params vddd]
    set settle_band [param $params settle_band]

    set end [lindex $times end]
    set vout_final [average $times $vout [expr {$end - 2e-6}] $end]
    set vdda_final [average $times $vdda [expr {$end - 2e-6}] $end]
    set idda_mean  [average $times $idda [expr {$end - 6e-6}] $end]

    set t_settle [settle_time $times $vout $vout_final [expr {$settle_band * $vout_final}]]
    set t_ready  [first_rise $times $ready [expr {0.5 * $vddd}] $t_en]
    if {$t_ready > $end - 6e-6} {
        error "READY rises inside the window of the enabled current"
    }

    set settle_us [expr {($t_settle - $t_en) * 1e6}]
    set ready_us  [expr {($t_ready - $t_en) * 1e6}]
    return [dict create \
        settle_us       $settle_us \
        ready_us        $ready_us \
        ready_margin_us [expr {$ready_us - $settle_us}] \
        error_mv        [expr {abs($vout_final - 0.5 * $vdda_final) * 1e3}] \
        idd_on_ua       [expr {-$idda_mean * 1e6}]]
}

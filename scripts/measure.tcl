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

# WAKE_CYCLES as an integer; ngspice may write it as 8 or 8.0.
proc measure::wake_cycles {params} {
    set value [param $params wake_cycles]
    if {$value != round($value) || $value < 0 || $value > 15} {
        error "wake_cycles $value is not a whole number from 0 to 15"
    }
    return [expr {int(round($value))}]
}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
# First upward crossing of level at or after time start, interpolated.
proc measure::first_rise {times values level {start 0}} {
    foreach crossing [crossings $times $values $level] {
        lassign $crossing time direction
        if {$direction == 1 && $time >= $start} {
            return $time
        }
    }
    error "no rising crossing of $level after $start"
}

# Every crossing of level as {time direction}, direction 1 rising and 0
# falling, interpolated. A sample exactly on the level counts as above it.
proc measure::crossings {times values level} {
    set result {}
    set previous_time  {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set rising  [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value >= $level && $value < $level}]
            if {$rising || $falling} {
                set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
                lappend result [list [expr {$previous_time + $fraction * ($time - $previous_time)}] $rising]
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Largest sample at or after time start.
proc measure::peak {times values start} {
    set best {}
    foreach time $times value $values {
        if {$time >= $start && ($best eq {} || $value > $best)} {
            set best $value
        }
    }
    if {$best eq {}} {
        error "no sample after $start"
    }
    return $best
}

# Largest distance of a sample from final at or after time start.
proc measure::excursion {times values final start} {
    set best {}
    foreach time $times value $values {
        set distance [expr {abs($value - $final)}]
        if {$time >= $start && ($best eq {} || $distance > $best)} {
            set best $distance
        }
    }
    if {$best eq {}} {
        error "no sample after $start"
    }
    return $best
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
# mean over the last 6 us. READY must rise once after EN and stay high, so
# both windows lie where it is high.
proc measure::wake_figures {table params} {
    set times [column $table time]
    set vout  [column $table v(vout)]
    set ready [column $table v(ready)]
    set vdda  [column $table v(vdda)]
    set idda  [column $table i(vdda)]
    set t_en  [param $params t_en]
    set vddd  [param $params vddd]
    set settle_band [param $params settle_band]
    set wake_cycles [wake_cycles $params]

    set end [lindex $times end]
    set vout_final [average $times $vout [expr {$end - 2e-6}] $end]
    set vdda_final [average $times $vdda [expr {$end - 2e-6}] $end]
    set idda_mean  [average $times $idda [expr {$end - 6e-6}] $end]

    set t_settle [settle_time $times $vout $vout_final [expr {$settle_band * $vout_final}]]
    set t_ready  [ready_rise $times $ready [expr {0.5 * $vddd}] $t_en]
    if {$t_ready > $end - 6e-6} {
        error "READY rises inside the window of the enabled current"
    }

    set settle_us [expr {($t_settle - $t_en) * 1e6}]
    set ready_us  [expr {($t_ready - $t_en) * 1e6}]
    set peak      [peak $times $vout $t_en]
    set figures [dict create \
        settle_us       $settle_us \
        ready_us        $ready_us \
        ready_margin_us [expr {$ready_us - $settle_us}] \
        error_mv        [expr {abs($vout_final - 0.5 * $vdda_final) * 1e3}] \
        idd_on_ua       [expr {-$idda_mean * 1e6}] \
        overshoot_pct   [expr {($peak - $vout_final) / $vout_final * 100}]]

    # WAKE_CYCLES = 0 has no fast phase, so the step is not printed
    if {$wake_cycles > 0} {
        set t_fast_off [fast_fall $times [column $table v(xdut.fast_a)] [expr {0.5 * $vddd}] $t_en]
        dict set figures fast_off_step_mv \
            [expr {[excursion $times $vout $vout_final $t_fast_off] * 1e3}]
    }
    return $figures
}

# The one rise of READY after EN. A second rise or any fall after it fails.
proc measure::ready_rise {times ready level t_en} {
    set rises {}
    set falls {}
    foreach crossing [crossings $times $ready $level] {
        lassign $crossing time direction
        if {$time < $t_en} continue
        if {$direction} {
            lappend rises $time
        } elseif {[llength $rises]} {
            lappend falls $time
        }
    }
    if {![llength $rises]} {
        error "no rising crossing of $level after $t_en"
    }
    if {[llength $falls]} {
        error "READY falls at [lindex $falls 0] s after rising at [lindex $rises 0] s"
    }
    if {[llength $rises] > 1} {
        error "READY rises [llength $rises] times after EN"
    }
    return [lindex $rises 0]
}

# The fall of fast_a that ends the fast phase: one rise after EN, then one
# fall.
proc measure::fast_fall {times fast level t_en} {
    set edges {}
    foreach crossing [crossings $times $fast $level] {
        if {[lindex $crossing 0] >= $t_en} {
            lappend edges $crossing
        }
    }
    if {[llength $edges] != 2 || [lindex $edges 0 1] != 1 || [lindex $edges 1 1] != 0} {
        error "fast_a does not rise and fall once after EN"
    }
    return [lindex $edges 1 0]
}

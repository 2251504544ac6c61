# ---------------------------------------------------------------------------
# model_measure.tcl  measurements for the model's parameters and agreement
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
# First downward crossing of level at or after time start, interpolated.
proc measure::first_fall {times values level {start 0}} {
    foreach crossing [crossings $times $values $level] {
        lassign $crossing time direction
        if {$direction == 0 && $time >= $start} {
            return $time
        }
    }
    error "no falling crossing of $level after $start"
}

# Signed sample farthest from reference within [from, to].
proc measure::signed_step {times values reference from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set best {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set offset [expr {$value - $reference}]
            if {$best eq {} || abs($offset) > abs($best)} {
                set best $offset
            }
        }
    }
    if {$best eq {}} {
        error "no sample from $from to $to"
    }
    return $best
}

# First time at or after start when the signal is within band of final. A
# step across the whole band between two samples enters at its near edge.
proc measure::first_entry {times values final band start} {
    if {$band <= 0} {
        error "band must be positive"
    }
    set previous_time  {}
    set previous_value {}
    foreach time $times value $values {
        if {$time >= $start} {
            set offset [expr {$value - $final}]
            if {abs($offset) <= $band} {
                if {$previous_time eq {}} {
                    return $time
                }
                if {abs($previous_value - $final) <= $band} {
                    return $start
                }
            }
            if {$previous_time ne {} && abs($previous_value - $final) > $band} {
                set previous_offset [expr {$previous_value - $final}]
                if {abs($offset) <= $band || $offset * $previous_offset < 0} {
                    set edge [expr {$previous_offset > 0 ? $final + $band : $final - $band}]
                    set fraction [expr {($previous_value - $edge) / double($previous_value - $value)}]
                    return [expr {max($previous_time + $fraction * ($time - $previous_time), $start)}]
                }
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    error "the signal never comes within $band of $final after $start"
}

# Mean slope of a rise from level low to level high, each taken at its
# first upward crossing after start.
proc measure::rise_slope {times values low high start} {
    if {$high <= $low} {
        error "rise from $low to $high is not upward"
    }
    set time_low  [first_rise $times $values $low $start]
    set time_high [first_rise $times $values $high $time_low]
    if {$time_high <= $time_low} {
        error "the rise from $low to $high takes no time"
    }
    return [expr {($high - $low) / ($time_high - $time_low)}]
}

# Time constant of the recovery from a kick at start. The deviation from
# final is largest just after the kick; tau is the time from 80 % to 20 % of
# it over ln 4. Only the window up to stop is searched.
proc measure::recovery_tau {times values final start stop} {
    set largest 0.0
    set peak_time {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        set deviation [expr {$value - $final}]
        if {abs($deviation) > abs($largest)} {
            set largest $deviation
            set peak_time $time
        }
    }
    if {$peak_time eq {} || $largest == 0.0} {
        error "no kick between $start and $stop"
    }

    # the deviation, turned positive, falls through both levels
    set deviations {}
    foreach value $values {
        lappend deviations [expr {($value - $final) / $largest}]
    }
    set time_high [first_fall $times $deviations 0.8 $peak_time]
    set time_low  [first_fall $times $deviations 0.2 $time_high]
    if {$time_low > $stop} {
        error "the kick at $start has not recovered to 20 % by $stop"
    }
    return [expr {($time_low - $time_high) / log(4.0)}]
}

# Value at time, interpolated between the samples around it.
proc measure::value_at {times values time} {
    set previous_time  {}
    set previous_value {}
    foreach sample_time $times value $values {
        if {$sample_time >= $time} {
            if {$previous_time eq {} || $sample_time == $time} {
                if {$sample_time > $time} break
                return $value
            }
            set fraction [expr {($time - $previous_time) / double($sample_time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time  $sample_time
        set previous_value $value
    }
    error "no samples around $time"
}

# Time for the deviation from final at start to fall to 1/e of itself.
# Either sign; a deviation under 10 uV is too small to time.
proc measure::decay_tau {times values final start} {
    set deviation [expr {[value_at $times $values $start] - $final}]
    if {abs($deviation) < 1e-5} {
        error "no residue at $start: [expr {$deviation * 1e3}] mV"
    }
    set ratios {}
    foreach value $values {
        lappend ratios [expr {($value - $final) / $deviation}]
    }
    return [expr {[first_fall $times $ratios [expr {exp(-1)}] $start] - $start}]
}

# Mean over [from, to], failing when the samples there spread by more
# than limit.
proc measure::settled_mean {times values from to limit} {
    set lowest  {}
    set highest {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$lowest eq {} || $value < $lowest} {
            set lowest $value
        }
        if {$highest eq {} || $value > $highest} {
            set highest $value
        }
    }
    if {$lowest eq {}} {
        error "no sample from $from to $to"
    }
    if {$highest - $lowest > $limit} {
        error "not settled from $from to $to: spread [expr {$highest - $lowest}] over $limit"
    }
    return [average $times $values $from $to]
}

# Magnitude of the difference from reference, in % of reference.
proc measure::error_pct {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    if {$reference <= 0} {
        error "reference $reference is not positive"
    }
    return [expr {abs($value - $reference) / double($reference) * 100.0}]
}

# ---------------------------------------------------------------------------
# Wake-up figures of model and transistors
# ---------------------------------------------------------------------------
# Both waveforms pass through here. level is the logic threshold of en_a and
# fast_a, idd the supply current drawn (positive). VOUT's final value is its
# mean over the last 1 us, with fast_a low; the enabled current is the mean
# over the last 6 us. wake_us is the first entry into 0.1 % of the final
# value and settle_us the last.
proc measure::wake_entry_figures {times vout en_a fast_a idd level vdda} {
    set end [lindex $times end]
    if {[lindex $fast_a end] >= $level} {
        error "fast_a is high at the end of the run"
    }
    set t_en_a [first_rise $times $en_a $level]
    if {$t_en_a > $end - 6e-6} {
        error "en_a rises less than 6 us before the end of the run"
    }
    set final [average $times $vout [expr {$end - 1e-6}] $end]
    if {$final <= 0} {
        error "VOUT ends at $final"
    }
    set t_entry [first_entry $times $vout $final [expr {0.001 * $final}] $t_en_a]
    set t_settle [settle_time $times $vout $final [expr {0.001 * $final}]]
    set slope   [rise_slope $times $vout [expr {0.2 * $final}] [expr {0.6 * $final}] $t_en_a]
    dict create \
        wake_us    [expr {($t_entry - $t_en_a) * 1e6}] \
        settle_us  [expr {($t_settle - $t_en_a) * 1e6}] \
        settled_mv [expr {($final - 0.5 * $vdda) * 1e3}] \
        slew_vus   [expr {$slope * 1e-6}] \
        idd_on_ua  [expr {[average $times $idd [expr {$end - 6e-6}] $end] * 1e6}]
}

# ---------------------------------------------------------------------------
# Model parameters from the core decks
# ---------------------------------------------------------------------------
# core_steps: en_a rises, vmid lands under its final value and VOUT
# settles, VOUT is kicked down through the load (kick falling through
# 0.3 V), fast_a rises, VOUT settles and is kicked again (kick through
# 0.1 V), fast_a falls, then en_a falls and the last 10 us are power-down.
# Each settled window is the 2 us that end 20 ns before its kick.
proc measure::core_step_parameters {table vddd} {
    set times  [column $table time]
    set vout   [column $table v(vout)]
    set vmid   [column $table v(xdut.xloop.vmid)]
    set en_a   [column $table v(en_a)]
    set fast_a [column $table v(fast_a)]
    set ok     [column $table v(bias_ok)]
    set kick   [column $table v(kick)]
    set idd    [lmap value [column $table i(vdda)] {expr {-$value}}]
    set bias   [lmap value [column $table @n.xdut.xloop.xibias.xp3.nsg13_lv_pmos\[ids\]] {expr {abs($value)}}]
    set vdda   [average $times [column $table v(vdda)] [lindex $times 0] [lindex $times end]]
    set level  [expr {0.5 * $vddd}]
    set end    [lindex $times end]

    # phases
    set t_on        [first_rise $times $en_a $level]
    set t_kick      [first_fall $times $kick 0.3 $t_on]
    set t_fast      [first_rise $times $fast_a $level $t_kick]
    set t_fast_kick [first_fall $times $kick 0.1 $t_fast]
    set t_fast_off  [first_fall $times $fast_a $level $t_fast_kick]
    set t_off       [first_fall $times $en_a $level $t_fast_off]
    if {$t_off - $t_fast_off < 2e-6} {
        error "en_a falls under 2 us after fast_a"
    }
    if {$end - $t_off < 12e-6} {
        error "power-down lasts under 12 us"
    }
    set normal [list [expr {$t_kick - 2.02e-6}] [expr {$t_kick - 0.02e-6}]]
    set fast   [list [expr {$t_fast_kick - 2.02e-6}] [expr {$t_fast_kick - 0.02e-6}]]
    set off    [list [expr {$end - 10e-6}] $end]

    # settled values
    set vout_normal [settled_mean $times $vout {*}$normal 5e-5]
    set vout_fast   [settled_mean $times $vout {*}$fast 5e-5]
    set vmid_final  [settled_mean $times $vmid {*}$normal 5e-5]
    set bias_final  [average $times $bias {*}$normal]
    settled_mean $times $bias {*}$normal [expr {0.01 * $bias_final}]
    set idd_normal  [average $times $idd {*}$normal]
    settled_mean $times $idd {*}$normal [expr {0.01 * $idd_normal}]
    set idd_fast    [average $times $idd {*}$fast]
    settled_mean $times $idd {*}$fast [expr {0.01 * $idd_fast}]
    set idd_off     [average $times $idd {*}$off]
    settled_mean $times $idd {*}$off [expr {0.2 * abs($idd_off)}]

    set t_bias   [first_rise $times $bias [expr {0.9 * $bias_final}] $t_on]
    set t_leave  [first_rise $times $vout 0.01 $t_on]
    set t_ok     [first_rise $times $ok [expr {0.5 * $vdda}] $t_on]
    set t_clamp  [first_fall $times $vout [expr {exp(-1) * $vout_normal}] $t_off]
    set slope    [rise_slope $times $vout [expr {0.2 * $vout_normal}] [expr {0.6 * $vout_normal}] $t_on]
    set tau_normal [recovery_tau $times $vout $vout_normal $t_kick $t_fast]
    set tau_fast   [recovery_tau $times $vout $vout_fast $t_fast_kick $t_fast_off]
    set step     [signed_step $times $vout $vout_fast $t_fast_off [expr {$t_fast_off + 2e-6}]]

    # The OTA drives VOUT once it leaves 10 mV, less the time that the slew
    # takes to get there. A VOUT that moves before the current is up counts
    # as no delay.
    set drive [expr {max(0.0, $t_leave - $t_bias - 0.01 / $slope)}]

    # vmid residue
    # The landing is read when the bias current is up, before the OTA's
    # gates draw on vmid, and taken back to en_a along the decay. The slew
    # ends where the model's does, one slew rate times the loop's time
    # constant under the settled value, and the decay is timed from 1 us
    # later, once the input pair is quiet. The kick is the residue at the
    # end of the slew, from the decay taken back to that point, less the
    # landing decayed to it.
    set t_slew_end [first_rise $times $vout [expr {$vout_normal - $slope * $tau_normal}] $t_on]
    set t_decay    [expr {$t_slew_end + 1e-6}]
    set tau_div    [decay_tau $times $vmid $vmid_final $t_decay]
    set land       [expr {([value_at $times $vmid $t_bias] - $vmid_final) * exp(($t_bias - $t_on) / $tau_div)}]
    set residue    [expr {([value_at $times $vmid $t_decay] - $vmid_final) * exp(1e-6 / $tau_div)}]
    set lift       [expr {$residue - $land * exp(-($t_slew_end - $t_on) / $tau_div)}]

    # The settled window must start after the residue has fallen to 20 uV,
    # or every settled value above carries part of it.
    set left [expr {abs($residue) * exp(-([lindex $normal 0] - $t_slew_end) / $tau_div)}]
    if {$left > 2e-5} {
        error "the vmid residue is still [format %.3f [expr {$left * 1e3}]] mV at [lindex $normal 0] s"
    }

    dict create \
        T_START_US      [expr {($t_bias - $t_on) * 1e6}] \
        T_DRIVE_US      [expr {$drive * 1e6}] \
        T_BIAS_OK_US    [expr {($t_ok - $t_on) * 1e6}] \
        LAND_MV         [expr {$land * 1e3}] \
        TAU_DIV_US      [expr {$tau_div * 1e6}] \
        KICK_MV         [expr {$lift * 1e3}] \
        TAU_NORMAL_US   [expr {$tau_normal * 1e6}] \
        TAU_FAST_US     [expr {$tau_fast * 1e6}] \
        SLEW_NORMAL_VUS [expr {$slope * 1e-6}] \
        ERROR_MV        [expr {($vout_normal - 0.5 * $vdda) * 1e3}] \
        FAST_STEP_MV    [expr {($vout_fast - $vout_normal) * 1e3}] \
        FAST_OFF_MV     [expr {$step * 1e3}] \
        IDD_ON_UA       [expr {$idd_normal * 1e6}] \
        IDD_FAST_UA     [expr {($idd_fast - $idd_normal) * 1e6}] \
        IDD_PD_NA       [expr {$idd_off * 1e9}] \
        TAU_PD_NS       [expr {($t_clamp - $t_off) * 1e9}]
}

# core_fast: en_a and fast_a rise together and VOUT slews past 60 % of
# mid-supply.
proc measure::core_fast_parameters {table vddd} {
    set times [column $table time]
    set vout  [column $table v(vout)]
    set vdda  [average $times [column $table v(vdda)] [lindex $times 0] [lindex $times end]]
    set t_on  [first_rise $times [column $table v(en_a)] [expr {0.5 * $vddd}]]
    set t_fast [first_rise $times [column $table v(fast_a)] [expr {0.5 * $vddd}]]
    if {abs($t_fast - $t_on) > 10e-9} {
        error "en_a and fast_a rise [expr {abs($t_fast - $t_on)}] s apart"
    }
    set slope [rise_slope $times $vout [expr {0.1 * $vdda}] [expr {0.3 * $vdda}] $t_on]
    dict create SLEW_FAST_VUS [expr {$slope * 1e-6}]
}

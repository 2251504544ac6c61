# ---------------------------------------------------------------------------
# run_core.tcl  unit tests of the core wake bench figures
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts edges.tcl]
source [file join $root scripts core_ready.tcl]

set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_core_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Core waveform
# ---------------------------------------------------------------------------
# CLK ramps up at 0.5 us + k us and down half a cycle later, RST_N at
# 0.2 us, EN at t_en and bias_ok at t_bias. en_a and fast_a ramp 0.3 ns
# after the clock ramps given by their times, starting low. Every edge is a
# 1 ns ramp on 1.2 V, so each crosses 0.6 V 0.5 ns after its start. VOUT is
# piecewise linear through the points of vout, and the supply draws 12 uA.
proc ramp_level {starts time} {
    set value 0.0
    set high 0
    foreach start $starts {
        set high [expr {!$high}]
        if {$time <= $start} break
        set from   [expr {$high ? 0.0 : 1.2}]
        set target [expr {$high ? 1.2 : 0.0}]
        set value [expr {$time >= $start + 1e-9 ? $target
            : $from + ($target - $from) * ($time - $start) / 1e-9}]
    }
    return $value
}

proc piecewise {points time} {
    lassign [lindex $points 0] previous_time previous_value
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach point [lrange $points 1 end] {
        lassign $point next_time next_value
        if {$time <= $next_time} {
            return [expr {$previous_value + ($next_value - $previous_value)
                * ($time - $previous_time) / ($next_time - $previous_time)}]
        }
        lassign $point previous_time previous_value
    }
    return $previous_value
}

proc core_settings {wake_cycles args} {
    set settings [dict create stop 25e-6 t_en 2.52e-6 t_bias 3.674e-6 \
        en_a {4.5e-6} \
        fast_a [expr {$wake_cycles ? [list 4.5e-6 [expr {4.5e-6 + $wake_cycles * 1e-6}]] : {}}] \
        vout {{2.52e-6 0} {6e-6 0.6} {25e-6 0.6}}]
    foreach {name value} $args {
        dict set settings $name $value
    }
    return $settings
}

proc core_waveform {path settings} {
    set stop [dict get $settings stop]
    set clock {}
    for {set edge 0.5e-6} {$edge < $stop} {set edge [expr {$edge + 1e-6}]} {
        lappend clock $edge [expr {$edge + 0.5e-6}]
    }
    set waves [dict create clk $clock rst_n {0.2e-6} \
        en [list [dict get $settings t_en]] bias_ok [list [dict get $settings t_bias]]]
    foreach name {en_a fast_a} {
        dict set waves $name [lmap edge [dict get $settings $name] {expr {$edge + 0.3e-9}}]
    }

    # a 50 ns grid, every ramp end and every VOUT point
    set times {}
    for {set step 0} {$step * 50e-9 <= $stop} {incr step} {
        lappend times [expr {$step * 50e-9}]
    }
    dict for {name starts} $waves {
        foreach start $starts {
            lappend times $start [expr {$start + 1e-9}]
        }
    }
    foreach point [dict get $settings vout] {
        lappend times [lindex $point 0]
    }

    set text "time v(vout) v(vdda) i(Vdda) v(clk) v(rst_n) v(en) v(bias_ok) v(en_a) v(fast_a)\n"
    foreach time [lsort -real -unique $times] {
        if {$time > $stop} break
        set row [list $time [piecewise [dict get $settings vout] $time] 1.2 -12e-6]
        foreach name {clk rst_n en bias_ok en_a fast_a} {
            lappend row [ramp_level [dict get $waves $name] $time]
        }
        append text [join [lmap value $row {format %.9e $value}] " "] "\n"
    }
    write_file $path $text
}

proc core_params {path wake_cycles {delay 0.235e-9}} {
    write_file $path "t_en 2.52e-6\nvddd 1.2\nsettle_band 0.001\nwake_cycles $wake_cycles\nready_delay $delay\n"
}

proc core_case {name wake_cycles settings {delay 0.235e-9}} {
    global scratch
    core_waveform [file join $scratch $name.dat] $settings
    core_params [file join $scratch $name.par] $wake_cycles $delay
    list [measure::read_table [file join $scratch $name.dat]] \
        [measure::read_params [file join $scratch $name.par]]
}

proc ready_of {name wake_cycles settings {delay 0.235e-9}} {
    global scratch
    lassign [core_case $name $wake_cycles $settings $delay] table params
    core_ready::ready_time $table $params $scratch
}

# ---------------------------------------------------------------------------
# READY column
# ---------------------------------------------------------------------------
# Uneven steps, the crossing in a short step and in the longest one
set times {0 40e-9 60e-9 80e-9 100e-9 101e-9 103e-9 104e-9 120e-9 160e-9 200e-9}
foreach {name ready} {short 103.4e-9 long 130e-9} {
    set column [core_ready::ready_column $times $ready 1.2]
    set found [measure::crossings $times $column 0.6]
    check column_crossing_$name [expr {[llength $found] == 1 && [lindex $found 0 1] == 1
        && [near [lindex $found 0 0] $ready 1e-18]}]
    check column_rails_$name [expr {[lindex $column 0] == 0.0 && [lindex $column end] == 1.2}]
}
must_fail column_no_step {core_ready::ready_column {1e-9 1e-9} 1e-9 1.2}

# ---------------------------------------------------------------------------
# READY from the RTL
# ---------------------------------------------------------------------------
# Cycles from rtl/refbuf_seq.sv: bias_ok sampled at edge E counts six cycles
# from E + 2, so READY rises at the later of E + 7 and 6.5 us +
# WAKE_CYCLES, here 0.5 ns after the ramp starts plus ready_delay.
check ready_cycles_0 [near [ready_of known 0 [core_settings 0]] 11.500735e-6 1e-15]
check ready_cycles_15 [near [ready_of known 15 [core_settings 15]] 21.500735e-6 1e-15]
check ready_bias_late [near [ready_of late 0 [core_settings 0 t_bias 6.2e-6]] 13.500735e-6 1e-15]
check ready_delay_added [near [ready_of delay 0 [core_settings 0] 2e-9] 11.5025e-6 1e-15]

# bias_ok 1 ns before or after the edge at 4.5 us may be taken on either
# side of it, and the earlier READY is kept
check ready_bias_close_before [near [ready_of close 0 [core_settings 0 t_bias 4.499e-6]] 11.500735e-6 1e-15]
check ready_bias_close_after [near [ready_of close 0 [core_settings 0 t_bias 4.5005e-6]] 11.500735e-6 1e-15]
check ready_bias_clear_after [near [ready_of clear 0 [core_settings 0 t_bias 4.51e-6]] 12.500735e-6 1e-15]
check earliest_low_first [expr {[core_ready::earliest {4 5}] == 4}]
check earliest_low_last [expr {[core_ready::earliest {6 5 4}] == 4}]
must_fail earliest_empty {core_ready::earliest {}}

# no READY: bias_ok never rises, or the run ends first
must_fail ready_no_bias {ready_of never 0 [core_settings 0 t_bias 30e-6]}
must_fail ready_after_end {ready_of short 15 [core_settings 15 stop 20e-6 vout {{2.52e-6 0} {6e-6 0.6} {20e-6 0.6}}]}

# bias_ok lost after READY: READY falls, which no wake figure may pass
set lost [core_settings 0]
dict set lost t_bias {3.674e-6 14.2e-6}
must_fail ready_lost {ready_of lost 0 $lost}

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
lassign [core_case right 8 [core_settings 8]] right_table right_params
foreach name {core_no_ready_delay.par core_negative_delay.par core_slow_delay.par edges_no_clock.dat} {
    check case_$name [file exists [file join $cases $name]]
}
foreach name {core_no_ready_delay.par core_negative_delay.par core_slow_delay.par} {
    must_fail params_$name {core_ready::ready_time $right_table \
        [measure::read_params [file join $cases $name]] $scratch}
}
must_fail ready_no_clock {core_ready::ready_time \
    [measure::read_table [file join $cases edges_no_clock.dat]] $right_params $scratch}
set flat [dict create]
dict for {name values} $right_table {
    dict set flat $name [expr {$name eq "v(clk)" ? [lmap value $values {expr {0.0}}] : $values}]
}
must_fail ready_clock_flat {core_ready::ready_time $flat $right_params $scratch}
set no_bias [dict remove $right_table v(bias_ok)]
must_fail table_no_bias {core_ready::macro_table $no_bias $right_params $scratch}

# ---------------------------------------------------------------------------
# Post script end to end
# ---------------------------------------------------------------------------
# WAKE_CYCLES 8: VOUT within 0.1 % 3.47652 us after EN, READY at the later
# of 11.5 us and 14.5 us plus 0.5 ns and 0.235 ns, 11.980735 us after EN.
proc post {settings wake_cycles {delay 0.235e-9}} {
    global root scratch env
    core_waveform [file join $scratch wake.dat] $settings
    core_params [file join $scratch wake.par] $wake_cycles $delay
    set env(SIGNOFF_DIR) $scratch
    if {[catch {exec tclsh [file join $root scripts wake_core_post.tcl]} output]} {
        return {}
    }
    set printed [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    return $printed
}

set printed [post [core_settings 8] 8]
foreach {name expected tolerance} {settle_us 3.47652 1e-5 ready_us 11.980735 1e-4
        ready_margin_us 8.504215 1e-4 overshoot_pct 0 1e-6 fast_off_step_mv 0 1e-6 rtl_edges 4 0} {
    check post_prints_$name [expr {[dict exists $printed $name]
        && [near [dict get $printed $name] $expected $tolerance]}]
}
set printed [post [core_settings 0] 0]
check post_margin_cycles_0 [expr {[dict exists $printed ready_margin_us]
    && [near [dict get $printed ready_margin_us] [expr {8.980735 - 3.47652}] 2e-5]}]

# VOUT still outside the band when READY rises gives a negative margin
set slow [core_settings 0 vout {{2.52e-6 0} {12e-6 0.6} {25e-6 0.6}}]
set printed [post $slow 0]
check post_margin_negative [expr {[dict exists $printed ready_margin_us]
    && [dict get $printed ready_margin_us] < -0.4}]

# en_a or fast_a a cycle off the RTL, or no data
check post_fails_en_a_late [expr {![dict size [post [core_settings 8 en_a {5.5e-6}] 8]]}]
check post_fails_fast_long [expr {![dict size [post [core_settings 8 fast_a {4.5e-6 13.5e-6}] 8]]}]
check post_fails_fast_at_0 [expr {![dict size [post [core_settings 0 fast_a {4.5e-6 5.5e-6}] 0]]}]
file delete [file join $scratch wake.dat]
set env(SIGNOFF_DIR) $scratch
check post_fails_without_data [catch {exec tclsh [file join $root scripts wake_core_post.tcl]}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

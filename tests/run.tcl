# ---------------------------------------------------------------------------
# run.tcl  unit tests of the waveform measurements
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts edges.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_unit_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Known waveforms
# ---------------------------------------------------------------------------
# First-order rise from t0 with time constant tau: within 0.1 % of the final
# value after tau * ln(1000).
proc exponential {t0 tau final step stop} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$time < $t0 ? 0.0 : $final * (1 - exp(-($time - $t0) / $tau))}]
    }
    list $times $values
}

# ---------------------------------------------------------------------------
# settle_time
# ---------------------------------------------------------------------------
lassign [exponential 2e-6 1e-6 0.6 5e-9 30e-6] times values
set expected [expr {2e-6 + 1e-6 * log(1000.0)}]
check settle_exponential [near [measure::settle_time $times $values 0.6 6e-4] $expected 10e-9]

lassign [exponential 2e-6 2e-6 0.6 5e-9 30e-6] times values
set expected [expr {2e-6 + 2e-6 * log(1000.0)}]
check settle_double_tau [near [measure::settle_time $times $values 0.6 6e-4] $expected 10e-9]

# ringing: the last excursion decides, above or below the band
set times  {0 1 2 3 4 5 6 7 8}
set below  {0 0.5 0.7 0.59 0.6 0.6 0.6 0.6 0.6}
set above  {0 0.5 0.5 0.62 0.6 0.6 0.6 0.6 0.6}
check settle_last_below [near [measure::settle_time $times $below 0.6 0.0006] 3.94 1e-9]
check settle_last_above [near [measure::settle_time $times $above 0.6 0.0006] 3.97 1e-9]
check settle_already [near [measure::settle_time {0 1 2} {0.6 0.6 0.6} 0.6 0.001] 0 1e-12]
must_fail settle_never {measure::settle_time {0 1 2} {0 0.3 0.5} 0.6 0.001}
must_fail settle_zero_band {measure::settle_time {0 1 2} {0.6 0.6 0.6} 0.6 0}

# ---------------------------------------------------------------------------
# first_rise
# ---------------------------------------------------------------------------
# high out of reset, low at 1, high again at 15: the rise after 2 counts
set times  {0 1 1.001 14.999 15 15.001 20}
set values {1.2 1.2 0 0 0.6 1.2 1.2}
check rise_after_fall [near [measure::first_rise $times $values 0.6 2] 15 1e-9]
check rise_interpolated [near [measure::first_rise {0 1 2} {0 0.4 1.2} 0.6 0] 1.25 1e-12]
must_fail rise_only_fall {measure::first_rise {0 1 2} {1.2 0.6 0} 0.6 0}
must_fail rise_before_start {measure::first_rise {0 1 2 3} {0 1.2 1.2 1.2} 0.6 2}

# ---------------------------------------------------------------------------
# average
# ---------------------------------------------------------------------------
check average_ramp [near [measure::average {0 1 2} {0 1 2} 0 2] 1.0 1e-12]
check average_window [near [measure::average {0 1 2} {0 1 2} 1 2] 1.5 1e-12]
check average_partial [near [measure::average {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12]
must_fail average_outside {measure::average {0 1 2} {0 1 2} 1 3}
must_fail average_empty {measure::average {0 1 2} {0 1 2} 1 1}

# ---------------------------------------------------------------------------
# crossings, peak and excursion
# ---------------------------------------------------------------------------
set found [measure::crossings {0 1 2 3 4} {0 1 0 1 1} 0.5]
check crossings_count [expr {[llength $found] == 3}]
check crossings_first [expr {[near [lindex $found 0 0] 0.5 1e-12] && [lindex $found 0 1] == 1}]
check crossings_fall [expr {[near [lindex $found 1 0] 1.5 1e-12] && [lindex $found 1 1] == 0}]
check crossings_on_level [expr {[llength [measure::crossings {0 1 2} {0 0.5 0.5} 0.5]] == 1}]
check crossings_none [expr {[llength [measure::crossings {0 1 2} {0 0.2 0.4} 0.5]] == 0}]

check peak_late [near [measure::peak {0 1 2 3} {0.9 0.63 0.66 0.6} 1] 0.66 1e-12]
check peak_early [near [measure::peak {0 1 2 3} {0.9 0.66 0.63 0.6} 1] 0.66 1e-12]
must_fail peak_after_end {measure::peak {0 1 2} {0 1 2} 3}
check excursion_low_first [near [measure::excursion {0 1 2 3} {0.7 0.597 0.602 0.6} 0.6 1] 0.003 1e-12]
check excursion_high_first [near [measure::excursion {0 1 2 3} {0.7 0.603 0.598 0.6} 0.6 1] 0.003 1e-12]
check excursion_low_last [near [measure::excursion {0 1 2 3} {0.7 0.602 0.597 0.6} 0.6 1] 0.003 1e-12]
must_fail excursion_after_end {measure::excursion {0 1 2} {0 1 2} 0 3}

# ---------------------------------------------------------------------------
# READY rises once
# ---------------------------------------------------------------------------
check ready_once [near [measure::ready_rise {0 1 2 3 4 5} {1.2 0 0 0 1.2 1.2} 0.6 2] 3.5 1e-12]
must_fail ready_falls_again {measure::ready_rise {0 1 2 3 4 5} {0 0 1.2 1.2 0 0} 0.6 1}
must_fail ready_rises_twice {measure::ready_rise {0 1 2 3 4 5} {0 1.2 0 0 1.2 1.2} 0.6 0}
must_fail ready_never {measure::ready_rise {0 1 2 3} {0 0 0 0} 0.6 0}

# ---------------------------------------------------------------------------
# wake_figures on a written waveform
# ---------------------------------------------------------------------------
# vout rises from 2.5 us with tau 1 us to 0.598 V on 1.2 V, READY rises at
# 15 us, the supply draws 12 uA: settle 6.908 us, ready 12.7 us, margin
# 5.792 us, error 2 mV, current 12 uA.
proc wake_waveform {path final ready_at current} {
    set text "time v(vout) v(ready) v(vdda) i(Vdda)\n"
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 5e-9}]
        set vout [expr {$time < 2.5e-6 ? 0.0 : $final * (1 - exp(-($time - 2.5e-6) / 1e-6))}]
        set ready [expr {$time < 1e-6 ? 1.2 : ($time < $ready_at ? 0.0 : 1.2)}]
        append text [format "%.7e %.7e %.7e %.7e %.7e\n" $time $vout $ready 1.2 [expr {-$current}]]
    }
    write_file $path $text
}
set params_text "t_en 2.3e-6\nvddd 1.2\nsettle_band 0.001\nwake_cycles 0\n"
write_file [file join $scratch wake.par] $params_text
set params [measure::read_params [file join $scratch wake.par]]

wake_waveform [file join $scratch low.dat] 0.598 15e-6 12e-6
set figures [measure::wake_figures [measure::read_table [file join $scratch low.dat]] $params]
set settle_expected [expr {0.2 + log(1000.0)}]
check wake_settle [near [dict get $figures settle_us] $settle_expected 0.01]
check wake_ready [near [dict get $figures ready_us] 12.7 0.01]
check wake_margin [near [dict get $figures ready_margin_us] [expr {12.7 - $settle_expected}] 0.02]
check wake_error_low [near [dict get $figures error_mv] 2.0 0.01]
check wake_current [near [dict get $figures idd_on_ua] 12.0 0.01]
check wake_no_overshoot [near [dict get $figures overshoot_pct] 0.0 1e-6]
check wake_no_fast_step [expr {![dict exists $figures fast_off_step_mv]}]

wake_waveform [file join $scratch high.dat] 0.602 5e-6 12e-6
set figures [measure::wake_figures [measure::read_table [file join $scratch high.dat]] $params]
check wake_error_high [near [dict get $figures error_mv] 2.0 0.01]
check wake_margin_negative [near [dict get $figures ready_margin_us] [expr {2.7 - $settle_expected}] 0.02]

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
set cases [file join $root tests cases]
foreach name {empty.dat text.dat short_row.dat no_header.dat time_back.dat no_ready.dat garbled.par no_t_en.par} {
    check case_$name [file exists [file join $cases $name]]
}
must_fail table_missing {measure::read_table [file join $cases absent.dat]}
must_fail table_empty {measure::read_table [file join $cases empty.dat]}
must_fail table_text {measure::read_table [file join $cases text.dat]}
must_fail table_short_row {measure::read_table [file join $cases short_row.dat]}
must_fail table_no_header {measure::read_table [file join $cases no_header.dat]}
must_fail table_time_back {measure::read_table [file join $cases time_back.dat]}
must_fail wake_no_ready {measure::wake_figures [measure::read_table [file join $cases no_ready.dat]] $params}
must_fail params_garbled {measure::read_params [file join $cases garbled.par]}
must_fail params_missing {measure::wake_figures [measure::read_table [file join $scratch low.dat]] [measure::read_params [file join $cases no_t_en.par]]}

# ---------------------------------------------------------------------------
# Whole wake-up waveform
# ---------------------------------------------------------------------------
# CLK rises at 0.5 us + k us and falls half a cycle later, RST_N rises at
# 0.2 us, EN at t_en and bias_ok at t_bias. Outputs toggle 0.3 ns after the
# clock edges given by their times, starting low. Every edge is a 1 ns ramp
# on 1.2 V. VOUT is piecewise linear through the points of vout, and the
# supply draws 12 uA.
proc ramps_at {starts} {
    set ramps {}
    set high 0
    foreach start $starts {
        set high [expr {!$high}]
        lappend ramps [list $start $high]
    }
    return $ramps
}

proc level_at {ramps time} {
    set value 0.0
    foreach ramp $ramps {
        lassign $ramp start high
        if {$time <= $start} break
        set target [expr {$high ? 1.2 : 0.0}]
        set from   [expr {$high ? 0.0 : 1.2}]
        if {$time >= $start + 1e-9} {
            set value $target
        } else {
            set value [expr {$from + ($target - $from) * ($time - $start) / 1e-9}]
        }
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

proc sequence_waveform {path settings} {
    set stop   [dict get $settings stop]
    set t_en   [dict get $settings t_en]
    set t_bias [dict get $settings t_bias]
    set clock {}
    for {set edge 0.5e-6} {$edge < $stop} {set edge [expr {$edge + 1e-6}]} {
        lappend clock $edge [expr {$edge + 0.5e-6}]
    }
    set waves [dict create \
        clk     [ramps_at $clock] \
        rst_n   [ramps_at {0.2e-6}] \
        en      [ramps_at [list $t_en]] \
        bias_ok [ramps_at [list $t_bias]]]
    foreach name {en_a fast_a ready} {
        set starts {}
        foreach edge [dict get $settings $name] {
            lappend starts [expr {$edge + 0.3e-9}]
        }
        dict set waves $name [ramps_at $starts]
    }

    # samples on a 50 ns grid, at every ramp end and at every VOUT point
    set times {}
    for {set step 0} {$step * 50e-9 <= $stop} {incr step} {
        lappend times [expr {$step * 50e-9}]
    }
    dict for {name ramps} $waves {
        foreach ramp $ramps {
            set start [lindex $ramp 0]
            lappend times $start [expr {$start + 1e-9}]
        }
    }
    foreach point [dict get $settings vout] {
        lappend times [lindex $point 0]
    }
    set times [lsort -real -unique $times]

    set text "time v(vout) v(ready) v(vdda) i(Vdda) v(clk) v(rst_n) v(en) v(xdut.bias_ok) v(xdut.en_a) v(xdut.fast_a)\n"
    foreach time $times {
        if {$time > $stop} break
        set row [list $time [piecewise [dict get $settings vout] $time] \
            [level_at [dict get $waves ready] $time] 1.2 -12e-6]
        foreach name {clk rst_n en bias_ok en_a fast_a} {
            lappend row [level_at [dict get $waves $name] $time]
        }
        append text [join [lmap value $row {format %.9e $value}] " "] "\n"
    }
    write_file $path $text
}

proc sequence_params {path wake_cycles} {
    write_file $path "t_en 2.52e-6\nvddd 1.2\nsettle_band 0.001\nwake_cycles $wake_cycles\n"
}

# Cycles worked by hand from rtl/refbuf_seq.sv: EN at 2.52 us is sampled at
# 3.5 us and en_a rises at 4.5 us. fast_a is high from 4.5 us for
# WAKE_CYCLES cycles. bias_ok sampled at edge E counts six cycles from E + 2,
# so READY rises at the later of E + 7 and 6.5 us + WAKE_CYCLES.
proc sequence {wake_cycles args} {
    set settings [dict create stop 25e-6 t_en 2.52e-6 t_bias 3.674e-6 \
        en_a {4.5e-6} \
        fast_a [expr {$wake_cycles ? [list 4.5e-6 [expr {4.5e-6 + $wake_cycles * 1e-6}]] : {}}] \
        ready [list [expr {max(11.5e-6, 6.5e-6 + $wake_cycles * 1e-6)}]] \
        vout {{2.52e-6 0} {6e-6 0.6} {25e-6 0.6}}]
    foreach {name value} $args {
        dict set settings $name $value
    }
    return $settings
}

proc edge_check {name wake_cycles settings} {
    global scratch
    set data [file join $scratch $name.dat]
    set par  [file join $scratch $name.par]
    sequence_waveform $data $settings
    sequence_params $par $wake_cycles
    edges::check [measure::read_table $data] [measure::read_params $par] $scratch
}

# ---------------------------------------------------------------------------
# Overshoot and the step after the fast phase
# ---------------------------------------------------------------------------
# VOUT rises to 0.66 V at 5 us and falls back to 0.6 V at 6 us: 10 %. With
# the fast phase ending at 12.5 us, a 30 mV bump at 8 us comes before it
# and only the 3 mV dip and the 2 mV rise after it count.
set scratch_par [file join $scratch figures.par]
sequence_params $scratch_par 8
set bumps {{2.52e-6 0} {5e-6 0.66} {6e-6 0.6} {7.9e-6 0.6} {8e-6 0.63} {8.1e-6 0.6}
    {12.9e-6 0.6} {13e-6 0.597} {13.1e-6 0.6} {13.9e-6 0.6} {14e-6 0.602} {14.1e-6 0.6} {25e-6 0.6}}
sequence_waveform [file join $scratch bumps.dat] [sequence 8 vout $bumps]
set figures [measure::wake_figures [measure::read_table [file join $scratch bumps.dat]] \
    [measure::read_params $scratch_par]]
check overshoot_known [near [dict get $figures overshoot_pct] 10.0 0.01]
check fast_step_dip_first [near [dict get $figures fast_off_step_mv] 3.0 0.001]

set bumps {{2.52e-6 0} {4e-6 0.63} {5e-6 0.6} {6e-6 0.66} {7e-6 0.6} {12.9e-6 0.6} {13e-6 0.602}
    {13.1e-6 0.6} {13.9e-6 0.6} {14e-6 0.597} {14.1e-6 0.6} {25e-6 0.6}}
sequence_waveform [file join $scratch bumps.dat] [sequence 8 vout $bumps]
set figures [measure::wake_figures [measure::read_table [file join $scratch bumps.dat]] \
    [measure::read_params $scratch_par]]
check overshoot_second_peak [near [dict get $figures overshoot_pct] 10.0 0.01]
check fast_step_rise_first [near [dict get $figures fast_off_step_mv] 3.0 0.001]

sequence_waveform [file join $scratch flat.dat] [sequence 8 fast_a {4.5e-6}]
must_fail fast_never_falls {measure::wake_figures [measure::read_table [file join $scratch flat.dat]] \
    [measure::read_params $scratch_par]}
sequence_waveform [file join $scratch flat.dat] [sequence 8 fast_a {}]
must_fail fast_never_rises {measure::wake_figures [measure::read_table [file join $scratch flat.dat]] \
    [measure::read_params $scratch_par]}
sequence_waveform [file join $scratch flat.dat] [sequence 8 ready {11.5e-6 12.5e-6}]
must_fail figures_ready_falls {measure::wake_figures [measure::read_table [file join $scratch flat.dat]] \
    [measure::read_params $scratch_par]}
sequence_waveform [file join $scratch flat.dat] [sequence 8 ready {11.5e-6 12.5e-6 13.5e-6}]
must_fail figures_ready_twice {measure::wake_figures [measure::read_table [file join $scratch flat.dat]] \
    [measure::read_params $scratch_par]}

# ---------------------------------------------------------------------------
# Output edges against the RTL
# ---------------------------------------------------------------------------
foreach wake_cycles {0 1 8 15} {
    check edges_right_$wake_cycles [expr {![catch {edge_check right $wake_cycles [sequence $wake_cycles]} message]}]
}
check edges_count [expr {![catch {edge_check right 8 [sequence 8]} count] && $count == 4}]

# one edge a cycle early or late
must_fail edges_en_a_late   {edge_check shifted 8 [sequence 8 en_a {5.5e-6}]}
must_fail edges_en_a_early  {edge_check shifted 8 [sequence 8 en_a {3.5e-6}]}
must_fail edges_fast_rise   {edge_check shifted 8 [sequence 8 fast_a {5.5e-6 12.5e-6}]}
must_fail edges_fast_fall   {edge_check shifted 8 [sequence 8 fast_a {4.5e-6 13.5e-6}]}
must_fail edges_ready_early {edge_check shifted 0 [sequence 0 ready {10.5e-6}]}
must_fail edges_ready_late  {edge_check shifted 15 [sequence 15 ready {22.5e-6}]}
must_fail edges_fast_extra  {edge_check shifted 0 [sequence 0 fast_a {4.5e-6 5.5e-6}]}
must_fail edges_ready_drops {edge_check shifted 8 [sequence 8 ready {14.5e-6 16.5e-6}]}

# an edge with the clock steady
must_fail edges_ready_steady {edge_check shifted 0 [sequence 0 ready {11.2e-6}]}

# bias_ok 1 ns before an edge may be taken on either, 50 ns before it may not
check edges_bias_close_early [expr {![catch {edge_check close 0 [sequence 0 t_bias 4.499e-6]}]}]
check edges_bias_close_late  [expr {![catch {edge_check close 0 [sequence 0 t_bias 4.499e-6 ready {12.5e-6}]}]}]
must_fail edges_bias_close_far {edge_check close 0 [sequence 0 t_bias 4.499e-6 ready {13.5e-6}]}
must_fail edges_bias_clear     {edge_check close 0 [sequence 0 t_bias 4.45e-6 ready {12.5e-6}]}

check edges_bias_after_edge [expr {![catch {edge_check close 0 [sequence 0 t_bias 4.5015e-6]}]}]
check edges_bias_after_next [expr {![catch {edge_check close 0 [sequence 0 t_bias 4.5015e-6 ready {12.5e-6}]}]}]

# EN 1 ns after the edge at 2.5 us may still be taken on it
check edges_en_close_early [expr {![catch {edge_check close 0 [sequence 0 t_en 2.5015e-6 en_a {3.5e-6}]}]}]
check edges_en_close_late  [expr {![catch {edge_check close 0 [sequence 0 t_en 2.5015e-6]}]}]
must_fail edges_en_close_far {edge_check close 0 [sequence 0 t_en 2.5015e-6 en_a {5.5e-6}]}

# WAKE_CYCLES as ngspice may write it
sequence_waveform [file join $scratch whole.dat] [sequence 8]
write_file [file join $scratch whole.par] "t_en 2.52e-6\nvddd 1.2\nsettle_band 0.001\nwake_cycles 8.0\n"
check edges_cycles_real [expr {![catch {edges::check [measure::read_table [file join $scratch whole.dat]] \
    [measure::read_params [file join $scratch whole.par]] $scratch}]}]

# bias_ok later moves READY with it
check edges_bias_late [expr {![catch {edge_check late 0 [sequence 0 t_bias 6.2e-6 ready {13.5e-6}]}]}]
must_fail edges_bias_late_missed {edge_check late 0 [sequence 0 t_bias 6.2e-6 ready {11.5e-6}]}

# missing and garbled input
sequence_waveform [file join $scratch right.dat] [sequence 8]
set right_table [measure::read_table [file join $scratch right.dat]]
sequence_params [file join $scratch right.par] 8
set right_params [measure::read_params [file join $scratch right.par]]
foreach name {edges_no_clock.dat edges_no_wake_cycles.par edges_half_cycle.par edges_stimulus.txt} {
    check case_$name [file exists [file join $cases $name]]
}
must_fail edges_no_clock {edges::check [measure::read_table [file join $cases edges_no_clock.dat]] $right_params $scratch}
must_fail edges_no_wake_cycles {edges::check $right_table [measure::read_params [file join $cases edges_no_wake_cycles.par]] $scratch}
must_fail edges_half_cycle {edges::check $right_table [measure::read_params [file join $cases edges_half_cycle.par]] $scratch}
must_fail figures_half_cycle {measure::wake_figures $right_table [measure::read_params [file join $cases edges_half_cycle.par]]}
must_fail figures_no_wake_cycles {measure::wake_figures $right_table [measure::read_params [file join $cases edges_no_wake_cycles.par]]}
must_fail edges_clock_flat {edge_check flat 8 [sequence 8 stop 0.45e-6 en_a {} ready {}]}
must_fail edges_stimulus_garbled {edges::expected [edges::compile $scratch] [file join $cases edges_stimulus.txt] 8 {0.5e-6} 1}

# ---------------------------------------------------------------------------
# Post script end to end
# ---------------------------------------------------------------------------
# The figures of the right waveform: VOUT within 0.1 % 3.47652 us after EN
# and flat after the fast phase, READY crossing 0.8 ns after 14.5 us, which
# is 11.9808 us after EN.
file copy -force [file join $scratch right.dat] [file join $scratch wake.dat]
file copy -force [file join $scratch right.par] [file join $scratch wake.par]
set env(SIGNOFF_DIR) $scratch
check post_runs [expr {![catch {exec tclsh [file join $root scripts wake_post.tcl]} output]}]
set printed [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set printed $name $value
    }
}
foreach {name expected tolerance} {settle_us 3.47652 1e-5 ready_us 11.9808 1e-5 fast_off_step_mv 0 1e-6 rtl_edges 4 0} {
    check post_prints_$name [expr {[dict exists $printed $name]
        && [near [dict get $printed $name] $expected $tolerance]}]
}
sequence_waveform [file join $scratch wake.dat] [sequence 0 ready {10.5e-6}]
sequence_params [file join $scratch wake.par] 0
check post_fails_early_ready [catch {exec tclsh [file join $root scripts wake_post.tcl]}]
file delete [file join $scratch wake.dat]
check post_fails_without_data [catch {exec tclsh [file join $root scripts wake_post.tcl]}]

# ---------------------------------------------------------------------------
# Sequencer testbench on RTL and mapped netlist
# ---------------------------------------------------------------------------
foreach view {rtl gate} {
    if {[catch {exec tclsh [file join $root tests run_seq.tcl] $view} output]} {
        check seq_${view}_runs 0
        puts $output
        continue
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {failures wake_cases unknown_outputs} {
        if {![dict exists $figures $name]} {
            dict set figures $name -1
        }
    }
    check seq_${view}_failures [expr {[dict get $figures failures] == 0}]
    check seq_${view}_cases [expr {[dict get $figures wake_cases] >= 16}]
    check seq_${view}_unknown [expr {[dict get $figures unknown_outputs] == 0}]
}

# ---------------------------------------------------------------------------
# Model parameters and agreement
# ---------------------------------------------------------------------------
source [file join $root scripts model_measure.tcl]

# 1 ns edge from 0 to 1 that crosses 0.5 at time at
proc edge {t at} {
    expr {min(max(($t - $at) / 1e-9 + 0.5, 0.0), 1.0)}
}

# samples every step from 0 to stop of the expression body in t
proc sampled {step stop body} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr $body]
    }
    list $times $values
}

# first_fall
set times {0 1 2 3 4}
check fall_known [near [measure::first_fall $times {1.2 1.2 0 1.2 0} 0.6] 1.5 1e-12]
check fall_after_start [near [measure::first_fall $times {1.2 1.2 0 1.2 0} 0.6 2] 3.5 1e-12]
must_fail fall_only_rise {measure::first_fall $times {0 0 1.2 1.2 1.2} 0.6}

# first_entry: a rise with tau 1 us from 2 us enters 0.1 % after tau * ln(1000)
lassign [exponential 2e-6 1e-6 0.6 5e-9 20e-6] times values
set expected [expr {2e-6 + 1e-6 * log(1000.0)}]
check entry_rise [near [measure::first_entry $times $values 0.6 6e-4 1e-6] $expected 5e-9]
lassign [exponential 2e-6 2e-6 0.6 5e-9 30e-6] times values
check entry_double_tau [near [measure::first_entry $times $values 0.6 6e-4 1e-6] \
    [expr {2e-6 + 2e-6 * log(1000.0)}] 5e-9]
lassign [sampled 5e-9 20e-6 {$t < 2e-6 ? 1.2 : 0.6 + 0.6 * exp(-($t - 2e-6) / 1e-6)}] times values
check entry_fall [near [measure::first_entry $times $values 0.6 6e-4 1e-6] $expected 5e-9]

# an overshoot: the first entry on the way up, not the settling
set times  {0 1 2 3 4 5 6}
set values {0 0.3 0.5994 0.63 0.61 0.6 0.6}
check entry_before_overshoot [near [measure::first_entry $times $values 0.6 6e-4 0] 2.0 1e-9]
check entry_jump_low  [near [measure::first_entry {0 1 2} {0 0.7 0.6} 0.6 0.1 0] [expr {5.0 / 7}] 1e-9]
check entry_jump_high [near [measure::first_entry {0 1 2} {1.2 0.5 0.6} 0.6 0.1 0] [expr {5.0 / 7}] 1e-9]
check entry_inside_at_start [near [measure::first_entry {0 1 2 3} {0 0.6 0.6 0.6} 0.6 0.001 1.5] 1.5 1e-12]
check entry_after_start [near [measure::first_entry {0 1 2 3 4} {0 0.6 0 0 0.6} 0.6 0.06 2] 3.9 1e-9]
must_fail entry_never {measure::first_entry {0 1 2} {0 0.3 0.5} 0.6 0.001 0}
must_fail entry_zero_band {measure::first_entry {0 1 2} {0 0.6 0.6} 0.6 0 0}

# rise_slope: 0.3 V/us
lassign [sampled 5e-9 5e-6 {$t < 1e-6 ? 0.0 : min(0.3e6 * ($t - 1e-6), 0.6)}] times values
check slope_known [near [measure::rise_slope $times $values 0.12 0.36 0] 0.3e6 1e3]
lassign [sampled 5e-9 5e-6 {$t < 1e-6 ? 0.0 : min(0.15e6 * ($t - 1e-6), 0.6)}] times values
check slope_half [near [measure::rise_slope $times $values 0.12 0.36 0] 0.15e6 1e3]
must_fail slope_swapped {measure::rise_slope $times $values 0.36 0.12 0}
lassign [sampled 5e-9 5e-6 {max(0.6 - 0.3e6 * $t, 0.0)}] times values
must_fail slope_falling {measure::rise_slope $times $values 0.12 0.36 0}

# recovery_tau: kicks either way, tau 0.2 us and 0.4 us
lassign [sampled 2e-9 6e-6 {$t < 2e-6 ? 0.6 : 0.6 - 0.01 * exp(-($t - 2e-6) / 0.2e-6)}] times values
check tau_kick_down [near [measure::recovery_tau $times $values 0.6 1.9e-6 6e-6] 0.2e-6 2e-9]
lassign [sampled 2e-9 6e-6 {$t < 2e-6 ? 0.6 : 0.6 + 0.01 * exp(-($t - 2e-6) / 0.4e-6)}] times values
check tau_kick_up [near [measure::recovery_tau $times $values 0.6 1.9e-6 6e-6] 0.4e-6 2e-9]
must_fail tau_not_recovered {measure::recovery_tau $times $values 0.6 1.9e-6 2.3e-6}
must_fail tau_no_kick {measure::recovery_tau {0 1 2 3} {0.6 0.6 0.6 0.6} 0.6 0 3}

# settled_mean
check settled_flat [near [measure::settled_mean {0 1 2 3} {0.6 0.60005 0.6 0.60005} 1 3 1e-4] 0.600025 1e-9]
must_fail settled_drift {measure::settled_mean {0 1 2 3} {0.6 0.601 0.602 0.603} 1 3 1e-4}
must_fail settled_empty {measure::settled_mean {0 1 2 3} {0.6 0.6 0.6 0.6} 4 5 1e-4}

# error_pct, the model above and below
check error_above [near [measure::error_pct 3.3 3.0] 10.0 1e-9]
check error_below [near [measure::error_pct 2.7 3.0] 10.0 1e-9]
check error_order [near [measure::error_pct 3.0 2.7] [expr {30.0 / 2.7}] 1e-9]
must_fail error_zero_reference {measure::error_pct 1.0 0}
must_fail error_garbled {measure::error_pct 1.0 abc}

# wake_entry_figures: en_a at 1 us, VOUT from 1.5 us at 0.3 V/us to
# 0.6003 V, 16.5 uA: entry 2.49910 us after en_a, 0.3 mV above mid-supply
proc entry_waveform {overshoot fast_end} {
    set times {}
    set columns [dict create vout {} en_a {} fast_a {} idd {}]
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 5e-9}]
        lappend times $t
        set ramp [expr {0.3e6 * max($t - 1.5e-6, 0.0)}]
        set vout [expr {min($ramp, 0.6003 + $overshoot)}]
        if {$t > 4e-6} {
            set vout [expr {0.6003 + $overshoot * exp(-($t - 4e-6) / 0.3e-6)}]
        }
        dict lappend columns vout $vout
        dict lappend columns en_a [edge $t 1e-6]
        dict lappend columns fast_a [expr {$t > 9.5e-6 ? $fast_end : 0.0}]
        dict lappend columns idd [expr {$t < 1e-6 ? 2.3e-9 : 16.5e-6}]
    }
    list $times $columns
}
lassign [entry_waveform 0.0 0.0] times columns
set figures [measure::wake_entry_figures $times [dict get $columns vout] [dict get $columns en_a] \
    [dict get $columns fast_a] [dict get $columns idd] 0.5 1.2]
set expected [expr {(1.5e-6 + 0.6003 * 0.999 / 0.3e6 - 1e-6) * 1e6}]
check entry_wake [near [dict get $figures wake_us] $expected 1e-4]
check entry_settled [near [dict get $figures settled_mv] 0.3 1e-6]
check entry_slew [near [dict get $figures slew_vus] 0.3 1e-3]
check entry_idd [near [dict get $figures idd_on_ua] 16.5 1e-6]
lassign [entry_waveform 0.03 0.0] times columns
set figures [measure::wake_entry_figures $times [dict get $columns vout] [dict get $columns en_a] \
    [dict get $columns fast_a] [dict get $columns idd] 0.5 1.2]
check entry_wake_overshoot [near [dict get $figures wake_us] $expected 1e-4]
check entry_settle_overshoot [near [dict get $figures settle_us] \
    [expr {3.0 + 0.3 * log(0.03 / (0.001 * 0.6003))}] 5e-3]
lassign [entry_waveform 0.0 1.0] times columns
must_fail entry_fast_at_end {measure::wake_entry_figures $times [dict get $columns vout] \
    [dict get $columns en_a] [dict get $columns fast_a] [dict get $columns idd] 0.5 1.2}
must_fail entry_no_en_a {measure::wake_entry_figures $times [dict get $columns vout] \
    [dict get $columns fast_a] [dict get $columns fast_a] [dict get $columns idd] 0.5 1.2}

# value_at and decay_tau: residues of either sign, tau 2.5 us and 5 us
check value_at_known [near [measure::value_at {0 1 2} {0 0.4 1.2} 1.25] 0.6 1e-12]
check value_at_sample [near [measure::value_at {0 1 2} {0 0.4 1.2} 1] 0.4 1e-12]
must_fail value_at_before {measure::value_at {1 2} {0 1} 0.5}
must_fail value_at_after {measure::value_at {1 2} {0 1} 2.5}
lassign [sampled 5e-9 30e-6 {0.6 - 0.004 * exp(-$t / 2.5e-6)}] times values
check decay_below [near [measure::decay_tau $times $values 0.6 2e-6] 2.5e-6 5e-9]
lassign [sampled 5e-9 30e-6 {0.6 + 0.004 * exp(-$t / 5e-6)}] times values
check decay_above [near [measure::decay_tau $times $values 0.6 2e-6] 5e-6 5e-9]
must_fail decay_no_residue {measure::decay_tau $times $values 0.6 29.9e-6}
lassign [sampled 5e-9 3e-6 {0.6 + 0.004 * exp(-$t / 5e-6)}] times values
must_fail decay_too_short {measure::decay_tau $times $values 0.6 1e-6}

# core_step_parameters on a written core_steps table: en_a crosses at 1 us,
# the bias current ramps to 0.5 uA by 1.5 us, bias_ok rises at 1.6 us,
# vmid lands 10 mV under 0.5998 V and decays with tau_div, and is lifted by
# 0.5 mV where the slew ends. VOUT slews at 0.3 V/us from 2 us (0.55 us
# after 90 % of the current) to 0.5997 V, is kicked at 26 us (tau 0.2 us),
# steps to 0.5999 V with fast_a at 30 us, is kicked at 40 us (tau 0.15 us),
# steps by 1.2 mV when fast_a falls at 44 us and falls with tau 50 ns from
# 48 us. The supply draws 16.5 uA, 21.5 uA with fast_a and 2.3 nA in
# power-down.
proc steps_waveform {path kick_at tau_div} {
    set text "time v(vout) v(vdda) i(Vdda) v(kick) v(en_a) v(fast_a) v(bias_ok) v(xdut.xloop.vmid) @n.xdut.xloop.xibias.xp3.nsg13_lv_pmos\[ids\]\n"
    set slew_end [expr {2e-6 + (0.5997 - 0.3e6 * 0.2e-6) / 0.3e6}]
    for {set index 0} {$index <= 17600} {incr index} {
        set t [expr {$index * 5e-9}]
        set on [expr {[edge $t 1e-6] - [edge $t 48e-6]}]
        set fast [expr {[edge $t 30e-6] - [edge $t 44e-6]}]
        set kick [expr {0.4 - 0.2 * [edge $t $kick_at] - 0.2 * [edge $t 40e-6]}]
        set bias [expr {$t < 1e-6 || $t > 48e-6 ? 0.0 : 0.5e-6 * min(($t - 1e-6) / 0.5e-6, 1.0)}]
        set residue [expr {-0.01 * exp(-($t - 1e-6) / $tau_div)}]
        if {$t >= $slew_end} {
            set residue [expr {$residue + 0.0005 * exp(-($t - $slew_end) / $tau_div)}]
        }
        set vmid [expr {$t < 1e-6 ? 0.0 : 0.5998 + $residue}]
        if {$t < 2e-6} {
            set vout 0.0
        } elseif {$t < $kick_at} {
            set vout [expr {min(0.3e6 * ($t - 2e-6), 0.5997)}]
        } elseif {$t < 30e-6} {
            set vout [expr {0.5997 - 0.01 * exp(-($t - $kick_at) / 0.2e-6)}]
        } elseif {$t < 40e-6} {
            set vout [expr {0.5999 - 0.0002 * exp(-($t - 30e-6) / 0.1e-6)}]
        } elseif {$t < 44.0025e-6} {
            set vout [expr {0.5999 - 0.01 * exp(-($t - 40e-6) / 0.15e-6)}]
        } elseif {$t < 48e-6} {
            set vout [expr {0.5997 + 0.0014 * exp(-max($t - 44.03e-6, 0.0) / 0.2e-6)}]
        } else {
            set vout [expr {0.5997 * exp(-($t - 48e-6) / 50e-9)}]
        }
        set idd [expr {$t < 1.5e-6 || $t > 48e-6 ? 2.3e-9 : ($t < 30e-6 || $t > 44e-6 ? 16.5e-6 : 21.5e-6)}]
        append text [format "%.9e %.9e 1.2 %.9e %.6e %.6e %.6e %.6e %.9e %.9e\n" $t $vout \
            [expr {-$idd}] $kick [expr {1.2 * $on}] [expr {1.2 * $fast}] [expr {1.2 * [edge $t 1.6e-6]}] $vmid $bias]
    }
    write_file $path $text
}
steps_waveform [file join $scratch steps.dat] 26e-6 2.5e-6
set parameters [measure::core_step_parameters [measure::read_table [file join $scratch steps.dat]] 1.2]
foreach {name expected tolerance} {
    T_START_US 0.45 0.002  T_DRIVE_US 0.55 0.002  T_BIAS_OK_US 0.6 0.002
    LAND_MV -10 0.02  TAU_DIV_US 2.5 0.005  KICK_MV 0.5 0.01
    TAU_NORMAL_US 0.2 0.002  TAU_FAST_US 0.15 0.002  SLEW_NORMAL_VUS 0.3 0.001
    ERROR_MV -0.3 0.001  FAST_STEP_MV 0.2 0.001  FAST_OFF_MV 1.2 0.01
    IDD_ON_UA 16.5 0.001  IDD_FAST_UA 5.0 0.001  IDD_PD_NA 2.3 0.001  TAU_PD_NS 50 1
} {
    check steps_[string tolower $name] [expr {[dict exists $parameters $name]
        && [near [dict get $parameters $name] $expected $tolerance]}]
}
steps_waveform [file join $scratch steps.dat] 26e-6 6e-6
must_fail steps_residue_left {measure::core_step_parameters [measure::read_table [file join $scratch steps.dat]] 1.2}
steps_waveform [file join $scratch steps.dat] 60e-6 2.5e-6
must_fail steps_no_kick {measure::core_step_parameters [measure::read_table [file join $scratch steps.dat]] 1.2}
check case_model_steps_no_bias.dat [file exists [file join $cases model_steps_no_bias.dat]]
must_fail steps_no_bias {measure::core_step_parameters [measure::read_table [file join $cases model_steps_no_bias.dat]] 1.2}

# core_fast_parameters: 0.45 V/us from 1.5 us, en_a and fast_a together or
# apart, and a run that stops before VOUT reaches 60 % of mid-supply
proc fast_waveform {path fast_at slope stop} {
    set text "time v(vout) v(vdda) v(en_a) v(fast_a)\n"
    for {set index 0} {$index * 5e-9 <= $stop} {incr index} {
        set t [expr {$index * 5e-9}]
        set vout [expr {min($slope * max($t - 1.5e-6, 0.0), 0.5999)}]
        append text [format "%.9e %.9e 1.2 %.6e %.6e\n" $t $vout [expr {1.2 * [edge $t 1e-6]}] \
            [expr {1.2 * [edge $t $fast_at]}]]
    }
    write_file $path $text
}
fast_waveform [file join $scratch fast.dat] 1e-6 0.45e6 7e-6
set parameters [measure::core_fast_parameters [measure::read_table [file join $scratch fast.dat]] 1.2]
check fast_slew [near [dict get $parameters SLEW_FAST_VUS] 0.45 0.001]
fast_waveform [file join $scratch fast.dat] 1e-6 0.225e6 7e-6
set parameters [measure::core_fast_parameters [measure::read_table [file join $scratch fast.dat]] 1.2]
check fast_slew_half [near [dict get $parameters SLEW_FAST_VUS] 0.225 0.001]
fast_waveform [file join $scratch fast.dat] 3e-6 0.45e6 7e-6
must_fail fast_apart {measure::core_fast_parameters [measure::read_table [file join $scratch fast.dat]] 1.2}
fast_waveform [file join $scratch fast.dat] 1e-6 0.45e6 2e-6
must_fail fast_short {measure::core_fast_parameters [measure::read_table [file join $scratch fast.dat]] 1.2}

check case_model_wake_garbled.dat [file exists [file join $cases model_wake_garbled.dat]]
must_fail model_wake_garbled {measure::read_table [file join $cases model_wake_garbled.dat]}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

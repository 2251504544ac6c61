# ---------------------------------------------------------------------------
# run.tcl  unit tests of the waveform measurements
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_unit_[pid]]
file mkdir $scratch

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc must_fail {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: no error raised"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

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
set params_text "t_en 2.3e-6\nvddd 1.2\nsettle_band 0.001\n"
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
# Post script end to end
# ---------------------------------------------------------------------------
file copy -force [file join $scratch low.dat] [file join $scratch wake.dat]
set env(SIGNOFF_DIR) $scratch
set output [exec tclsh [file join $root scripts wake_post.tcl]]
check post_prints_figures [regexp {settle_us = 7\.10} $output]
check post_prints_error [regexp {error_mv = 2(\.0+)?\M} $output]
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

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

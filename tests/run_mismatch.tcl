# ---------------------------------------------------------------------------
# run_mismatch.tcl  unit tests of the mismatch sample table
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts mismatch_table.tcl]

set cases   [file join $root tests cases]
set good    [file join $cases mismatch]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_mismatch_[pid]]
file mkdir $scratch

proc sample {seed error} {
    dict create seed $seed error $error
}

proc seeds {samples} {
    lmap sample $samples {dict get $sample seed}
}

# A copy of the good run in which script changes one thing
proc variant {name script} {
    global good scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $good $folder
    uplevel 1 [list set folder $folder]
    uplevel 1 $script
    return $folder
}

# ---------------------------------------------------------------------------
# Statistics, worst and outside
# ---------------------------------------------------------------------------
# -1, 1, 3, -9: mean -1.5, sigma sqrt(83 / 3) with N - 1
set stats [mismatch::statistics {-1 1 3 -9}]
check sigma_known [near [dict get $stats sigma] 5.259911279 1e-8]
check mean_known [near [dict get $stats mean] -1.5 1e-12]
check least_greatest [expr {[dict get $stats least] == -9 && [dict get $stats greatest] == 3}]
must_fail sigma_one_value {mismatch::statistics {2.0}}

set high_first [list [sample 1 -9.0] [sample 2 3.0] [sample 3 -1.0] [sample 4 1.0]]
set high_last  [list [sample 4 1.0] [sample 3 -1.0] [sample 2 3.0] [sample 1 -9.0]]
check worst_high_first [expr {[seeds [mismatch::worst $high_first 2]] eq {1 2}}]
check worst_high_last [expr {[seeds [mismatch::worst $high_last 2]] eq {1 2}}]
check worst_tie_by_seed [expr {[seeds [mismatch::worst [list [sample 7 -2.0] [sample 5 2.0]] 2]] eq {5 7}}]
check worst_fewer [expr {[llength [mismatch::worst $high_first 9]] == 4}]
check outside_sign [expr {[seeds [mismatch::outside $high_last 6.0]] eq {1}}]
check outside_both [expr {[seeds [mismatch::outside [list [sample 9 6.5] [sample 3 -7.0] [sample 4 5.9]] 6.0]] eq {3 9}}]

# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
set out [file join $scratch mismatch.rst]
file delete $out
check write_good [expr {![catch {mismatch::write $good $out "test run"} count] && $count == 0}]
set text [expr {[file exists $out] ? [mismatch::slurp $out] : ""}]
check text_names_run [string match "*from the run of\n.. test run.*" $text]
check text_tt_row [regexp -line {^tt +4 +0 +-1\.500 +5\.260 +-9\.000 +3\.000 +1$} $text]
check text_low_row [regexp -line {^low_current +3 +0 +0\.167 +2\.021 +-2\.000 +2\.000 +0$} $text]
check text_outside [regexp -line {^tt +4 +-9\.000$} $text]
check text_views [string match "*``refbuf_ota`` is simulated from its extracted layout and ``refbuf_div``*" [string map {\n " "} $text]]
check corners_in_order [expr {[mismatch::run_corners $good] eq {tt low_current}}]

# a sample without a number is recorded as a failure, and the run fails
set folder [variant garbled {
    file copy -force [file join $cases mismatch_garbled.log] [file join $folder offset tt_sample_3 run.log]
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel "error_sigma,\"tt, sigma of 3 samples\",[dict get [mismatch::statistics {-1 1 -9}] sigma],mV,schematic"
    puts $channel "error_sigma,\"low_current, sigma of 3 samples\",2.0207259421636903,mV,schematic"
    close $channel
}]
check garbled_recorded [expr {![catch {mismatch::write $folder $out "test run"} count] && $count == 1}]
check garbled_listed [regexp -line {^tt +3 +error_mv = 1\.2\.3$} [mismatch::slurp $out]]
check garbled_script_fails [expr {[catch {exec tclsh [file join $root scripts mismatch_table.tcl] $folder $out run}] \
    && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1}]

# unreadable runs
foreach name {mismatch_garbled.log mismatch_no_seed.sp mismatch_wrong_sigma.csv} {
    check case_$name [file exists [file join $cases $name]]
}
must_fail no_seed {mismatch::write [variant no_seed {
    file copy -force [file join $cases mismatch_no_seed.sp] [file join $folder offset tt_sample_2 run.sp]
}] $out run}
must_fail wrong_sigma {mismatch::write [variant wrong_sigma {
    file copy -force [file join $cases mismatch_wrong_sigma.csv] [file join $folder values.csv]
}] $out run}
must_fail sample_gap {mismatch::write [variant gap {
    file delete -force [file join $folder offset tt_sample_2]
}] $out run}
must_fail no_values {mismatch::write [variant no_values {
    file delete [file join $folder values.csv]
}] $out run}
must_fail no_samples {mismatch::write $scratch $out run}
check script_fails_unreadable [expr {[catch {exec tclsh [file join $root scripts mismatch_table.tcl] $scratch $out run}] \
    && [lindex $::errorCode 2] == 2}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# ---------------------------------------------------------------------------
# flow_bench.tcl  sequencer through the OpenROAD flow, with its figures
# ---------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_reports.tcl]

set design   refbuf_seq
set platform ihp-sg13g2
set corners  {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------
# Runs a command with its output in log. A failure raises an error that
# ends with the log's last lines. The bench's own time limit in
# signoff/refbuf.toml ends a step that hangs.
proc run_step {name log command} {
    if {![catch {exec {*}$command >& $log}]} {
        return
    }
    set tail ""
    if {[file readable $log]} {
        set lines [split [string trimright [flow_reports::read_text $log]] "\n"]
        set tail [join [lrange $lines end-19 end] "\n"]
    }
    error "$name failed, see $log\n$tail"
}

proc require_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "missing or empty $path"
    }
    return $path
}

# One corner's slacks, in an OpenROAD session that loads that corner's
# Liberty alone.
proc timing_script {odb spef sdc liberty} {
    string map [list @ODB@ $odb @SPEF@ $spef @SDC@ $sdc @LIBERTY@ $liberty] {
        read_db {@ODB@}
        read_liberty {@LIBERTY@}
        set ::clock_tree_built 1
        read_sdc {@SDC@}
        read_spef {@SPEF@}
        report_parasitic_annotation
        report_units
        report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
        report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
    }
}

proc antenna_script {odb} {
    string map [list @ODB@ $odb] {
        read_db {@ODB@}
        check_antennas
    }
}

proc write_script {path text} {
    set channel [open $path w]
    puts $channel [string trim $text]
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
proc main {} {
    global root design platform corners env

    foreach tool {make openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the OpenROAD flow's Makefile"
    }
    set platform_dir [file join $env(FLOW_HOME) platforms $platform]

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow_work]
    }
    file mkdir $work
    cd $work

    # Flow
    # Earlier results are removed, so that make reruns every step.
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder $platform $design]
    }
    set config [file join $root flow $design.mk]
    run_step "flow" [file join $work flow.log] \
        [list make -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$config WORK_HOME=$work]

    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]
    set odb  [require_file [file join $results 6_final.odb]]
    set spef [require_file [file join $results 6_final.spef]]
    require_file [file join $results 6_final.gds]
    set sdc  [require_file [file join $root flow $design.sdc]]

    # Route violations
    set route_log [flow_reports::read_text [file join $logs 5_2_route.log]]
    set drc_report [flow_reports::read_text [file join $reports 5_route_drc.rpt]]
    set drc [flow_reports::route_drc_count $route_log $drc_report]

    set script [write_script [file join $work antennas.tcl] [antenna_script $odb]]
    set log [file join $work antennas.log]
    run_step "antenna check" $log [list openroad -no_init -threads 2 -exit $script]
    set antennas [flow_reports::antenna_count [flow_reports::read_text $log]]

    # Slacks
    set slacks [dict create]
    foreach {corner liberty} $corners {
        set liberty [require_file [file join $platform_dir lib $liberty]]
        set script [write_script [file join $work timing_$corner.tcl] \
            [timing_script $odb $spef $sdc $liberty]]
        set log [file join $work timing_$corner.log]
        run_step "timing at $corner" $log [list openroad -no_init -threads 2 -exit $script]
        set text [flow_reports::read_text $log]
        flow_reports::check_annotation $text
        dict set slacks $corner [flow_reports::worst_slacks $text]
    }

    # Figures
    puts "route_violations = [expr {$drc + $antennas}]"
    foreach corner {slow fast} {
        foreach kind {setup hold} {
            puts [format "%s_slack_%s_ns = %.4f" $kind $corner [dict get $slacks $corner $kind]]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {main} message]} {
        puts stderr "flow_bench: $message"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# crossings.tcl  benches at the crossings of the supply and temperature ranges
# ---------------------------------------------------------------------------
# tclsh scripts/crossings.tcl ?-jobs N? ?-corners a,b? ?-table FILE? ?-rst FILE?
#                             ?-config FILE? ?-reuse? BENCH ...
#
# Every MOS corner is crossed with 0 and 85 C, VDDA at 1.08 and 1.32 V, and
# rhigh and MIM at bcs and wcs. VDDD sits at the other end of its range from
# VDDA. The corners are written into a configuration under build/crossings
# that includes signoff/refbuf.toml, or the file given with -config, so the
# benches and rows are the sign-off ones.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set jobs    8
set only    {}
set table   ""
set rst     ""
set reuse   0
set base    signoff/refbuf.toml
set benches {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -jobs    { set jobs  [lindex $argv [incr index]] }
        -corners { set only  [split [lindex $argv [incr index]] ,] }
        -table   { set table [lindex $argv [incr index]] }
        -rst     { set rst   [lindex $argv [incr index]] }
        -config  { set base  [lindex $argv [incr index]] }
        -reuse   { set reuse 1 }
        default  { lappend benches $word }
    }
}
if {![llength $benches]} {
    puts stderr "crossings: name at least one bench"
    exit 2
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
proc corner_name {process temp vdd passives} {
    format "%s_%dc_%s_%s" $process $temp [string map {. v} [format %.2f $vdd]] $passives
}

set corners {}
set text "# written by scripts/crossings.tcl\ninclude = \"$base\"\nname = \"crossings\"\n"
foreach process {tt ss ff sf fs} {
    foreach temp {0 85} {
        foreach vdd {1.08 1.32} {
            foreach passives {bcs wcs} {
                set name [corner_name $process $temp $vdd $passives]
                set vddd [expr {$vdd == 1.08 ? 1.32 : 1.08}]
                lappend corners $name
                append text "\n\[\[corner\]\]\n"
                append text [format "%-8s= \"%s\"\n" name $name]
                append text [format "%-8s= \"%s\"\n" process $process]
                append text [format "%-8s= %.2f\n" vdd $vdd]
                append text [format "%-8s= %d\n" temp $temp]
                foreach kind {res cap hbt} {
                    append text [format "%-8s= \"%s\"\n" $kind $passives]
                }
                append text [format "%-8s= {vddd = %.2f}\n" params $vddd]
            }
        }
    }
}

if {[llength $only]} {
    foreach name $only {
        if {$name ni $corners} {
            puts stderr "crossings: no corner $name"
            exit 2
        }
    }
    set corners $only
}

set folder [file join build crossings]
file mkdir $folder
set config [file join $folder crossings_[file rootname [file tail $base]].toml]
set channel [open $config w]
puts -nonewline $channel $text
close $channel

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# signoff prints one line of figures per run and one line per row. A run
# that printed nothing for a corner is listed as such in the table.
set out [file join $folder [join $benches _]]
# Mismatch rows stay at their own corner, so samples are left out here.
set command [list signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j $jobs --out $out]
set log [file join $folder [join $benches _].log]
if {$reuse} {
    # -reuse reads the log of the last run of the same benches
    if {![file readable $log]} {
        puts stderr "crossings: no log $log to reuse"
        exit 2
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set status "not rerun"
} else {
    puts "crossings: [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
}

set figures [dict create]
set rows    {}
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) (\S+)((?: \w+=\S+)*): (.*)$} $line -> bench corner settings values]} {
        foreach pair [split $values ,] {
            if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} {
                dict set figures $corner [string trim "$bench $settings"] $name $value
            }
        }
    } elseif {[regexp {^row (\w+), ([^:]*): (.*)$} $line -> row verdict detail]} {
        lappend rows [list $row $verdict $detail]
    }
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
# One line per run: corner, bench and settings, then its figures. Rows that
# signoff found missed follow with its own words.
set lines {}
foreach corner $corners {
    if {![dict exists $figures $corner]} {
        lappend lines [list $corner "" "no figures printed"]
        continue
    }
    dict for {run values} [dict get $figures $corner] {
        set shown {}
        dict for {name value} $values {
            lappend shown "$name $value"
        }
        lappend lines [list $corner $run [join $shown ", "]]
    }
}

# The commit names the design that the figures belong to
if {[catch {exec git describe --always --dirty} commit]} {
    puts stderr "crossings: no commit to name: $commit"
    exit 2
}
set report "Crossings run by scripts/crossings.tcl at commit $commit: [join $benches {, }] on [llength $corners] corners, signoff exit status $status.\n\n"
foreach line $lines {
    append report [format "%-18s %-26s %s\n" {*}$line]
}
append report "\n"
foreach row $rows {
    lassign $row name verdict detail
    if {![string match "met *" $verdict]} {
        append report "row $name $verdict: $detail\n"
    }
}
puts $report

if {$table ne ""} {
    set channel [open $table w]
    puts -nonewline $channel $report
    close $channel
}

# ---------------------------------------------------------------------------
# Summary for the datasheet
# ---------------------------------------------------------------------------
# One line per corner. Each column is the smallest or largest value of one
# figure over the runs of a bench whose settings match the pattern, so a
# figure that no run printed shows as a dash.
#        heading          bench      settings           figure            pick
set columns {
    {"gain dB"            loop       ""                 gain_db           min}
    {"UGB kHz"            loop       "cload=20p fast=0" ugb_khz           min}
    {"PM deg"             loop       "*"                pm_deg            min}
    {"PSRR dB"            psrr       ""                 rejection_db      min}
    {"PD nA"              pd         ""                 idda_na           max}
    {"start gnd us"       startup    ""                 gnd_us            max}
    {"start vdd us"       startup    ""                 vdd_us            max}
    {"start park us"      startup    ""                 parked_us         max}
    {"bias PM deg"        bias_loop  ""                 pm_deg            min}
    {"sat mV"             margin     ""                 sat_mv            min}
    {"branch %"           margin     ""                 branch_pct        min}
    {"ok rise"            biasok     ""                 trip_rise_ratio   min}
    {"ok fall"            biasok     ""                 trip_fall_ratio   min}
    {"settle us"          wake       "*"                settle_us         max}
    {"ready us"           wake       "*"                ready_us          max}
    {"margin us"          wake       "*"                ready_margin_us   min}
    {"error mV"           wake       "*"                error_mv          max}
    {"overshoot %"        wake       "*"                overshoot_pct     max}
}

proc pick_value {figures corner bench pattern figure pick} {
    if {![dict exists $figures $corner]} {
        return ""
    }
    set found {}
    dict for {run values} [dict get $figures $corner] {
        set settings [string trim [string range $run [string length $bench] end]]
        if {[lindex $run 0] ne $bench} continue
        if {$pattern eq "" ? $settings ne "" : ![string match $pattern $settings]} continue
        if {[dict exists $values $figure]} {
            lappend found [dict get $values $figure]
        }
    }
    if {![llength $found]} {
        return ""
    }
    return [format %.4g [tcl::mathfunc::$pick {*}$found]]
}

if {$rst ne ""} {
    set used {}
    foreach column $columns {
        if {[lindex $column 1] in $benches} {
            lappend used $column
        }
    }

    # an RST simple table, one row per corner
    set rows [list [list corner {*}[lmap column $used {lindex $column 0}]]]
    foreach corner $corners {
        set row [list $corner]
        foreach column $used {
            lassign $column heading bench pattern figure pick
            set value [pick_value $figures $corner $bench $pattern $figure $pick]
            lappend row [expr {$value eq "" ? "--" : $value}]
        }
        lappend rows $row
    }
    set widths {}
    foreach index [lsearch -all [lindex $rows 0] *] {
        lappend widths [tcl::mathfunc::max {*}[lmap row $rows {string length [lindex $row $index]}]]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set stamp [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set text ".. Written by scripts/crossings.tcl (make crossings) on $stamp at commit\n"
    append text ".. $commit from [file tail $log]. Do not edit by hand.\n\n$rule\n"
    foreach row $rows number [lsearch -all $rows *] {
        append text [string trimright [join [lmap cell $row width $widths {format "%-${width}s" $cell}] "  "]] "\n"
        if {$number == 0} {
            append text "$rule\n"
        }
    }
    append text "$rule\n"
    set channel [open $rst w]
    puts -nonewline $channel $text
    close $channel
}

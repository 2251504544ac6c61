# ---------------------------------------------------------------------------
# crossings.tcl  benches at the crossings of the supply and temperature ranges
# ---------------------------------------------------------------------------
# tclsh scripts/crossings.tcl ?-jobs N? ?-corners a,b? ?-table FILE? BENCH ...
#
# Every MOS corner is crossed with 0 and 85 C, VDDA at 1.08 and 1.32 V, and
# rhigh and MIM at bcs and wcs. VDDD sits at the other end of its range from
# VDDA. The corners are written into build/crossings/crossings.toml, which
# includes signoff/refbuf.toml, so the benches and rows are the sign-off ones.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set jobs    8
set only    {}
set table   ""
set benches {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -jobs    { set jobs  [lindex $argv [incr index]] }
        -corners { set only  [split [lindex $argv [incr index]] ,] }
        -table   { set table [lindex $argv [incr index]] }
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
set text "# written by scripts/crossings.tcl\ninclude = \"signoff/refbuf.toml\"\nname = \"crossings\"\n"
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
set config [file join $folder crossings.toml]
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
puts "crossings: [join $command]"
set status [catch {exec {*}$command 2>@1} output]
set log [file join $folder [join $benches _].log]
set channel [open $log w]
puts $channel $output
close $channel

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

set report "Crossings run by scripts/crossings.tcl: [join $benches {, }] on [llength $corners] corners, signoff exit status $status.\n\n"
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

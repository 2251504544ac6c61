# ---------------------------------------------------------------------------
# mismatch_table.tcl  offset tails over many mismatch samples
# ---------------------------------------------------------------------------
# tclsh scripts/mismatch_table.tcl SPEC OUT.rst "RUN"
#
# SPEC is the spec folder of a `signoff sim ... offset --samples N` run.
# Exits with 1 when a sample printed no figure, after writing OUT.rst, and
# with 2 on a folder that it cannot read.

package require csv

namespace eval mismatch {
    variable bench   offset
    variable figure  error_mv
    variable row     error_sigma
    variable bound   6.0
    variable listed  5
    variable corners {tt slow_cold fast_hot low_current high_current}
}

proc mismatch::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------
# One sample folder as a dict: seed, and either error (mV) or failure (why
# the run gave no figure). A folder without its deck or seed is unreadable.
proc mismatch::read_sample {folder} {
    variable figure
    set deck [slurp [file join $folder run.sp]]
    if {![regexp -line {^\.option\s+seed=(\d+)} $deck -> seed]} {
        error "$folder/run.sp sets no seed"
    }
    set sample [dict create seed $seed]

    set log_path [file join $folder run.log]
    if {![file readable $log_path]} {
        dict set sample failure "no run.log"
        return $sample
    }
    set values [regexp -all -inline -line "^$figure = (\\S+)\\s*$" [slurp $log_path]]
    set values [lmap {line value} $values {set value}]
    if {![llength $values]} {
        dict set sample failure "no $figure in run.log"
    } elseif {[llength $values] > 1} {
        dict set sample failure "$figure printed [llength $values] times"
    } elseif {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [lindex $values 0]]} {
        dict set sample failure "$figure = [lindex $values 0]"
    } else {
        dict set sample error [lindex $values 0]
    }
    return $sample
}

# Sample folders of one corner, in sample order. The numbers must run from
# 1 without a gap, so that a lost folder cannot go unseen.
proc mismatch::corner_samples {spec corner} {
    variable bench
    set numbered {}
    foreach folder [glob -nocomplain -type d [file join $spec $bench ${corner}_sample_*]] {
        if {![regexp {_sample_(\d+)$} $folder -> number]} {
            error "$folder is not a sample folder"
        }
        lappend numbered [list [scan $number %d] $folder]
    }
    if {![llength $numbered]} {
        error "no sample of $bench at $corner in $spec"
    }
    set samples {}
    set expected 1
    foreach entry [lsort -integer -index 0 $numbered] {
        lassign $entry number folder
        if {$number != $expected} {
            error "sample $expected of $bench at $corner is missing"
        }
        set sample [read_sample $folder]
        dict set sample number $number
        lappend samples $sample
        incr expected
    }
    return $samples
}

# Corners with samples, in the order of the configuration's corners.
proc mismatch::run_corners {spec} {
    variable bench
    variable corners
    set found {}
    foreach folder [glob -nocomplain -type d [file join $spec $bench *_sample_*]] {
        regexp {^(.*)_sample_\d+$} [file tail $folder] -> corner
        if {$corner ni $found} {
            lappend found $corner
        }
    }
    if {![llength $found]} {
        error "no sample folder of $bench in $spec"
    }
    set ordered [lmap corner $corners {expr {$corner in $found ? $corner : [continue]}}]
    return [concat $ordered [lsort [lmap corner $found {expr {$corner in $corners ? [continue] : $corner}}]]]
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
# The sigma divides by N - 1, as the error_sigma row does.
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values give no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# The count samples of largest magnitude, largest first, lower seed first on
# a tie.
proc mismatch::by_magnitude {left right} {
    set left_size  [expr {abs([dict get $left error])}]
    set right_size [expr {abs([dict get $right error])}]
    if {$left_size != $right_size} {
        return [expr {$left_size > $right_size ? -1 : 1}]
    }
    expr {[dict get $left seed] - [dict get $right seed]}
}

proc mismatch::by_seed {left right} {
    expr {[dict get $left seed] - [dict get $right seed]}
}

proc mismatch::worst {samples count} {
    lrange [lsort -command mismatch::by_magnitude $samples] 0 [expr {$count - 1}]
}

# Samples outside plus or minus bound, in seed order.
proc mismatch::outside {samples bound} {
    set found {}
    foreach sample [lsort -command mismatch::by_seed $samples] {
        if {abs([dict get $sample error]) > $bound} {
            lappend found $sample
        }
    }
    return $found
}

# The sigma that signoff judged for this corner, from values.csv, which must
# agree with the one recomputed here from the same samples.
proc mismatch::judged_sigma {values_path corner count} {
    variable row
    set lines [split [string trim [slurp $values_path]] "\n"]
    set header [csv::split [lindex $lines 0]]
    foreach name {row where value} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "$values_path has no $name column"
        }
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[lindex $fields $column(row)] eq $row
                && [lindex $fields $column(where)] eq "$corner, sigma of $count samples"} {
            set value [lindex $fields $column(value)]
            if {![string is double -strict $value]} {
                error "$values_path: $row at $corner is '$value'"
            }
            return $value
        }
    }
    error "$values_path has no $row row for $count samples at $corner"
}

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
# Blocks as the first sample's cells.spice heads them: extracted or not.
proc mismatch::views {spec corner} {
    variable bench
    set cells [slurp [file join $spec $bench ${corner}_sample_1 cells.spice]]
    set extracted {}
    set schematic {}
    foreach {line name how} [regexp -all -inline -line {^\* (refbuf_\w+)(, extracted by \w+)?\s*$} $cells] {
        if {$how ne ""} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "cannot tell the blocks of the $bench run"
    }
    list $extracted $schematic
}

# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
proc mismatch::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    join $lines "\n"
}

proc mismatch::paragraph {text} {
    set lines {}
    set line ""
    foreach word [split [string trim $text] " "] {
        if {$word eq ""} continue
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc mismatch::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc mismatch::names {blocks} {
    set blocks [lmap block $blocks {string cat "``" $block "``"}]
    if {[llength $blocks] < 2} {
        return [join $blocks]
    }
    return "[join [lrange $blocks 0 end-1] {, }] and [lindex $blocks end]"
}

proc mismatch::mv {value} {
    format %.3f $value
}

# Writes the document and returns the number of samples without a figure.
proc mismatch::write {spec out_path run} {
    variable bound
    variable listed
    set corners [run_corners $spec]
    lassign [views $spec [lindex $corners 0]] extracted schematic

    set statistics {}
    set worst {}
    set beyond {}
    set failures {}
    foreach corner $corners {
        set samples [corner_samples $spec $corner]
        set good [lmap sample $samples {expr {[dict exists $sample error] ? $sample : [continue]}}]
        foreach sample $samples {
            if {[dict exists $sample failure]} {
                lappend failures [list $corner [dict get $sample seed] [dict get $sample failure]]
            }
        }
        set stats [statistics [lmap sample $good {dict get $sample error}]]
        set count [llength $samples]
        set judged [judged_sigma [file join $spec values.csv] $corner [llength $good]]
        if {abs($judged - [dict get $stats sigma]) > 1e-6 * max(1.0, abs($judged))} {
            error "sigma at $corner is [dict get $stats sigma] mV here and $judged mV in values.csv"
        }
        set outside [outside $good $bound]
        lappend statistics [list $corner $count [expr {$count - [llength $good]}] \
            [mv [dict get $stats mean]] [mv [dict get $stats sigma]] \
            [mv [dict get $stats least]] [mv [dict get $stats greatest]] [llength $outside]]
        foreach sample [worst $good $listed] {
            lappend worst [list $corner [dict get $sample seed] [mv [dict get $sample error]]]
        }
        foreach sample $outside {
            lappend beyond [list $corner [dict get $sample seed] [mv [dict get $sample error]]]
        }
    }

    set title "Reference buffer output error over mismatch samples"
    set text ".. Written by scripts/mismatch_table.tcl from the run of\n"
    append text ".. $run.\n.. Do not edit by hand.\n\n"
    append text "[string repeat = [string length $title]]\n$title\n[string repeat = [string length $title]]\n\n"

    append text [heading "1 Run" =] "\n\n"
    set views "Every block is simulated from its schematic."
    if {[llength $extracted]} {
        set views "[names $extracted] [expr {[llength $extracted] > 1 ? "are" : "is"}] simulated\
            from [expr {[llength $extracted] > 1 ? "their extracted layouts" : "its extracted layout"}]\
            and [names $schematic] from [expr {[llength $schematic] > 1 ? "their schematics" : "its schematic"}]."
    }
    append text [paragraph "The offset bench (benches/offset.sp) enables the analog core with the\
        fast leg off and 20 pF on VOUT, and prints the signed error of VOUT from 0.5·VDDA,\
        averaged from 28 to 30 us. Each sample draws the PDK's device mismatch with a fixed\
        seed, its sample number, and the same seeds serve every corner. $views"]

    append text [heading "2 Statistics" =] "\n\n"
    append text [paragraph "The statistics of the samples that printed a figure are given\
        below. The sigma divides by N - 1, as the error_sigma row does, and agrees with the\
        value that signoff judged in the same run. The specification holds the sigma at tt\
        to 4 mV."]
    append text [table {Corner Samples Failed "Mean mV" "Sigma mV" "Least mV" "Greatest mV" "Outside ±6 mV"} $statistics] "\n\n"

    append text [heading "3 Worst samples" =] "\n\n"
    append text [paragraph "The samples of largest magnitude at each corner, five at most,\
        are listed below."]
    append text [table {Corner Seed "Error mV"} $worst] "\n\n"

    append text [heading "4 Samples outside ±6 mV" =] "\n\n"
    if {[llength $beyond]} {
        append text [paragraph "Every sample whose error lies outside ±6 mV is listed below."]
        append text [table {Corner Seed "Error mV"} $beyond] "\n\n"
    } else {
        append text [paragraph "No sample lies outside ±6 mV."]
    }

    append text [heading "5 Failed runs" =] "\n\n"
    if {[llength $failures]} {
        append text [paragraph "The sample runs below printed no figure and are left out of\
            the statistics."]
        append text [table {Corner Seed Reason} $failures] "\n"
    } else {
        append text "Every sample run printed its figure.\n"
    }

    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
    return [llength $failures]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: mismatch_table.tcl SPEC OUT.rst RUN"
        exit 2
    }
    lassign $argv spec out_path run
    if {[catch {mismatch::write $spec $out_path $run} failed]} {
        puts stderr "mismatch_table: $failed"
        exit 2
    }
    if {$failed} {
        puts stderr "mismatch_table: $failed sample runs printed no figure"
        exit 1
    }
    puts "mismatch_table: wrote $out_path"
}

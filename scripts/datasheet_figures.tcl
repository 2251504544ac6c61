# ---------------------------------------------------------------------------
# datasheet_figures.tcl  per-corner figures table from a sign-off run
# ---------------------------------------------------------------------------
# tclsh scripts/datasheet_figures.tcl CONFIG VALUES.csv OUT.rst "RUN"
#
# CONFIG is the sign-off configuration whose [[spec]] rows (and those of the
# files it includes) give each row's limit and unit. VALUES.csv is the
# spec/values.csv that `signoff run` leaves. RUN names the run in the
# comment at the head of OUT.rst.

package require csv

if {[llength $argv] != 4} {
    puts stderr "usage: datasheet_figures.tcl CONFIG VALUES.csv OUT.rst RUN"
    exit 2
}
lassign $argv config values_path out_path run_name
set corners {tt slow_cold fast_hot low_current high_current}

proc slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Rows and their limits
# ---------------------------------------------------------------------------
# Only the keys of [[spec]] tables that this table needs are read: name,
# figure, min, max, unit, samples, statistic and stretch.
proc read_specs {path} {
    set specs {}
    set text [slurp $path]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set specs [read_specs $included]
    }
    set current {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current] && [dict exists $current name]} {
                lappend specs $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create kind spec] : {}}]
            continue
        }
        if {![dict size $current]} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {$key in {name figure min max unit samples statistic stretch}} {
                dict set current $key [string trim $value {"}]
            }
        }
    }
    if {[dict size $current] && [dict exists $current name]} {
        lappend specs $current
    }
    return $specs
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
set values [dict create]
set statistics [dict create]
set lines [split [string trim [slurp $values_path]] "\n"]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "datasheet_figures: $values_path has an unknown header"
    exit 2
}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        puts stderr "datasheet_figures: cannot read '$line'"
        exit 2
    }
    lassign $fields row where value
    # a sigma row gives only its statistic, as signoff computed it
    if {[regexp {sigma of (\d+) samples} $where -> count]} {
        dict set statistics $row [list $count $value]
        continue
    }
    dict lappend values $row [list [lindex [split $where " ,"] 0] $value]
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
# Each cell is the worst value of the row at that corner over its settings:
# the smallest for a lone minimum, the largest otherwise. A mismatch row
# gives its statistic over the samples, or the range of every sample.
proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} { lappend parts "≥ [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend parts "≤ [dict get $spec max]" }
    set text "[join $parts {, }]$unit"
    if {[dict exists $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# The view of each bench's figures. Every transistor bench runs the OTA and
# the cascode bias generator from their extracted layouts, and the blocks
# that are not drawn yet from their schematics.
set views [dict create \
    wake extracted wake_core extracted loop extracted psrr extracted offset extracted pd extracted \
    startup extracted bias_loop extracted biasok extracted noise extracted kick extracted \
    model "model, extracted" seq "model, RTL" flow "routed layout"]

proc view_of {spec} {
    global views
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {![dict exists $views $bench]} {
        error "no view known for the figure [dict get $spec figure]"
    }
    dict get $views $bench
}

proc sigma {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + ($number - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

set rows [list [list Row View {*}$corners Limit]]
set samples [list [list Row View Samples Result Limit]]
foreach spec [read_specs $config] {
    set name [dict get $spec name]
    set pick [expr {[dict exists $spec min] && ![dict exists $spec max] ? "min" : "max"}]

    if {[dict exists $statistics $name]} {
        lassign [dict get $statistics $name] count value
        lappend samples [list $name [view_of $spec] $count [format "sigma %.3g" $value] [limit_text $spec]]
        continue
    }
    if {![dict exists $values $name]} continue
    if {[dict exists $spec samples]} {
        set numbers [lmap pair [dict get $values $name] {lindex $pair 1}]
        if {[dict exists $spec statistic] && [dict get $spec statistic] eq "sigma"} {
            set result [format "sigma %.3g" [sigma $numbers]]
        } else {
            set result [format "%.3g to %.3g" [tcl::mathfunc::min {*}$numbers] [tcl::mathfunc::max {*}$numbers]]
        }
        lappend samples [list $name [view_of $spec] [llength $numbers] $result [limit_text $spec]]
        continue
    }

    set line [list $name [view_of $spec]]
    foreach corner $corners {
        set found [lmap pair [dict get $values $name] {
            expr {[lindex $pair 0] eq $corner ? [lindex $pair 1] : [continue]}
        }]
        lappend line [expr {[llength $found] ? [format %.4g [tcl::mathfunc::$pick {*}$found]] : "--"}]
    }
    lappend line [limit_text $spec]
    lappend rows $line
}

proc simple_table {rows} {
    set widths {}
    foreach index [lsearch -all [lindex $rows 0] *] {
        lappend widths [tcl::mathfunc::max {*}[lmap row $rows {string length [lindex $row $index]}]]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach row $rows number [lsearch -all $rows *] {
        append text [string trimright [join [lmap cell $row width $widths {format "%-${width}s" $cell}] "  "]] "\n"
        if {$number == 0} {
            append text "$rule\n"
        }
    }
    return "$text$rule\n"
}

set text ".. Written by scripts/datasheet_figures.tcl from the spec/values.csv of\n"
append text ".. $run_name. Do not edit by hand.\n\n"
append text [simple_table $rows]
if {[llength $samples] > 1} {
    append text "\n.. Mismatch rows, 30 fixed-seed samples at tt\n\n"
    append text [simple_table $samples]
}
set channel [open $out_path w]
puts -nonewline $channel $text
close $channel
puts "datasheet_figures: [expr {[llength $rows] - 1}] rows and [expr {[llength $samples] - 1}] mismatch rows in $out_path"

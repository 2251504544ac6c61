# ---------------------------------------------------------------------------
# datasheet_figures.tcl  per-corner figures table from a sign-off run
# ---------------------------------------------------------------------------
# tclsh scripts/datasheet_figures.tcl CONFIG VALUES.csv OUT.rst "RUN"
#
# CONFIG is the sign-off configuration whose [[spec]] rows (and those of the
# files it includes) give each row's limit and unit. VALUES.csv is the
# spec/values.csv that `signoff run` leaves. RUN names the run in the
# comment at the head of each table.
#
# Rows with no limit are printed figures. They stay out of OUT.rst, and the
# rows of each bench that has any go to figures_BENCH.rst beside it, with
# the rows of the same figures that have a limit.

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
# figure, min, max, unit, samples, statistic, stretch, corners and at.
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
            if {$key in {name figure min max unit samples statistic stretch corners at}} {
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
    set words [split [lindex [split $where ,] 0] " "]
    dict lappend values $row [list [lindex $words 0] $value [join [lrange $words 1 end] " "]]
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
# Each cell is the worst value of the row at that corner over its settings:
# the smallest for a lone minimum, the largest otherwise. A mismatch row
# gives its statistic over the samples, or the range of every sample.
proc limit_text {spec {with_unit 1}} {
    set unit [expr {[dict exists $spec unit] && $with_unit ? " [dict get $spec unit]" : ""}]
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

proc has_limit {spec} {
    expr {[dict exists $spec min] || [dict exists $spec max]}
}

set specs [read_specs $config]
set rows [list [list Row View {*}$corners Limit]]
set samples [list [list Row View Samples Result Limit]]
foreach spec $specs {
    set name [dict get $spec name]
    if {![has_limit $spec]} continue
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

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------
# The settings that a row's at table asks for, each as signoff writes it in
# values.csv (names in order, name=value, joined by spaces).
proc settings_of {spec} {
    if {![dict exists $spec at]} {
        return [list ""]
    }
    set text [string trim [dict get $spec at] "{} "]
    set pattern {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)}
    set choices {}
    foreach {match name value} [regexp -all -inline $pattern $text] {
        set words [regexp -all -inline {[^\s,\[\]"]+} $value]
        dict set choices [string tolower $name] $words
    }
    set settings [list ""]
    foreach name [lsort [dict keys $choices]] {
        set longer {}
        foreach setting $settings {
            foreach word [dict get $choices $name] {
                lappend longer [string trim "$setting $name=$word"]
            }
        }
        set settings $longer
    }
    return $settings
}

proc corners_of {spec} {
    global corners
    if {![dict exists $spec corners]} {
        return $corners
    }
    regexp -all -inline {[^\s,\[\]"]+} [dict get $spec corners]
}

# Every corner and setting of a printed row must have a value, because
# nothing else reports one that is lost.
set printed [dict create]
set missing {}
foreach spec $specs {
    if {[has_limit $spec] || [dict exists $spec samples]} continue
    set name [dict get $spec name]
    set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    foreach setting [settings_of $spec] {
        foreach corner [corners_of $spec] {
            set hits [lsearch -all -inline -exact -index 0 [lsearch -all -inline -exact -index 2 $found $setting] $corner]
            if {![llength $hits]} {
                lappend missing "$name at [string trim "$corner $setting"]"
            }
        }
    }
    dict lappend printed [lindex [split [dict get $spec figure] .] 0] [dict get $spec figure]
}
if {[llength $missing]} {
    puts stderr "datasheet_figures: $values_path has no value for [join $missing {, }]"
    exit 1
}

# One table for each bench with printed rows, a line for each setting.
set tables [dict create]
dict for {bench figures} $printed {
    set lines [list [list Row Setting View {*}$corners Unit Limit]]
    foreach spec $specs {
        if {[dict get $spec figure] ni $figures || [dict exists $spec samples]} continue
        set name [dict get $spec name]
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set pick [expr {[dict exists $spec min] && ![dict exists $spec max] ? "min" : "max"}]
        foreach setting [settings_of $spec] {
            set line [list $name [expr {$setting eq "" ? "default" : $setting}] [view_of $spec]]
            foreach corner $corners {
                set numbers [lmap entry $found {
                    expr {[lindex $entry 0] eq $corner && [lindex $entry 2] eq $setting ? [lindex $entry 1] : [continue]}
                }]
                lappend line [expr {[llength $numbers] ? [format %.4g [tcl::mathfunc::$pick {*}$numbers]] : "--"}]
            }
            lappend line [expr {[dict exists $spec unit] ? [dict get $spec unit] : "--"}]
            lappend line [expr {[has_limit $spec] ? [limit_text $spec 0] : "none"}]
            lappend lines $line
        }
    }
    dict set tables $bench $lines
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

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
set head ".. Written by scripts/datasheet_figures.tcl from the spec/values.csv of\n"
append head ".. $run_name. Do not edit by hand.\n\n"

set text $head
append text [simple_table $rows]
if {[llength $samples] > 1} {
    append text "\n.. Mismatch rows, 30 fixed-seed samples at tt\n\n"
    append text [simple_table $samples]
}
set channel [open $out_path w]
puts -nonewline $channel $text
close $channel
puts "datasheet_figures: [expr {[llength $rows] - 1}] rows and [expr {[llength $samples] - 1}] mismatch rows in $out_path"

dict for {bench lines} $tables {
    set path [file join [file dirname $out_path] figures_$bench.rst]
    set channel [open $path w]
    puts -nonewline $channel "$head[simple_table $lines]"
    close $channel
    puts "datasheet_figures: [expr {[llength $lines] - 1}] lines of bench $bench in $path"
}

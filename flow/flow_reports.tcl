# ---------------------------------------------------------------------------
# flow_reports.tcl  readers of the flow's route and timing reports
# ---------------------------------------------------------------------------
namespace eval flow_reports {}

# ---------------------------------------------------------------------------
# Files and numbers
# ---------------------------------------------------------------------------
proc flow_reports::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Decimal numbers only, so that INF, NaN and hex are refused.
proc flow_reports::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "unreadable $what: \"$text\""
    }
    return [expr {double($text)}]
}

# Last whole number that pattern captures in text. A full stop after it
# ends the log's sentence.
proc flow_reports::last_count {text pattern what} {
    set counts [regexp -all -inline -line -- $pattern $text]
    if {[llength $counts] == 0} {
        error "no $what found"
    }
    regsub {\.$} [lindex $counts end] {} count
    if {![string is digit -strict $count]} {
        error "unreadable $what: \"$count\""
    }
    return [scan $count %d]
}

# ---------------------------------------------------------------------------
# Detailed route and antennas
# ---------------------------------------------------------------------------
# The route log gives the count after each pass of the router, and the DRC
# report lists the violations of the last pass, one entry each. Both must
# agree.
proc flow_reports::route_drc_count {log_text report_text} {
    set count [last_count $log_text {Number of violations = (\S+)\s*$} \
        "violation count in the route log"]
    set entries [regexp -all -line {^\s*violation type:} $report_text]
    if {$entries != $count} {
        error "route log counts $count violations, DRC report lists $entries"
    }
    return $count
}

proc flow_reports::antenna_count {text} {
    return [last_count $text {Found (\S+) net violations} "antenna net count"]
}

proc flow_reports::check_annotation {text} {
    foreach kind {unannotated {partially unannotated}} {
        set count [last_count $text "Found (\\S+) $kind drivers" "$kind driver count"]
        if {$count != 0} {
            error "$count $kind drivers in the parasitics"
        }
    }
}

# ---------------------------------------------------------------------------
# Slacks
# ---------------------------------------------------------------------------
# Nanoseconds in one time unit of the report, from its report_units line
# (for example " time 1ps").
proc flow_reports::time_scale {text} {
    if {![regexp -line {^\s*time\s+(\S+)\s*$} $text -> unit]} {
        error "no time unit in the timing report"
    }
    if {![regexp {^([0-9.eE+-]*)([fpnum]?)s$} $unit -> multiple prefix]} {
        error "unknown time unit \"$unit\""
    }
    if {$multiple eq ""} {
        set multiple 1
    }
    set prefixes {f 1e-6 p 1e-3 n 1.0 u 1e3 m 1e6 {} 1e9}
    return [expr {[number $multiple "time unit"] * [dict get $prefixes $prefix]}]
}

# Worst setup and hold slack in ns of a report_checks -format end listing:
# the least slack over every endpoint of the max sections and of the min
# sections.
proc flow_reports::worst_slacks {text} {
    set scale [time_scale $text]
    set worst [dict create]
    set kind ""
    foreach line [split $text "\n"] {
        if {[regexp {^(max|min)_delay/\S+ group } $line -> delay]} {
            set kind [expr {$delay eq "max" ? "setup" : "hold"}]
            continue
        }
        if {![regexp {\((MET|VIOLATED)\)\s*$} $line]} {
            continue
        }
        if {$kind eq ""} {
            error "endpoint outside a section: $line"
        }
        if {![regexp {^\s*\S+(?:\s+\([^)]*\))?\s+(\S+)\s+(\S+)\s+(\S+)\s+\((?:MET|VIOLATED)\)\s*$} \
                $line -> required actual slack]} {
            error "unreadable endpoint line: $line"
        }
        number $required "required time"
        number $actual "arrival time"
        set slack [expr {[number $slack "slack"] * $scale}]
        if {![dict exists $worst $kind] || $slack < [dict get $worst $kind]} {
            dict set worst $kind $slack
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $worst $kind]} {
            error "no $kind endpoint in the timing report"
        }
    }
    return $worst
}

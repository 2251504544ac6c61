# ---------------------------------------------------------------------------
# merge_fingers.tcl  parallel fingers of an extracted block as one device
# ---------------------------------------------------------------------------
# tclsh scripts/merge_fingers.tcl EXTRACTED SCHEMATIC OUTPUT
#
# Magic gives every finger a device of its own, and every other finger of a
# row faces the other way. ngspice then evaluates a few hundred PSP
# instances in the OTA, and in power-down the 80 folding-source fingers
# alone held Newton to 19 iterations a time point. Fingers with the same
# model, length, width and nets become one device with ng fingers, with
# their junction areas and perimeters summed, as the kit's subcircuit takes
# them from an extractor. Each device faces the way of the schematic's
# device on the same gate and nets. Capacitors and every other line pass
# unchanged.

if {[llength $argv] != 3} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED SCHEMATIC OUTPUT"
    exit 2
}
lassign $argv extracted_path schematic_path output_path

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # join continuation lines
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        error "unreadable value $text"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $unit]}]
}

# ---------------------------------------------------------------------------
# Orientation of each schematic device
# ---------------------------------------------------------------------------
set facing [dict create]
foreach line [read_lines $schematic_path] {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^[Xx]} [lindex $words 0]] || [llength $words] < 6} continue
    lassign $words name drain gate source bulk model
    if {![string match sg13_* $model]} continue
    set key [list $model $gate [lsort [list $drain $source]] $bulk]
    dict set facing $key [list $drain $source]
}

# ---------------------------------------------------------------------------
# Groups of fingers
# ---------------------------------------------------------------------------
set groups [dict create]
set order {}
set others {}
foreach line [read_lines $extracted_path] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] >= 6 && [regexp {^X} [lindex $words 0]] && [string match sg13_* [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
                error "unreadable parameter $word in $name"
            }
            dict set params $key $text
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                error "$name has no $key"
            }
        }
        # pre_layout is declared by the kit's MOS subcircuits and read by none
        # of them. Any other parameter, m above all, would be lost in the merge.
        foreach key [dict keys $params] {
            if {$key ni {w l ad as pd ps pre_layout}} {
                error "$name has parameter $key, which the merge would drop"
            }
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $pair $bulk [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 first $name]
        }
        dict with groups $key {
            incr count
            # areas and perimeters follow the finger's own drain and source
            if {$drain eq [lindex $pair 0]} {
                set ad [expr {$ad + [value [dict get $params ad]]}]
                set as [expr {$as + [value [dict get $params as]]}]
                set pd [expr {$pd + [value [dict get $params pd]]}]
                set ps [expr {$ps + [value [dict get $params ps]]}]
            } else {
                set ad [expr {$ad + [value [dict get $params as]]}]
                set as [expr {$as + [value [dict get $params ad]]}]
                set pd [expr {$pd + [value [dict get $params ps]]}]
                set ps [expr {$ps + [value [dict get $params pd]]}]
            }
        }
        continue
    }
    lappend others $line
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
set lines {}
set devices 0
set fingers 0
foreach line $others {
    if {[regexp -nocase {^\.ends} $line]} {
        foreach key $order {
            lassign $key model gate pair bulk w_text l_text
            set group [dict get $groups $key]
            lassign $pair first second
            set drain $first
            set source $second
            set schematic_key [list $model $gate $pair $bulk]
            if {[dict exists $facing $schematic_key]} {
                lassign [dict get $facing $schematic_key] drain source
            }
            # the sums are the first net's, so they swap with the nets
            set ad [dict get $group ad]
            set as [dict get $group as]
            set pd [dict get $group pd]
            set ps [dict get $group ps]
            if {$drain ne $first} {
                lassign [list $as $ad $ps $pd] ad as pd ps
            }
            set count [dict get $group count]
            set width [expr {$count * [value $w_text]}]
            incr devices
            incr fingers $count
            lappend lines [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [dict get $group first] $drain $gate $source $bulk $model $width $l_text $count $ad $as $pd $ps]
        }
    }
    lappend lines $line
}

set channel [open $output_path w]
puts $channel "* Written by scripts/merge_fingers.tcl from [file tail $extracted_path]: $fingers fingers as $devices devices"
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "merge_fingers: $fingers fingers as $devices devices in $output_path"

# ---------------------------------------------------------------------------
# area_estimate.tcl  macro area from drawn blocks and device areas
# ---------------------------------------------------------------------------
namespace eval area {}

# Device area of one subcircuit in um2. Each MOS device (W is the total
# width over its fingers) and each resistor body counts with 0.5 um on
# every side, so that small switches are not taken as nothing.
proc area::device_area {path cell} {
    if {![file readable $path]} {
        error "area: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set inside 0
    set found  0
    set total  0.0
    set count  0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model ""
        set sizes [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set sizes [string tolower $key] [area::microns $value $line]
            } elseif {![dict size $sizes]} {
                set model $word
            }
        }
        if {![regexp {^(sg13_lv_[np]mos|rhigh|rppd|rsil)$} $model]} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "area: no $key on '$line'"
            }
        }
        set total [expr {$total + ([dict get $sizes w] + 1.0) * ([dict get $sizes l] + 1.0)}]
        incr count
    }
    if {$found != 1} {
        error "area: subcircuit $cell found $found times in $path"
    }
    if {$count == 0} {
        error "area: no kit device in $cell"
    }
    return $total
}

# A SPICE length in um
proc area::microns {value line} {
    set scale [dict create u 1.0 n 1e-3 m 1e3 p 1e-6]
    if {[regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([unmp]?)$} $value -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "area: unreadable size '$value' on '$line'"
}

# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
# drawn: block -> drawn area; undrawn: list of blocks. Each undrawn block
# gets its device area times the larger ratio of drawn to device area seen
# on the drawn blocks.
proc area::estimate {cells drawn undrawn} {
    set ratio 0.0
    set rows {}
    dict for {block area} $drawn {
        set devices [area::device_area [file join $cells $block.spice] $block]
        set ratio [expr {max($ratio, $area / $devices)}]
        lappend rows [list $block $devices $area drawn]
    }
    if {$ratio <= 0} {
        error "area: no drawn block to scale from"
    }
    foreach block $undrawn {
        set devices [area::device_area [file join $cells $block.spice] $block]
        lappend rows [list $block $devices [expr {$devices * $ratio}] estimated]
    }
    list $ratio $rows
}

# ---------------------------------------------------------------------------
# Areas of a run
# ---------------------------------------------------------------------------
# A drawn block's area is the figure BLOCK.area_um2 of its sign-off report;
# the sequencer's is the standard-cell area in the stock flow's final report.
proc area::read_area {source block} {
    if {[string is double -strict $source]} {
        return $source
    }
    if {![file readable $source]} {
        error "area: cannot read $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[string match *.json $source]} {
        package require json
        set figures [dict get [json::json2dict $text] figures]
        if {![dict exists $figures $block.area_um2]} {
            error "area: $source has no figure $block.area_um2"
        }
        return [dict get $figures $block.area_um2]
    }
    if {[regexp {Design area ([0-9.]+) um\^2} $text -> value]} {
        return $value
    }
    error "area: no design area in $source"
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
# tclsh scripts/area_estimate.tcl CELLS OUT.rst RUN BLOCK=SOURCE... -- BLOCK...
# SOURCE is an area in um2, a sign-off report.json or a flow report log.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5 || "--" ni $argv} {
        puts stderr "usage: area_estimate.tcl CELLS OUT.rst RUN BLOCK=AREA... -- BLOCK..."
        exit 2
    }
    lassign $argv cells out run
    set split   [lsearch -exact $argv --]
    set drawn   [dict create]
    set logic   {}
    foreach pair [lrange $argv 3 [expr {$split - 1}]] {
        if {![regexp {^(\w+)=(.+)$} $pair -> block source]
                || [catch {area::read_area $source $block} value]
                || ![string is double -strict $value] || $value <= 0} {
            puts stderr "area_estimate: bad area '$pair'"
            exit 1
        }
        if {[file exists [file join $cells $block.spice]]} {
            dict set drawn $block $value
        } else {
            lappend logic [list $block $value]
        }
    }
    if {[catch {area::estimate $cells $drawn [lrange $argv [expr {$split + 1}] end]} result]} {
        puts stderr "area_estimate: $result"
        exit 1
    }
    lassign $result ratio rows

    set total 0.0
    set lines {}
    foreach row $rows {
        lassign $row block devices area source
        set total [expr {$total + $area}]
        lappend lines [format "%-13s  %11.0f  %10.0f  %-44s" $block $devices $area \
            [expr {$source eq "drawn" ? "drawn" : [format "estimated, %.1f x device area" $ratio]}]]
    }
    foreach row $logic {
        lassign $row block area
        set total [expr {$total + $area}]
        lappend lines [format "%-13s  %11s  %10.0f  %-44s" $block -- $area "standard cells after the stock flow"]
    }
    set rule "=============  ===========  ==========  ============================================"
    set channel [open $out w]
    puts $channel ".. Written by scripts/area_estimate.tcl from the $run."
    puts $channel ".. Do not edit by hand.\n"
    puts $channel $rule
    puts $channel [string trimright [format "%-13s  %11s  %10s  %-44s" Block "Device um2" "Area um2" Source]]
    puts $channel $rule
    foreach line $lines {
        puts $channel [string trimright $line]
    }
    puts $channel [string trimright [format "%-13s  %11s  %10.0f  %-44s" "macro" -- $total "sum, before the blocks' own spacing"]]
    puts $channel $rule
    close $channel
    puts [format "macro_area_um2 = %.0f" $total]
}

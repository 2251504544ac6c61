# ---------------------------------------------------------------------------
# run_rules.tcl  tests of the GDS layout rule checks
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root scripts layout_rules.tcl]
set case_dir [file join $root tests cases rules]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_rules_[pid]]
file mkdir $scratch

namespace eval gdsw {}

# ---------------------------------------------------------------------------
# GDS writer
# ---------------------------------------------------------------------------
proc gdsw::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    set bits [expr {($exponent << 56) | $mantissa}]
    if {$sign} {
        set bits [expr {$bits - 2**63}]
    }
    return [binary format W $bits]
}

# kind: 0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 string
proc gdsw::record {type kind {values {}}} {
    switch -- $kind {
        0 { set body "" }
        1 - 2 { set body [binary format S* $values] }
        3 { set body [binary format I* $values] }
        5 {
            set body ""
            foreach value $values {
                append body [real8 $value]
            }
        }
        6 {
            set body [encoding convertto ascii $values]
            if {[string length $body] % 2} {
                append body "\x00"
            }
        }
    }
    return [binary format Scc [expr {[string length $body] + 4}] $type $kind]$body
}

# cells: list of {name elements}, elements in database units.
proc gdsw::library {cells metres_per_dbu} {
    set data [record 0x00 2 600]
    append data [record 0x01 2 {125 1 1 0 0 0 125 1 1 0 0 0}]
    append data [record 0x02 6 rules]
    append data [record 0x03 5 [list [expr {$metres_per_dbu / 1e-6}] \
        $metres_per_dbu]]
    foreach {name elements} $cells {
        append data [record 0x05 2 {125 1 1 0 0 0 125 1 1 0 0 0}]
        append data [record 0x06 6 $name]
        foreach element $elements {
            append data [element $element]
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    return $data
}

proc gdsw::element {element} {
    set kind [lindex $element 0]
    switch -- $kind {
        boundary {
            lassign $element - layer datatype xy
            set data [record 0x08 0]
            append data [record 0x0D 2 $layer] [record 0x0E 2 $datatype]
            append data [record 0x10 3 $xy]
        }
        path {
            lassign $element - layer datatype width type xy
            set data [record 0x09 0]
            append data [record 0x0D 2 $layer] [record 0x0E 2 $datatype]
            append data [record 0x21 2 $type] [record 0x0F 3 $width]
            append data [record 0x10 3 $xy]
        }
        text {
            lassign $element - layer texttype x y string
            set data [record 0x0C 0]
            append data [record 0x0D 2 $layer] [record 0x16 2 $texttype]
            append data [record 0x10 3 [list $x $y]] [record 0x19 6 $string]
        }
        sref - aref {
            lassign $element - name mirror angle mag xy colrow
            set data [record [expr {$kind eq "sref" ? 0x0A : 0x0B}] 0]
            append data [record 0x12 6 $name]
            if {$mirror || $angle != 0 || $mag != 1} {
                append data [record 0x1A 1 [expr {$mirror ? -32768 : 0}]]
                if {$mag != 1} {
                    append data [record 0x1B 5 $mag]
                }
                if {$angle != 0} {
                    append data [record 0x1C 5 $angle]
                }
            }
            if {$kind eq "aref"} {
                append data [record 0x13 2 $colrow]
            }
            append data [record 0x10 3 $xy]
        }
    }
    append data [record 0x11 0]
    return $data
}

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------
# Lengths in um. Directives, one a line:
#   units UM_PER_DBU
#   cell NAME
#   rect LAYER DATATYPE X0 Y0 X1 Y1
#   poly LAYER DATATYPE X Y X Y ...
#   path LAYER DATATYPE WIDTH TYPE X Y X Y ...
#   text LAYER TEXTTYPE X Y STRING
#   place CELL X Y ?rotate ANGLE? ?mirror? ?mag M?
#   array CELL X Y COLUMNS ROWS PITCH_X PITCH_Y ?rotate ANGLE? ?mirror?
#   input missing|empty|truncate|drop-endlib|garble-type|garble-length
#   argument CELL
#   expect exit N
#   expect NAME VALUE ?TOLERANCE?
#   expect absent NAME
#   expect output REGEXP
#   expect count REGEXP N
#   expect error REGEXP
proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set case [dict create units 0.001 cells {} input gds argument {} \
        expects {}]
    set cell {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path line $number: not a list"
        }
        set words $line
        switch -- [lindex $words 0] {
            units {
                dict set case units [lindex $words 1]
            }
            cell {
                set cell [lindex $words 1]
                dict set case cells $cell {}
            }
            rect - poly - path - text - place - array {
                if {$cell eq ""} {
                    error "$path line $number: shape before any cell"
                }
                dict set case cells $cell [concat [dict get $case cells $cell] \
                    [list $words]]
            }
            input {
                dict set case input [lindex $words 1]
            }
            argument {
                dict set case argument [lindex $words 1]
            }
            expect {
                dict lappend case expects [lrange $words 1 end]
            }
            default {
                error "$path line $number: unknown directive [lindex $words 0]"
            }
        }
    }
    if {[llength [dict get $case expects]] == 0} {
        error "$path: no expectations"
    }
    return $case
}

proc to_dbu {value units} {
    set scaled [expr {$value / $units}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "$value um is off the $units um grid"
    }
    return $rounded
}

proc dbu_list {values units} {
    set result {}
    foreach value $values {
        lappend result [to_dbu $value $units]
    }
    return $result
}

proc transform_options {words} {
    set options [dict create rotate 0 mirror 0 mag 1]
    for {set index 0} {$index < [llength $words]} {incr index} {
        switch -- [lindex $words $index] {
            rotate { dict set options rotate [lindex $words [incr index]] }
            mirror { dict set options mirror 1 }
            mag { dict set options mag [lindex $words [incr index]] }
            default { error "unknown placement option [lindex $words $index]" }
        }
    }
    return $options
}

proc case_gds {case} {
    set units [dict get $case units]
    set cells {}
    dict for {name shapes} [dict get $case cells] {
        set elements {}
        foreach words $shapes {
            switch -- [lindex $words 0] {
                rect {
                    lassign [dbu_list [lrange $words 3 6] $units] x0 y0 x1 y1
                    lappend elements [list boundary [lindex $words 1] \
                        [lindex $words 2] [list $x0 $y0 $x1 $y0 $x1 $y1 \
                        $x0 $y1 $x0 $y0]]
                }
                poly {
                    set xy [dbu_list [lrange $words 3 end] $units]
                    lappend xy {*}[lrange $xy 0 1]
                    lappend elements [list boundary [lindex $words 1] \
                        [lindex $words 2] $xy]
                }
                path {
                    lappend elements [list path [lindex $words 1] \
                        [lindex $words 2] [to_dbu [lindex $words 3] $units] \
                        [lindex $words 4] [dbu_list [lrange $words 5 end] $units]]
                }
                text {
                    lassign $words - layer texttype x y string
                    lappend elements [list text $layer $texttype \
                        [to_dbu $x $units] [to_dbu $y $units] $string]
                }
                place {
                    lassign $words - child x y
                    set options [transform_options [lrange $words 4 end]]
                    lappend elements [list sref $child [dict get $options mirror] \
                        [dict get $options rotate] [dict get $options mag] \
                        [dbu_list [list $x $y] $units]]
                }
                array {
                    lassign $words - child x y columns rows pitch_x pitch_y
                    set options [transform_options [lrange $words 8 end]]
                    set xy [dbu_list [list $x $y \
                        [expr {$x + $columns * $pitch_x}] $y \
                        $x [expr {$y + $rows * $pitch_y}]] $units]
                    lappend elements [list aref $child [dict get $options mirror] \
                        [dict get $options rotate] [dict get $options mag] \
                        $xy [list $columns $rows]]
                }
            }
        }
        lappend cells $name $elements
    }
    return [gdsw::library $cells [expr {$units * 1e-6}]]
}

proc write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Byte offset of the first record of a type.
proc find_record {data wanted} {
    set pos 0
    while {$pos + 4 <= [string length $data]} {
        binary scan $data @${pos}Sucu length type
        if {$type == $wanted} {
            return $pos
        }
        incr pos $length
    }
    error "record type $wanted not found"
}

proc prepare {case path} {
    set input [dict get $case input]
    if {$input eq "missing"} {
        return
    }
    if {$input eq "empty"} {
        write_binary $path ""
        return
    }
    set data [case_gds $case]
    switch -- $input {
        gds {}
        truncate {
            set data [string range $data 0 [expr {[string length $data] * 3 / 5}]]
        }
        drop-endlib {
            set data [string range $data 0 end-4]
        }
        garble-type {
            set pos [find_record $data 0x10]
            set data [string replace $data $pos+2 $pos+2 "\x7f"]
        }
        garble-length {
            set pos [find_record $data 0x10]
            set data [string replace $data $pos $pos+1 [binary format S 6]]
        }
        default {
            error "unknown input $input"
        }
    }
    write_binary $path $data
}

# ---------------------------------------------------------------------------
# Running a case
# ---------------------------------------------------------------------------
proc run_checker {path argument} {
    global checker scratch
    set error_file [file join $scratch stderr.txt]
    set command [list [info nameofexecutable] $checker $path]
    if {$argument ne ""} {
        lappend command $argument
    }
    set status 0
    if {[catch {exec {*}$command 2> $error_file} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
            set output "$code: $output"
        }
    }
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    return [list $status $output $errors]
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line - name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Returns a list of misses, empty when the case holds.
proc judge {case status output errors} {
    set found [figures $output]
    set misses {}
    set lines [split $output "\n"]
    foreach expect [dict get $case expects] {
        lassign $expect what first second
        switch -- $what {
            exit {
                if {$status != $first} {
                    lappend misses "exit $status, $first expected"
                }
            }
            absent {
                if {[dict exists $found $first]} {
                    lappend misses "$first printed as [dict get $found $first]"
                }
            }
            output {
                if {[lsearch -regexp $lines $first] < 0} {
                    lappend misses "no output line matches {$first}"
                }
            }
            count {
                set count [llength [lsearch -all -regexp $lines $first]]
                if {$count != $second} {
                    lappend misses "$count lines match {$first}, $second expected"
                }
            }
            error {
                if {![regexp -- $first $errors]} {
                    lappend misses "error output does not match {$first}"
                }
            }
            default {
                set tolerance [expr {$second eq "" ? 5e-5 : $second}]
                if {![dict exists $found $what]} {
                    lappend misses "$what not printed"
                } elseif {![string is double -strict [dict get $found $what]]} {
                    lappend misses "$what = [dict get $found $what] is not a number"
                } elseif {abs([dict get $found $what] - $first) > $tolerance} {
                    lappend misses "$what = [dict get $found $what], $first expected"
                }
            }
        }
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $case_dir *.txt]]
if {[llength $files] == 0} {
    puts "no cases in $case_dir"
    incr failed
}
foreach file $files {
    set name [file rootname [file tail $file]]
    set path [file join $scratch $name.gds]
    if {[catch {
        set case [read_case $file]
        prepare $case $path
        lassign [run_checker $path [dict get $case argument]] status output errors
        judge $case $status $output $errors
    } misses]} {
        set misses [list "could not run: $misses"]
    }
    if {[llength $misses]} {
        incr failed
        puts "FAIL $name"
        foreach miss $misses {
            puts "    $miss"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

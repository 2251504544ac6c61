# ---------------------------------------------------------------------------
# layout_rules.tcl  latch-up and wide-metal spacing measured on GDS
# ---------------------------------------------------------------------------

namespace eval gds {}
namespace eval region {}
namespace eval rules {}

# ---------------------------------------------------------------------------
# Rule values
# ---------------------------------------------------------------------------
set rules::lu_limit_um 20.0
set rules::cell_budget 200000

# name      layer  datatype  rule     space   width   run
set rules::metal_rules {
    metal1     8   0   M1.e     0.22    0.30    1.0
    metal1     8   0   M1.f     0.60   10.0    10.0
    metal2    10   0   M2.e     0.24    0.39    1.0
    metal2    10   0   M2.f     0.60   10.0    10.0
    metal3    30   0   M3.e     0.24    0.39    1.0
    metal3    30   0   M3.f     0.60   10.0    10.0
    metal4    50   0   M4.e     0.24    0.39    1.0
    metal4    50   0   M4.f     0.60   10.0    10.0
    metal5    67   0   M5.e     0.24    0.39    1.0
    metal5    67   0   M5.f     0.60   10.0    10.0
    topmetal2 134  0   TM2.bR   5.0     5.0    50.0
}

# name         layer  datatype
set rules::lu_layers {
    activ          1   0
    gatpoly        5   0
    cont           6   0
    nsd_block      7  21
    psd           14   0
    nwell         31   0
    pwell_block   46  21
}
set rules::inductor_layer {27 0}

# ---------------------------------------------------------------------------
# GDS records
# ---------------------------------------------------------------------------
# type  name  data kind (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 string)
foreach {type name kind} {
    0x00 HEADER       2    0x01 BGNLIB       2    0x02 LIBNAME      6
    0x03 UNITS        5    0x04 ENDLIB       0    0x05 BGNSTR       2
    0x06 STRNAME      6    0x07 ENDSTR       0    0x08 BOUNDARY     0
    0x09 PATH         0    0x0A SREF         0    0x0B AREF         0
    0x0C TEXT         0    0x0D LAYER        2    0x0E DATATYPE     2
    0x0F WIDTH        3    0x10 XY           3    0x11 ENDEL        0
    0x12 SNAME        6    0x13 COLROW       2    0x15 NODE         0
    0x16 TEXTTYPE     2    0x17 PRESENTATION 1    0x19 STRING       6
    0x1A STRANS       1    0x1B MAG          5    0x1C ANGLE        5
    0x1F REFLIBS      6    0x20 FONTS        6    0x21 PATHTYPE     2
    0x22 GENERATIONS  2    0x23 ATTRTABLE    6    0x26 ELFLAGS      1
    0x2A NODETYPE     2    0x2B PROPATTR     2    0x2C PROPVALUE    6
    0x2D BOX          0    0x2E BOXTYPE      2    0x2F PLEX         3
    0x30 BGNEXTN      3    0x31 ENDEXTN      3    0x34 STRCLASS     1
    0x36 FORMAT       2    0x37 MASK         6    0x38 ENDMASKS     0
    0x39 LIBDIRSIZE   2    0x3A SRFNAME      6    0x3B LIBSECUR     2
} {
    set gds::record_name([expr {$type}]) $name
    set gds::record_kind([expr {$type}]) $kind
}

set gds::library_records {
    LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS
    LIBDIRSIZE SRFNAME LIBSECUR
}
set gds::element_records {
    LAYER DATATYPE XY WIDTH PATHTYPE BGNEXTN ENDEXTN SNAME STRANS MAG ANGLE
    COLROW TEXTTYPE PRESENTATION STRING ELFLAGS PLEX NODETYPE BOXTYPE
}

proc gds::real8 {bits} {
    set exponent [expr {($bits >> 56) & 0x7f}]
    set mantissa [expr {$bits & 0x00ffffffffffffff}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**($exponent - 64)}]
    if {$bits < 0} {
        set value [expr {-$value}]
    }
    return $value
}

proc gds::payload {data pos length kind} {
    set size [expr {$length - 4}]
    set start [expr {$pos + 4}]
    switch -- $kind {
        0 {
            if {$size != 0} {
                error "record at byte $pos carries $size bytes where none belong"
            }
            return {}
        }
        1 - 2 {
            if {$size % 2 || $size == 0} {
                error "record at byte $pos has a $size-byte 2-byte field"
            }
            binary scan $data @${start}S[expr {$size / 2}] values
        }
        3 {
            if {$size % 4 || $size == 0} {
                error "record at byte $pos has a $size-byte 4-byte field"
            }
            binary scan $data @${start}I[expr {$size / 4}] values
        }
        5 {
            if {$size % 8 || $size == 0} {
                error "record at byte $pos has a $size-byte 8-byte field"
            }
            binary scan $data @${start}W[expr {$size / 8}] words
            set values {}
            foreach word $words {
                lappend values [real8 $word]
            }
        }
        6 {
            set values [string trimright [string range $data $start \
                [expr {$start + $size - 1}]] "\x00"]
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# GDS reader
# ---------------------------------------------------------------------------
# Returns a dict with um_per_dbu and structures (name -> element list).
proc gds::read {path} {
    variable record_name
    variable record_kind
    variable library_records
    variable element_records

    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path: empty file"
    }

    set structures [dict create]
    set units {}
    set state header
    set pos 0
    while {1} {
        if {$pos + 4 > $size} {
            error "$path: truncated at byte $pos (no ENDLIB)"
        }
        binary scan $data @${pos}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            error "$path: record at byte $pos has bad length $length"
        }
        if {$pos + $length > $size} {
            error "$path: truncated, record at byte $pos runs past the end"
        }
        if {![info exists record_name($type)]} {
            error [format "%s: unknown record type 0x%02X at byte %d" \
                $path $type $pos]
        }
        set name $record_name($type)
        if {$kind != $record_kind($type)} {
            error "$path: $name at byte $pos has data type $kind,\
                $record_kind($type) expected"
        }
        if {[catch {payload $data $pos $length $kind} values]} {
            error "$path: $values"
        }

        switch -- $state {
            header {
                if {$name ne "HEADER"} {
                    error "$path: does not start with a HEADER record"
                }
                set state bgnlib
            }
            bgnlib {
                if {$name ne "BGNLIB"} {
                    error "$path: $name at byte $pos where BGNLIB belongs"
                }
                set state library
            }
            library {
                if {$name eq "UNITS"} {
                    if {[llength $values] != 2} {
                        error "$path: UNITS at byte $pos holds\
                            [llength $values] values"
                    }
                    set units $values
                } elseif {$name eq "BGNSTR"} {
                    if {$units eq ""} {
                        error "$path: structure before UNITS"
                    }
                    set state strname
                } elseif {$name eq "ENDLIB"} {
                    incr pos $length
                    break
                } elseif {$name ni $library_records} {
                    error "$path: unexpected $name at byte $pos"
                }
            }
            strname {
                if {$name ne "STRNAME"} {
                    error "$path: $name at byte $pos where STRNAME belongs"
                }
                if {$values eq "" || [dict exists $structures $values]} {
                    error "$path: empty or repeated structure name\
                        '$values' at byte $pos"
                }
                set current $values
                dict set structures $current {}
                set state structure
            }
            structure {
                if {$name eq "ENDSTR"} {
                    set state library
                } elseif {$name in {BOUNDARY PATH SREF AREF TEXT NODE BOX}} {
                    set element [dict create kind $name start $pos]
                    set state element
                } elseif {$name ne "STRCLASS"} {
                    error "$path: unexpected $name at byte $pos in\
                        structure $current"
                }
            }
            element {
                if {$name eq "ENDEL"} {
                    set built [element $element]
                    if {$built ne ""} {
                        dict lappend structures $current $built
                    }
                    set state structure
                } elseif {$name in {PROPATTR PROPVALUE}} {
                    # properties hold nothing that is measured
                } elseif {$name in $element_records} {
                    if {[dict exists $element $name]} {
                        error "$path: repeated $name at byte $pos"
                    }
                    dict set element $name $values
                } else {
                    error "$path: unexpected $name at byte $pos in an\
                        element of structure $current"
                }
            }
        }
        incr pos $length
    }

    # Padding to a block boundary is allowed after ENDLIB
    if {[string trim [string range $data $pos end] "\x00"] ne ""} {
        error "$path: data after ENDLIB at byte $pos"
    }
    if {[dict size $structures] == 0} {
        error "$path: no structures"
    }
    lassign $units user_unit metres_per_dbu
    if {!($metres_per_dbu > 0.0)} {
        error "$path: database unit $metres_per_dbu is not positive"
    }
    return [dict create um_per_dbu [expr {$metres_per_dbu * 1e6}] \
        structures $structures]
}

# Checks an element and returns it as a list, or "" for text and nodes.
proc gds::element {element} {
    set kind [dict get $element kind]
    set where "[string tolower $kind] at byte [dict get $element start]"
    foreach {need kinds} {
        LAYER {BOUNDARY PATH BOX} DATATYPE {BOUNDARY PATH} BOXTYPE BOX
        XY {BOUNDARY PATH SREF AREF BOX} SNAME {SREF AREF} COLROW AREF
    } {
        if {$kind in $kinds && ![dict exists $element $need]} {
            error "$where has no $need"
        }
    }
    if {$kind in {TEXT NODE}} {
        return {}
    }
    set xy [dict get $element XY]
    if {[llength $xy] % 2} {
        error "$where has an odd coordinate count"
    }
    set points [expr {[llength $xy] / 2}]
    set strans [expr {[dict exists $element STRANS] ?
        [lindex [dict get $element STRANS] 0] & 0xffff : 0}]
    set mag [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
    set angle [expr {[dict exists $element ANGLE] ?
        [dict get $element ANGLE] : 0.0}]
    switch -- $kind {
        BOUNDARY - BOX {
            if {$points < 4} {
                error "$where has only $points points"
            }
            if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} {
                error "$where is not closed"
            }
            set datatype [expr {$kind eq "BOX" ?
                [dict get $element BOXTYPE] : [dict get $element DATATYPE]}]
            return [list polygon [dict get $element LAYER] $datatype $xy]
        }
        PATH {
            set width [expr {[dict exists $element WIDTH] ?
                [dict get $element WIDTH] : 0}]
            set type [expr {[dict exists $element PATHTYPE] ?
                [dict get $element PATHTYPE] : 0}]
            set begin [expr {[dict exists $element BGNEXTN] ?
                [dict get $element BGNEXTN] : 0}]
            set end [expr {[dict exists $element ENDEXTN] ?
                [dict get $element ENDEXTN] : 0}]
            return [list path [dict get $element LAYER] \
                [dict get $element DATATYPE] $width $type $begin $end $xy]
        }
        SREF {
            if {$points != 1} {
                error "$where has $points points, 1 expected"
            }
            return [list sref [dict get $element SNAME] $strans $mag $angle \
                1 1 $xy]
        }
        AREF {
            if {$points != 3} {
                error "$where has $points points, 3 expected"
            }
            lassign [dict get $element COLROW] columns rows
            if {$columns eq "" || $rows eq "" || $columns < 1 || $rows < 1} {
                error "$where has a bad COLROW"
            }
            return [list sref [dict get $element SNAME] $strans $mag $angle \
                $columns $rows $xy]
        }
    }
}

# Cells that no other cell places.
proc gds::top_cells {structures} {
    set placed {}
    dict for {name elements} $structures {
        foreach element $elements {
            if {[lindex $element 0] eq "sref"} {
                dict set placed [lindex $element 1] 1
            }
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {![dict exists $placed $name]} {
            lappend tops $name
        }
    }
    return $tops
}

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------
# Rectangles are {x0 y0 x1 y1} in half database units, so path outlines of
# odd width stay on the grid and every later step is exact. Non-Manhattan
# edges on a measured layer, round path ends, magnification, absolute
# transforms and angles off the quarter turns are refused, because they
# cannot be held exactly.

# Nonzero winding over the vertical edges, one horizontal slab at a time.
proc gds::polygon_rects {xy where} {
    set edges {}
    set ys {}
    foreach {x0 y0} [lrange $xy 0 end-2] {x1 y1} [lrange $xy 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "$where: non-Manhattan edge from ($x0, $y0) to ($x1, $y1)\
                database units"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list [expr {2 * $x0}] [expr {2 * min($y0, $y1)}] \
                [expr {2 * max($y0, $y1)}] [expr {$y1 > $y0 ? 1 : -1}]]
            lappend ys [expr {2 * $y0}] [expr {2 * $y1}]
        }
    }
    set ys [lsort -integer -unique $ys]
    set edges [lsort -integer -index 0 $edges]
    set rects {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set winding 0
        set start {}
        foreach edge $edges {
            lassign $edge x low high direction
            if {$low > $ya || $high < $yb} {
                continue
            }
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $x
            } elseif {$before != 0 && $winding == 0 && $x > $start} {
                lappend rects [list $start $ya $x $yb]
            }
        }
    }
    return $rects
}

proc gds::path_rects {width type begin end xy where} {
    if {$type == 1} {
        error "$where: round path ends are not handled"
    }
    if {$type ni {0 2 4}} {
        error "$where: unknown path type $type"
    }
    # Half the width in half units is the width in database units
    set half [expr {abs($width)}]
    if {$type == 2} {
        set begin $half
        set end $half
    } elseif {$type == 0} {
        set begin 0
        set end 0
    } else {
        set begin [expr {2 * $begin}]
        set end [expr {2 * $end}]
    }

    set points {}
    foreach {x y} $xy {
        set point [list [expr {2 * $x}] [expr {2 * $y}]]
        if {$point ne [lindex $points end]} {
            lappend points $point
        }
    }
    if {[llength $points] < 2} {
        if {$half == 0 || $type == 0} {
            return {}
        }
        error "$where: single-point path with extensions"
    }

    set rects {}
    set last [expr {[llength $points] - 2}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $points $index] x0 y0
        lassign [lindex $points $index+1] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "$where: non-Manhattan path segment at\
                ([expr {$x0 / 2}], [expr {$y0 / 2}]) database units"
        }
        set before [expr {$index == 0 ? $begin : $half}]
        set after [expr {$index == $last ? $end : $half}]
        set dx [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
        set dy [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]
        set ax [expr {$x0 - $dx * $before}]
        set ay [expr {$y0 - $dy * $before}]
        set bx [expr {$x1 + $dx * $after}]
        set by [expr {$y1 + $dy * $after}]
        if {$dx != 0} {
            if {($bx - $ax) * $dx <= 0} {
                continue
            }
            lappend rects [list [expr {min($ax, $bx)}] [expr {$y0 - $half}] \
                [expr {max($ax, $bx)}] [expr {$y0 + $half}]]
        } else {
            if {($by - $ay) * $dy <= 0} {
                continue
            }
            lappend rects [list [expr {$x0 - $half}] [expr {min($ay, $by)}] \
                [expr {$x0 + $half}] [expr {max($ay, $by)}]]
        }
    }
    set kept {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $x0 && $y1 > $y0} {
            lappend kept $rect
        }
    }
    return $kept
}

# Reflection about x first, then rotation by quarter turns, then the shift.
proc gds::transform_rects {rects mirror turns dx dy} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$mirror} {
            set y0 [expr {-$y0}]
            set y1 [expr {-$y1}]
        }
        switch -- $turns {
            1 {
                lassign [list [expr {-$y0}] $x0 [expr {-$y1}] $x1] x0 y0 x1 y1
            }
            2 {
                lassign [list [expr {-$x0}] [expr {-$y0}] [expr {-$x1}] \
                    [expr {-$y1}]] x0 y0 x1 y1
            }
            3 {
                lassign [list $y0 [expr {-$x0}] $y1 [expr {-$x1}]] x0 y0 x1 y1
            }
        }
        lappend result [list [expr {min($x0, $x1) + $dx}] \
            [expr {min($y0, $y1) + $dy}] [expr {max($x0, $x1) + $dx}] \
            [expr {max($y0, $y1) + $dy}]]
    }
    return $result
}

# Returns a dict "layer/datatype" -> rectangles for the wanted layers.
proc gds::flatten {structures top wanted} {
    variable cache
    variable visiting
    array unset cache
    array unset visiting
    return [cell_shapes $structures $top $wanted]
}

proc gds::cell_shapes {structures name wanted} {
    variable cache
    variable visiting
    if {[info exists cache($name)]} {
        return $cache($name)
    }
    if {![dict exists $structures $name]} {
        error "cell $name is placed but not defined"
    }
    if {[info exists visiting($name)]} {
        error "cell $name places itself"
    }
    set visiting($name) 1

    set shapes [dict create]
    set index 0
    foreach element [dict get $structures $name] {
        incr index
        set where "cell $name, element $index"
        switch -- [lindex $element 0] {
            polygon {
                lassign $element - layer datatype xy
                set key $layer/$datatype
                if {$key in $wanted} {
                    foreach rect [polygon_rects $xy "$where on $key"] {
                        dict lappend shapes $key $rect
                    }
                }
            }
            path {
                lassign $element - layer datatype width type begin end xy
                set key $layer/$datatype
                if {$key in $wanted} {
                    foreach rect [path_rects $width $type $begin $end $xy \
                            "$where on $key"] {
                        dict lappend shapes $key $rect
                    }
                }
            }
            sref {
                lassign $element - child strans mag angle columns rows xy
                if {$strans & 0x0006} {
                    error "$where: absolute magnification or angle on $child"
                }
                if {abs($mag - 1.0) > 1e-12} {
                    error "$where: $child is placed with magnification $mag"
                }
                set quarter [expr {$angle / 90.0}]
                if {abs($quarter - round($quarter)) > 1e-9} {
                    error "$where: $child is placed at $angle degrees"
                }
                set turns [expr {(int(round($quarter)) % 4 + 4) % 4}]
                set mirror [expr {($strans & 0x8000) != 0}]
                set inner [cell_shapes $structures $child $wanted]
                if {[dict size $inner] == 0} {
                    continue
                }
                lassign $xy ox oy cx cy rx ry
                lassign {0 0 0 0} column_x column_y row_x row_y
                if {$columns * $rows > 1} {
                    foreach {step vx vy count} [list column $cx $cy $columns \
                            row $rx $ry $rows] {
                        set sx [expr {2 * ($vx - $ox)}]
                        set sy [expr {2 * ($vy - $oy)}]
                        if {$sx % $count || $sy % $count} {
                            error "$where: array $step pitch of $child is\
                                off the grid"
                        }
                        set ${step}_x [expr {$sx / $count}]
                        set ${step}_y [expr {$sy / $count}]
                    }
                }
                set ox [expr {2 * $ox}]
                set oy [expr {2 * $oy}]
                dict for {key rects} $inner {
                    for {set column 0} {$column < $columns} {incr column} {
                        for {set row 0} {$row < $rows} {incr row} {
                            set dx [expr {$ox + $column * $column_x \
                                + $row * $row_x}]
                            set dy [expr {$oy + $column * $column_y \
                                + $row * $row_y}]
                            foreach rect [transform_rects $rects $mirror \
                                    $turns $dx $dy] {
                                dict lappend shapes $key $rect
                            }
                        }
                    }
                }
            }
        }
    }

    unset visiting($name)
    set cache($name) $shapes
    return $shapes
}

# ---------------------------------------------------------------------------
# Regions
# ---------------------------------------------------------------------------
# A region is a list of slabs {y0 y1 intervals}, ascending and disjoint, with
# intervals a flat ascending list x0 x1 x0 x1 of merged spans. Neighbouring
# slabs with the same spans are joined.

proc region::union_spans {pairs} {
    set result {}
    set start {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair x0 x1
        if {$start eq ""} {
            lassign $pair start stop
        } elseif {$x0 <= $stop} {
            if {$x1 > $stop} {
                set stop $x1
            }
        } else {
            lappend result $start $stop
            lassign $pair start stop
        }
    }
    if {$start ne ""} {
        lappend result $start $stop
    }
    return $result
}

proc region::append_slab {regionVar y0 y1 spans} {
    upvar 1 $regionVar region
    if {$spans eq "" || $y1 <= $y0} {
        return
    }
    set last [lindex $region end]
    if {$last ne "" && [lindex $last 1] == $y0 && [lindex $last 2] eq $spans} {
        lset region end 1 $y1
    } else {
        lappend region [list $y0 $y1 $spans]
    }
}

proc region::from_rects {rects} {
    set kept {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $x0 && $y1 > $y0} {
            lappend kept $rect
            lappend ys $y0 $y1
        }
    }
    set region {}
    if {$kept eq ""} {
        return $region
    }
    set ys [lsort -integer -unique $ys]
    set kept [lsort -integer -index 1 $kept]
    set count [llength $kept]
    set next 0
    set active {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set still {}
        foreach rect $active {
            if {[lindex $rect 3] > $ya} {
                lappend still $rect
            }
        }
        set active $still
        while {$next < $count && [lindex $kept $next 1] <= $ya} {
            lappend active [lindex $kept $next]
            incr next
        }
        set pairs {}
        foreach rect $active {
            lappend pairs [list [lindex $rect 0] [lindex $rect 2]]
        }
        append_slab region $ya $yb [union_spans $pairs]
    }
    return $region
}

proc region::combine_spans {first second operation} {
    if {$second eq ""} {
        return [expr {$operation eq "and" ? {} : $first}]
    }
    if {$first eq ""} {
        return [expr {$operation eq "or" ? $second : {}}]
    }
    if {$operation eq "or"} {
        set pairs {}
        foreach {x0 x1} $first {
            lappend pairs [list $x0 $x1]
        }
        foreach {x0 x1} $second {
            lappend pairs [list $x0 $x1]
        }
        return [union_spans $pairs]
    }
    set xs [lsort -integer -unique [concat $first $second]]
    set result {}
    set index_a 0
    set index_b 0
    set count_a [llength $first]
    set count_b [llength $second]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        while {$index_a < $count_a && [lindex $first $index_a+1] <= $xa} {
            incr index_a 2
        }
        while {$index_b < $count_b && [lindex $second $index_b+1] <= $xa} {
            incr index_b 2
        }
        set in_a [expr {$index_a < $count_a && [lindex $first $index_a] <= $xa}]
        set in_b [expr {$index_b < $count_b && [lindex $second $index_b] <= $xa}]
        if {$operation eq "and"} {
            set keep [expr {$in_a && $in_b}]
        } else {
            set keep [expr {$in_a && !$in_b}]
        }
        if {$keep} {
            if {$result ne "" && [lindex $result end] == $xa} {
                lset result end $xb
            } else {
                lappend result $xa $xb
            }
        }
    }
    return $result
}

# operation is and, or or not (first without second)
proc region::combine {first second operation} {
    set ys {}
    foreach slab [concat $first $second] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set region {}
    set index_a 0
    set index_b 0
    set count_a [llength $first]
    set count_b [llength $second]
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        while {$index_a < $count_a && [lindex $first $index_a 1] <= $ya} {
            incr index_a
        }
        while {$index_b < $count_b && [lindex $second $index_b 1] <= $ya} {
            incr index_b
        }
        set spans_a {}
        set spans_b {}
        if {$index_a < $count_a && [lindex $first $index_a 0] <= $ya} {
            set spans_a [lindex $first $index_a 2]
        }
        if {$index_b < $count_b && [lindex $second $index_b 0] <= $ya} {
            set spans_b [lindex $second $index_b 2]
        }
        append_slab region $ya $yb [combine_spans $spans_a $spans_b $operation]
    }
    return $region
}

# Rectangles of a region, joined upwards wherever a span carries on.
proc region::rects {region} {
    set result {}
    set open [dict create]
    foreach slab $region {
        lassign $slab y0 y1 spans
        set carried [dict create]
        foreach {x0 x1} $spans {
            set key "$x0 $x1"
            if {[dict exists $open $key] && [lindex [dict get $open $key] 1] == $y0} {
                dict set carried $key [list [lindex [dict get $open $key] 0] $y1]
                dict unset open $key
            } else {
                dict set carried $key [list $y0 $y1]
            }
        }
        dict for {key span} $open {
            lappend result [list [lindex $key 0] [lindex $span 0] \
                [lindex $key 1] [lindex $span 1]]
        }
        set open $carried
    }
    dict for {key span} $open {
        lappend result [list [lindex $key 0] [lindex $span 0] \
            [lindex $key 1] [lindex $span 1]]
    }
    return $result
}

proc region::bbox {region} {
    set x0 {}
    set x1 {}
    foreach slab $region {
        set spans [lindex $slab 2]
        if {$x0 eq "" || [lindex $spans 0] < $x0} {
            set x0 [lindex $spans 0]
        }
        if {$x1 eq "" || [lindex $spans end] > $x1} {
            set x1 [lindex $spans end]
        }
    }
    return [list $x0 [lindex $region 0 0] $x1 [lindex $region end 1]]
}

proc region::grow {region distance} {
    set rects {}
    foreach rect [rects $region] {
        lassign $rect x0 y0 x1 y1
        lappend rects [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
            [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
    }
    return [from_rects $rects]
}

# Erosion by a square, taken as the region less the grown complement.
proc region::shrink {region distance} {
    if {$region eq ""} {
        return {}
    }
    lassign [bbox $region] x0 y0 x1 y1
    set margin [expr {$distance + 2}]
    set box [from_rects [list [list [expr {$x0 - $margin}] \
        [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]]]
    set outside [combine $box $region not]
    return [combine $region [grow $outside $distance] not]
}

# Groups of rectangles that share an edge of nonzero length.
proc region::components {region} {
    set rects [rects $region]
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
        lassign [lindex $rects $index] x0 y0 x1 y1
        dict lappend bottoms $y0 $index
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rects $index] x0 y0 x1 y1
        if {![info exists bottoms] || ![dict exists $bottoms $y1]} {
            continue
        }
        foreach other [dict get $bottoms $y1] {
            lassign [lindex $rects $other] u0 v0 u1 v1
            if {min($x1, $u1) > max($x0, $u0)} {
                set a [find_root parent $index]
                set b [find_root parent $other]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [find_root parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc region::find_root {parentVar index} {
    upvar 1 $parentVar parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Boundary edges as a dict of outward normals N S E W, each a list of
# {position low high} sorted by position, every edge of maximal length.
proc region::edges {region} {
    set edges [dict create N {} S {} E {} W {}]
    set below {}
    set below_y {}
    foreach slab $region {
        lassign $slab y0 y1 spans
        if {$below_y ne "" && $below_y != $y0} {
            foreach {x0 x1} $below {
                dict lappend edges N [list $below_y $x0 $x1]
            }
            set below {}
        }
        foreach {x0 x1} [combine_spans $below $spans not] {
            dict lappend edges N [list $y0 $x0 $x1]
        }
        foreach {x0 x1} [combine_spans $spans $below not] {
            dict lappend edges S [list $y0 $x0 $x1]
        }
        set below $spans
        set below_y $y1
    }
    foreach {x0 x1} $below {
        dict lappend edges N [list $below_y $x0 $x1]
    }

    set open [dict create]
    foreach slab $region {
        lassign $slab y0 y1 spans
        set carried [dict create]
        foreach {x0 x1} $spans {
            foreach key [list "W $x0" "E $x1"] {
                if {[dict exists $open $key] && [lindex [dict get $open $key] 1] == $y0} {
                    dict set carried $key [list [lindex [dict get $open $key] 0] $y1]
                    dict unset open $key
                } else {
                    dict set carried $key [list $y0 $y1]
                }
            }
        }
        dict for {key span} $open {
            dict lappend edges [lindex $key 0] [concat [lindex $key 1] $span]
        }
        set open $carried
    }
    dict for {key span} $open {
        dict lappend edges [lindex $key 0] [concat [lindex $key 1] $span]
    }

    foreach side {N S E W} {
        dict set edges $side [lsort -integer -index 0 [dict get $edges $side]]
    }
    return $edges
}

# First slab index whose top lies above y.
proc region::slab_at {region starts y} {
    set index [lsearch -integer -sorted -bisect $starts $y]
    if {$index < 0} {
        return 0
    }
    if {[lindex $region $index 1] <= $y} {
        incr index
    }
    return $index
}

# Parts of [low, high] in x covered by the region between heights y0 and y1.
proc region::shadow_x {region starts y0 y1 low high} {
    set pairs {}
    set count [llength $region]
    for {set index [slab_at $region $starts $y0]} {$index < $count} {incr index} {
        lassign [lindex $region $index] v0 v1 spans
        if {$v0 >= $y1} {
            break
        }
        set first [lsearch -integer -sorted -bisect $spans $low]
        if {$first < 0} {
            set first 0
        }
        set first [expr {$first - $first % 2}]
        foreach {x0 x1} [lrange $spans $first end] {
            if {$x0 >= $high} {
                break
            }
            if {$x1 > $low} {
                lappend pairs [list [expr {max($x0, $low)}] [expr {min($x1, $high)}]]
            }
        }
    }
    return [union_spans $pairs]
}

# Parts of [low, high] in y covered by the region between x0 and x1.
proc region::shadow_y {region starts x0 x1 low high} {
    set pairs {}
    set count [llength $region]
    for {set index [slab_at $region $starts $low]} {$index < $count} {incr index} {
        lassign [lindex $region $index] v0 v1 spans
        if {$v0 >= $high} {
            break
        }
        set first [lsearch -integer -sorted -bisect $spans $x0]
        if {$first < 0} {
            set first 0
        }
        set first [expr {$first - $first % 2}]
        foreach {u0 u1} [lrange $spans $first end] {
            if {$u0 >= $x1} {
                break
            }
            if {$u1 > $x0} {
                lappend pairs [list [expr {max($v0, $low)}] [expr {min($v1, $high)}]]
                break
            }
        }
    }
    return [union_spans $pairs]
}

proc region::starts {region} {
    set starts {}
    foreach slab $region {
        lappend starts [lindex $slab 0]
    }
    return $starts
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
proc rules::to_units {um} {
    variable um_per_unit
    set value [expr {$um / $um_per_unit}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6 * max(1.0, abs($value))} {
        error "$um um is not on the half database unit grid"
    }
    return $rounded
}

proc rules::um {value} {
    variable um_per_unit
    return [format %.4f [expr {$value * $um_per_unit}]]
}

proc rules::place {x0 y0 x1 y1} {
    return "([um $x0], [um $y0]) ([um $x1], [um $y1]) um"
}

# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The N+ area is Activ outside pSD, nSD:block, NWell and PWell:block, and a
# substrate tie is Activ under pSD outside NWell and PWell:block, following
# nact_fet and ptap in the kit's deck. A tie counts only where a contact
# lands on it off GatPoly, which the deck does not ask for.
#
# Every point of an N+ area must lie within 20 um (Euclidean) of a tie. Each
# area is cut into cells with two bounds on the farthest distance: the worst
# of the corners and centre, which real points reach, and the least over the
# ties of the worst corner distance to that tie, which no point can exceed
# because the distance to a rectangle is convex. Cells are split until the
# bounds decide the limit and fix the figure to 0.1 nm, so the verdict is
# exact. A farthest point within 1 pm of the limit, or more than the cell
# budget of splits, ends the run with status 2.

# Bounds of the distance to the ties over a cell: {upper lower x y}, with
# lower reached at point (x, y) of the cell.
proc rules::cell_bounds {ties x0 y0 x1 y1} {
    set upper Inf
    foreach {t0 u0 t1 u1} $ties {
        set far_x [expr {max($t0 - $x0, $x1 - $t1, 0)}]
        set far_y [expr {max($u0 - $y0, $y1 - $u1, 0)}]
        set far [expr {hypot($far_x, $far_y)}]
        if {$far < $upper} {
            set upper $far
        }
    }
    set lower -1.0
    set xm [expr {($x0 + $x1) / 2.0}]
    set ym [expr {($y0 + $y1) / 2.0}]
    foreach {px py} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $xm $ym] {
        set near Inf
        foreach {t0 u0 t1 u1} $ties {
            set dx [expr {max($t0 - $px, $px - $t1, 0)}]
            set dy [expr {max($u0 - $py, $py - $u1, 0)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$distance < $near} {
                set near $distance
            }
        }
        if {$near > $lower} {
            set lower $near
            set point [list $px $py]
        }
    }
    return [concat $upper $lower $point]
}

# Farthest point of an N+ area from the ties: {distance x y undecided}.
proc rules::farthest {rects ties limit tolerance smallest} {
    variable cell_budget
    variable cells_used
    set best -1.0
    set point {}
    set stack {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set bounds [cell_bounds $ties $x0 $y0 $x1 $y1]
        lassign $bounds upper lower px py
        if {$lower > $best} {
            set best $lower
            set point [list $px $py]
        }
        lappend stack [list $x0 $y0 $x1 $y1 $upper]
    }

    set undecided 0
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        lassign $cell x0 y0 x1 y1 upper
        if {$upper <= $best + $tolerance && ($upper <= $limit || $best > $limit)} {
            continue
        }
        if {hypot($x1 - $x0, $y1 - $y0) < $smallest} {
            if {$upper > $limit && $best <= $limit} {
                set undecided 1
            }
            continue
        }

        # Split across whichever axis tightens the upper bound more. On a
        # tie the longer side is split, otherwise a cell can be halved
        # down to nothing along one axis while staying long on the other.
        if {[incr cells_used] > $cell_budget} {
            error "LU.b undecided after splitting $cell_budget cells"
        }
        set xm [expr {($x0 + $x1) / 2.0}]
        set ym [expr {($y0 + $y1) / 2.0}]
        set choices {}
        foreach halves [list \
                [list [list $x0 $y0 $xm $y1] [list $xm $y0 $x1 $y1]] \
                [list [list $x0 $y0 $x1 $ym] [list $x0 $ym $x1 $y1]]] {
            set worst -1.0
            set children {}
            foreach half $halves {
                set bounds [cell_bounds $ties {*}$half]
                lassign $bounds child_upper child_lower px py
                if {$child_lower > $best} {
                    set best $child_lower
                    set point [list $px $py]
                }
                set worst [expr {max($worst, $child_upper)}]
                lappend children [concat $half $child_upper]
            }
            lappend choices $worst $children
        }
        lassign $choices worst_x children_x worst_y children_y
        set margin [expr {1e-9 * max(1.0, $worst_x)}]
        if {$worst_x < $worst_y - $margin} {
            set children $children_x
        } elseif {$worst_y < $worst_x - $margin} {
            set children $children_y
        } elseif {$x1 - $x0 >= $y1 - $y0} {
            set children $children_x
        } else {
            set children $children_y
        }
        lappend stack {*}$children
    }
    return [concat $best $point $undecided]
}

proc rules::check_latchup {shapes} {
    variable lu_layers
    variable lu_limit_um
    variable um_per_unit
    variable cells_used

    foreach {name layer datatype} $lu_layers {
        set key $layer/$datatype
        set $name [region::from_rects [expr {[dict exists $shapes $key] ?
            [dict get $shapes $key] : {}}]]
    }

    set excluded [region::combine $nwell $pwell_block or]
    set nplus [region::combine $activ [region::combine $psd $nsd_block or] not]
    set nplus [region::combine $nplus $excluded not]
    set ptap [region::combine [region::combine $activ $psd and] $excluded not]
    set landing [region::rects [region::combine $ptap \
        [region::combine $cont $gatpoly not] and]]

    # Ties: substrate-tap components that hold a contact
    set ties {}
    set tie_count 0
    foreach group [region::components $ptap] {
        set contacted 0
        foreach rect $group {
            lassign $rect x0 y0 x1 y1
            foreach land $landing {
                lassign $land u0 v0 u1 v1
                if {$u0 < $x1 && $u1 > $x0 && $v0 < $y1 && $v1 > $y0} {
                    set contacted 1
                    break
                }
            }
            if {$contacted} {
                break
            }
        }
        if {$contacted} {
            incr tie_count
            foreach rect $group {
                lappend ties {*}$rect
            }
        }
    }

    set limit [to_units $lu_limit_um]
    set tolerance [expr {1e-4 / $um_per_unit}]
    set smallest [expr {1e-6 / $um_per_unit}]
    set areas [region::components $nplus]
    set cells_used 0
    set violations 0
    set undecided 0
    set largest -1.0
    foreach group $areas {
        lassign [region::bbox [region::from_rects $group]] x0 y0 x1 y1
        if {$tie_count == 0} {
            incr violations
            puts "violation LU.b: N+ area at [place $x0 $y0 $x1 $y1] has no\
                substrate tie in the cell"
            continue
        }
        lassign [farthest $group $ties $limit $tolerance $smallest] \
            distance px py open
        if {$distance > $largest} {
            set largest $distance
            set farthest_point [list $px $py]
        }
        if {$distance > $limit} {
            incr violations
            puts "violation LU.b: N+ area at [place $x0 $y0 $x1 $y1] has a\
                point at ([um $px], [um $py]) um that is [um $distance] um\
                from the nearest substrate tie"
        } elseif {$open} {
            set undecided 1
        }
    }

    puts "lu_b.n_active_areas = [llength $areas]"
    puts "lu_b.ties = $tie_count"
    if {$largest >= 0} {
        puts "lu_b.max_distance_um = [um $largest]"
        puts "lu_b.max_distance_x_um = [um [lindex $farthest_point 0]]"
        puts "lu_b.max_distance_y_um = [um [lindex $farthest_point 1]]"
    }
    puts "lu_b.violations = $violations"
    if {$undecided} {
        error "LU.b undecided: an N+ area lies within 1 pm of $lu_limit_um um\
            from its nearest tie"
    }
    return $violations
}

# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
# As in the kit's deck, the wide part of a merged layer is what is left after
# shrinking by half the width limit and growing back, so a line is wide only
# where it is strictly wider than the limit. A space is a gap between facing
# edges, one on the wide part and one on any shape of the layer, with no
# metal inside it. Its run is the length over which the two edges face each
# other across empty space. A space violates the rule when it is below the
# rule's value and its run is above the run limit. The smallest space is the
# least such gap with a run above the limit, searched out to ten times the
# rule's value. TopMetal2 under the inductor marker is not wide, as in the
# kit's TM2.bR.
#
# The deck's sep() check shields a pair when the neighbour is itself wide or
# when the space is a notch in one shape, and so misses both. Both count here.

# Facing pairs between wide edges and metal edges: dict of space rectangles
# {x0 y0 x1 y1} -> {gap run}. Metal edges are binned by position and by
# extent along the edge, with bins one search window deep.
proc rules::spaces {metal starts wide_edges metal_edges space run window} {
    set found [dict create]
    set reach [expr {8 * $window}]
    foreach {side facing sign axis} {N S 1 y S N -1 y E W 1 x W E -1 x} {
        set targets [dict get $metal_edges $facing]
        set bins [dict create]
        set index 0
        foreach target $targets {
            lassign $target position low high
            set row [expr {$position / $window}]
            for {set column [expr {$low / $reach}]} {$column <= $high / $reach} {incr column} {
                dict lappend bins "$row $column" $index
            }
            incr index
        }

        foreach edge [dict get $wide_edges $side] {
            lassign $edge position low high
            set row [expr {$position / $window}]
            set candidates {}
            foreach next [list $row [expr {$row + $sign}]] {
                for {set column [expr {$low / $reach}]} {$column <= $high / $reach} {incr column} {
                    if {[dict exists $bins "$next $column"]} {
                        lappend candidates {*}[dict get $bins "$next $column"]
                    }
                }
            }
            foreach index [lsort -integer -unique $candidates] {
                lassign [lindex $targets $index] other other_low other_high
                set gap [expr {$sign * ($other - $position)}]
                if {$gap <= 0 || $gap >= $window} {
                    continue
                }
                set from [expr {max($low, $other_low)}]
                set to [expr {min($high, $other_high)}]
                if {$to - $from <= $run} {
                    continue
                }
                set near [expr {min($position, $other)}]
                set far [expr {max($position, $other)}]
                if {$axis eq "y"} {
                    set shadow [region::shadow_x $metal $starts $near $far $from $to]
                } else {
                    set shadow [region::shadow_y $metal $starts $near $far $from $to]
                }
                foreach {a b} [region::combine_spans [list $from $to] $shadow not] {
                    if {$b - $a <= $run} {
                        continue
                    }
                    if {$axis eq "y"} {
                        set key [list $a $near $b $far]
                    } else {
                        set key [list $near $a $far $b]
                    }
                    dict set found $key [list $gap [expr {$b - $a}]]
                }
            }
        }
    }
    return $found
}

proc rules::check_metals {shapes} {
    variable metal_rules
    variable inductor_layer

    set key [join $inductor_layer /]
    set inductor [region::from_rects [expr {[dict exists $shapes $key] ?
        [dict get $shapes $key] : {}}]]

    set total 0
    set order {}
    foreach {name layer datatype rule space width run} $metal_rules {
        if {$name ni $order} {
            lappend order $name
            dict set counts $name 0
            dict set lines $name {}
        }
        set key $layer/$datatype
        if {![info exists metal($name)]} {
            set metal($name) [region::from_rects [expr {[dict exists $shapes $key] ?
                [dict get $shapes $key] : {}}]]
            set starts($name) [region::starts $metal($name)]
            set edges($name) [region::edges $metal($name)]
        }

        set base $metal($name)
        if {$name eq "topmetal2"} {
            set base [region::combine $base $inductor not]
        }
        set full [to_units $width]
        if {$full % 2} {
            error "$rule width $width um is off the database grid"
        }
        set half [expr {$full / 2}]
        set wide [region::grow [region::shrink $base $half] $half]
        set space_units [to_units $space]
        set found {}
        if {$wide ne ""} {
            set found [spaces $metal($name) $starts($name) [region::edges $wide] \
                $edges($name) $space_units [to_units $run] \
                [expr {10 * $space_units}]]
        }

        set violations 0
        set smallest {}
        dict for {rect measure} $found {
            lassign $measure gap length
            if {$smallest eq "" || $gap < $smallest} {
                set smallest $gap
            }
            if {$gap < $space_units} {
                incr violations
                puts "violation $rule: space [um $gap] um over a [um $length] um\
                    run at [place {*}$rect]"
            }
        }
        set label [string tolower [lindex [split $rule .] 1]]
        dict lappend lines $name "$name.$label.violations = $violations"
        if {$smallest ne ""} {
            dict lappend lines $name "$name.$label.min_space_um = [um $smallest]"
        }
        dict incr counts $name $violations
        incr total $violations
    }

    foreach name $order {
        foreach line [dict get $lines $name] {
            puts $line
        }
        puts "$name.wide_space_violations = [dict get $counts $name]"
    }
    return $total
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
# Exit status 0 when both rules hold, 1 on a violation, 2 when the layout
# could not be measured.
proc rules::main {arguments} {
    variable um_per_unit
    variable lu_layers
    variable metal_rules
    variable inductor_layer

    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh layout_rules.tcl FILE.gds ?CELL?"
    }
    lassign $arguments path cell
    set library [gds::read $path]
    set structures [dict get $library structures]
    set um_per_unit [expr {[dict get $library um_per_dbu] / 2.0}]

    if {$cell eq ""} {
        set tops [gds::top_cells $structures]
        if {[llength $tops] != 1} {
            error "$path has [llength $tops] top cells ([join $tops {, }]);\
                name the cell to measure"
        }
        set cell [lindex $tops 0]
    } elseif {![dict exists $structures $cell]} {
        error "$path has no cell $cell"
    }

    set wanted [list [join $inductor_layer /]]
    foreach {name layer datatype} $lu_layers {
        lappend wanted $layer/$datatype
    }
    foreach {name layer datatype rule space width run} $metal_rules {
        lappend wanted $layer/$datatype
    }
    set shapes [gds::flatten $structures $cell $wanted]

    puts "measured cell $cell"
    set violations [check_latchup $shapes]
    incr violations [check_metals $shapes]
    return [expr {$violations > 0 ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} status]} {
        puts stderr "layout_rules: $status"
        exit 2
    }
    exit $status
}

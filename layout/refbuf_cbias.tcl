# ---------------------------------------------------------------------------
# refbuf_cbias.tcl  layout of the cascode bias generator
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/refbuf_cbias.tcl

# Magic reports an error in its command-line script and still exits with 0,
# so the script sources itself under catch to hand make a failing status and
# to leave no GDS behind.
if {![info exists cbias_guarded]} {
    set cbias_guarded 1
    if {[catch {source [info script]} message]} {
        puts stderr "refbuf_cbias.tcl: $message"
        file delete build/layout/refbuf_cbias.gds
        exit 1
    }
    quit -noprompt
}

drc off
random seed 1
cellname rename (UNNAMED) refbuf_cbias
load refbuf_cbias

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# One finger per generator call, one gate contact and no vias, so that every
# terminal is reached by stubs drawn here.
set mos_options {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}

# Half the width that a finger, its stubs and their via pads take up
proc half_extent {l} {
    return [expr {$l / 2.0 + 0.46}]
}

# Places a finger with its gate contact centred on (x, gate_y), above the
# finger (side top) or below it (side bottom)
proc place_mos {name model w l x gate_y side} {
    global mos_options device
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_$model $name w $w l $l {*}$mos_options {*}$contacts
    load refbuf_cbias
    lassign [label_at $name/G] gx gy
    move_cell $name [expr {$x - $gx}] [expr {$gate_y - $gy}]
    foreach terminal {D G S} {
        set device($name,$terminal) [label_at $name/$terminal]
    }
}

# The stub column sits 0.12 um outside the contact, which keeps it one
# spacing away from the gate contact when it runs past it.
proc stub_x {name terminal} {
    global device
    set x [lindex $device($name,$terminal) 0]
    return [expr {$terminal eq "D" ? $x - 0.12 : $x + 0.12}]
}

proc stub {name terminal y {with_via 1}} {
    global device
    set x [stub_x $name $terminal]
    set y_terminal [lindex $device($name,$terminal) 1]
    wire1 $x $y_terminal $y
    if {$with_via} {
        via $x $y
    }
    return $x
}

proc bridge {name terminal} {
    global device
    lassign $device($name,G) gx gy
    set x [stub_x $name $terminal]
    set y_terminal [lindex $device($name,$terminal) 1]
    set y_end [expr {$y_terminal < $gy ? $gy + 0.08 : $gy - 0.08}]
    wire1 $x $y_terminal $y_end
    rect metal1 $gx [expr {$gy - 0.08}] $x [expr {$gy + 0.08}]
}

proc gate_via {name} {
    global device
    via {*}$device($name,G)
    return [lindex $device($name,G) 0]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# Horizontal wires are metal2 tracks and vertical wires are metal1 stubs, so
# wires of different nets cross without touching. Each channel between two
# device rows holds one set of tracks for the row above and one for the row
# below, joined at the left end, because the stubs of the two rows would
# otherwise meet wherever their x positions coincide.
# track(KEY) is the track's y, reach(KEY) the x positions that it must cover
proc track_add {key x} {
    global reach
    lappend reach($key) $x
}

proc track_paint {key} {
    global track reach
    set xs [lsort -real $reach($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$track($key) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$track($key) + 0.15}]
}

# Stacks a channel's tracks one pitch apart from one pitch above base
proc stack_tracks {keys base} {
    global track pitch_track
    set k 1
    foreach key $keys {
        set track($key) [expr {$base + $k * $pitch_track}]
        incr k
    }
    return $track([lindex $keys end])
}

set pitch_track 0.70

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the bottom: NMOS mirror on iref with the vbnf diode, thick-oxide
# sink switches with the vbcn replica, then three PMOS rows in one NWell.
# The vbp row sits under the first vdda rail and the lower vbpl row over it,
# turned so that both gate tracks face the rail. The upper vbpl row sits
# under the second rail.
#
# Every reference is drawn in units of the finger that copies it in the OTA
# (tail, fast tail, folding source, fast-leg source), with a dummy of that
# finger at each end of its group, because narrower fingers here once moved
# the OTA's bias by up to 13 % through the narrow-width effect. The vbcp
# replica uses the folding source finger too. The iref mirror interleaves
# the reference with its four sinks and the vbp mirror its diode with the
# vbnf source, both mirror-symmetric about their centres. The vbpl diode and
# the vbcn source alternate in pairs, in opposite order in the two rows.
# The vbpf diode and its dummies close the vbp row, so that the two vbpl
# rows are equally wide and set the block's width.
set mirror_n {dn n0 n1 n2 n5 n7 n0 n1 n2 n5 n7 n7 n5 n2 n1 n0 n7 n5 n2 n1 n0 dn d4 mn4 mn4 d4}
set thick_n  {sn1 sn2 sn5 sn7 d3 mn3 d3}
set vbp_p    {mcl dp p1 p4 p1 p4 p1 dp p2 p2 p2 dp d5 p5 p5 d5}
set vbpl_a   {dl p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 dl}
set vbpl_b   {dl p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 p3 p7 p7 p3 dl}

# slot  model    w     l     drain  gate  source
array set role {
    n0   {lv_nmos  2.00  1.00  iref   iref  vss}
    n1   {lv_nmos  2.00  1.00  vbp    iref  sn1}
    n2   {lv_nmos  2.00  1.00  vbcp   iref  sn2}
    n5   {lv_nmos  2.00  1.00  vbpf   iref  sn5}
    n7   {lv_nmos  2.00  1.00  vbpl   iref  sn7}
    dn   {lv_nmos  2.00  1.00  vss    vss   vss}
    mn4  {lv_nmos  1.00  1.00  vbnf   vbnf  vss}
    d4   {lv_nmos  1.00  1.00  vss    vss   vss}
    sn1  {hv_nmos  8.00  0.50  sn1    en    vss}
    sn2  {hv_nmos  8.00  0.50  sn2    en    vss}
    sn5  {hv_nmos  8.00  0.50  sn5    en    vss}
    sn7  {hv_nmos  8.00  0.50  sn7    en    vss}
    mn3  {hv_nmos  3.00  1.00  vbcn   vbcn  nc}
    d3   {hv_nmos  3.00  1.00  vss    vss   vss}
    mcl  {lv_pmos  0.50  0.50  vbpl   en    vdda}
    p1   {lv_pmos  1.50  4.50  vbp    vbp   vdda}
    p4   {lv_pmos  1.50  4.50  vbnf   vbp   vdda}
    p2   {lv_pmos  1.50  4.50  vbcp   vbcp  pc}
    dp   {lv_pmos  1.50  4.50  vdda   vdda  vdda}
    p7   {lv_pmos  2.00  2.00  vbpl   vbpl  vdda}
    p3   {lv_pmos  2.00  2.00  vbcn   vbpl  vdda}
    dl   {lv_pmos  2.00  2.00  vdda   vdda  vdda}
    p5   {lv_pmos  0.50  1.00  vbpf   vbpf  vdda}
    d5   {lv_pmos  0.50  1.00  vdda   vdda  vdda}
}

set gap_device 0.34

proc is_dummy {slot} {
    global role
    lassign $role($slot) model w l drain gate source
    return [expr {$drain eq $gate && $gate eq $source}]
}

proc row_span {slots} {
    global role gap_device
    set span [expr {$gap_device * ([llength $slots] - 1)}]
    foreach slot $slots {
        set span [expr {$span + 2 * [half_extent [lindex $role($slot) 2]]}]
    }
    return $span
}

proc widest {slots} {
    global role
    set widths {}
    foreach slot $slots {
        lappend widths [lindex $role($slot) 1]
    }
    return [tcl::mathfunc::max {*}$widths]
}

# Vertical budget
set rail_vss  0.30
set rail_half 0.30
set gate_n    [expr {$rail_vss + $rail_half + 0.60 + [widest $mirror_n] + 0.22}]

# Channel between the mirror and the switches, from the bottom
set c2_top [stack_tracks {
    vbp.l vbcp.l vbpf.l vbpl.l vbnf.l sn1.l sn2.l sn5.l sn7.l
    sn1.u sn2.u sn5.u sn7.u vss.u nc.u
} $gate_n]
set gate_thick [expr {$c2_top + 0.15 + 0.45 + [widest $thick_n] + 0.22}]

# Channel between the switches and the vbp row, from the bottom
set c1_top [stack_tracks {vbcn.l vbp.u vbnf.u vbcp.u vbpl.u vbpf.u pc.u} $gate_thick]
set gate_vbp  [expr {$c1_top + 0.15 + 0.45 + [widest $vbp_p] + 0.22}]
set rail_mid  [expr {$gate_vbp + 1.00}]
set gate_vbpl [expr {$rail_mid + 1.00}]

# Channel between the two vbpl rows, from the bottom
set c3_base [expr {$gate_vbpl + 0.22 + [widest $vbpl_a] + 0.45 + 0.15 - $pitch_track}]
set c3_top  [stack_tracks {vbpl.a vbcn.a vbpl.b vbcn.b} $c3_base]
set gate_top [expr {$c3_top + 0.15 + 0.45 + [widest $vbpl_b] + 0.22}]
set rail_top [expr {$gate_top + 1.00}]
set top_edge [expr {$rail_top + 0.15 + 0.45}]

# Gate tracks. The clamp is the first finger of the vbp row, so its en piece
# runs left to its join at the height of the vbp gate track without meeting it.
set track(iref.gate)   $gate_n
set track(en.gate)     $gate_thick
set track(vbp.gate)    $gate_vbp
set track(en.pmos)     $gate_vbp
set track(vbpl.gate.a) $gate_vbpl
set track(vbpl.gate.b) $gate_top

# ---------------------------------------------------------------------------
# Joins
# ---------------------------------------------------------------------------
# net   keys joined by a metal1 column left of the rows
set joins {
    vbp   {vbp.l vbp.u}
    vbcp  {vbcp.l vbcp.u}
    vbnf  {vbnf.l vbnf.u}
    vbpf  {vbpf.l vbpf.u}
    vbpl  {vbpl.l vbpl.u vbpl.a vbpl.b}
    vbcn  {vbcn.l vbcn.a vbcn.b}
    sn1   {sn1.l sn1.u}
    sn2   {sn2.l sn2.u}
    sn5   {sn5.l sn5.u}
    sn7   {sn7.l sn7.u}
    en    {en.gate en.pmos}
}

# Columns are taken from the rows outwards, lowest join first, and two joins
# share a column when their spans stay a pitch apart.
set spans {}
foreach {net keys} $joins {
    set ys {}
    foreach key $keys {
        lappend ys $track($key)
    }
    lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set column_tops {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set column 0
    while {$column < [llength $column_tops] &&
           [lindex $column_tops $column] + $pitch_track > $low} {
        incr column
    }
    lset column_tops $column $high
    set join_column($net) $column
}
set join_count [llength $column_tops]

# The joins and the tie column take the left margin
set margin_left [expr {0.60 + $join_count * $pitch_track + 0.60}]
set widest_row 0.0
foreach slots [list $mirror_n $thick_n $vbp_p $vbpl_a $vbpl_b] {
    set widest_row [expr {max($widest_row, [row_span $slots])}]
}
set axis       [expr {$margin_left + $widest_row / 2.0}]
set left_edge  [expr {$axis - $widest_row / 2.0}]
set right_edge [expr {$axis + $widest_row / 2.0}]

# ---------------------------------------------------------------------------
# Device placement
# ---------------------------------------------------------------------------
# Each row is packed by its fingers' own extents and centred on the axis
proc place_row {slots gate_y side} {
    global role count axis gap_device
    set placed {}
    set x [expr {$axis - [row_span $slots] / 2.0}]
    foreach slot $slots {
        lassign $role($slot) model w l
        incr count($slot)
        set name x$slot\_$count($slot)
        set x [expr {$x + [half_extent $l]}]
        place_mos $name $model $w $l $x $gate_y $side
        lappend placed $name $slot
        set x [expr {$x + [half_extent $l] + $gap_device}]
    }
    return $placed
}

set row_mirror [place_row $mirror_n $gate_n     top]
set row_thick  [place_row $thick_n  $gate_thick top]
set row_vbp    [place_row $vbp_p    $gate_vbp   top]
set row_vbpl_a [place_row $vbpl_a   $gate_vbpl  bottom]
set row_vbpl_b [place_row $vbpl_b   $gate_top   top]

# ---------------------------------------------------------------------------
# Row wiring
# ---------------------------------------------------------------------------
# Sources and drains land on the row's rail or on the track that routes
# names for their net. A gate goes to its gate track where the row has one,
# and a diode's drain is bridged to its gate.
proc land {name terminal net routes rail_y} {
    global track
    set key [dict get $routes $net]
    if {$key eq "rail"} {
        stub $name $terminal $rail_y 0
    } else {
        track_add $key [stub $name $terminal $track($key)]
    }
}

proc wire_row {placed rail_y routes gates} {
    global role
    foreach {name slot} $placed {
        lassign $role($slot) model w l drain gate source
        if {[is_dummy $slot]} {
            land $name S $source $routes $rail_y
            land $name D $drain $routes $rail_y
            bridge $name S
            continue
        }
        if {[dict exists $routes $drain]} {
            land $name D $drain $routes $rail_y
        } elseif {$drain ne $gate} {
            error "$name: no route for its drain $drain"
        }
        land $name S $source $routes $rail_y
        if {[dict exists $gates $gate]} {
            track_add [dict get $gates $gate] [gate_via $name]
        }
        if {$drain eq $gate} {
            bridge $name D
        }
    }
}

wire_row $row_mirror $rail_vss {
    vss  rail    vbp  vbp.l   vbcp vbcp.l  vbpf vbpf.l  vbpl vbpl.l
    vbnf vbnf.l  sn1  sn1.l   sn2  sn2.l   sn5  sn5.l   sn7  sn7.l
} {iref iref.gate}

wire_row $row_thick {} {
    vss  vss.u   sn1  sn1.u   sn2  sn2.u   sn5  sn5.u   sn7  sn7.u
    nc   nc.u    vbcn vbcn.l
} {en en.gate}

wire_row $row_vbp $rail_mid {
    vdda rail    vbp  vbp.u   vbnf vbnf.u  vbcp vbcp.u  pc   pc.u
    vbpl vbpl.u  vbpf vbpf.u
} {vbp vbp.gate en en.pmos}

wire_row $row_vbpl_a $rail_mid {
    vdda rail    vbpl vbpl.a  vbcn vbcn.a
} {vbpl vbpl.gate.a}

wire_row $row_vbpl_b $rail_top {
    vdda rail    vbpl vbpl.b  vbcn vbcn.b
} {vbpl vbpl.gate.b}

# ---------------------------------------------------------------------------
# Thick-oxide row ties
# ---------------------------------------------------------------------------
# The row sits too far above the vss rail for LU.b, so a substrate tie
# stands at each end of it, dropped to the vss track. The ties are
# thick-oxide taps, which keeps them inside the row's ThickGateOx and every
# thin active well clear of its edge.
set thick_span [row_span $thick_n]
set thick_top  [expr {$gate_thick - 0.22}]
set thick_low  [expr {$thick_top - [widest $thick_n]}]
foreach x [list [expr {$axis - $thick_span / 2.0 - 0.60}] \
        [expr {$axis + $thick_span / 2.0 + 0.60}]] {
    rect hvpsubdiff [expr {$x - 0.15}] $thick_low [expr {$x + 0.15}] $thick_top
    rect hvpsubdiffcont [expr {$x - 0.08}] [expr {$thick_low + 0.07}] \
        [expr {$x + 0.08}] [expr {$thick_top - 0.07}]
    wire1 $x $track(vss.u) [expr {$thick_top - 0.02}]
    via $x $track(vss.u)
    track_add vss.u $x
}

# ---------------------------------------------------------------------------
# Joins at the left end
# ---------------------------------------------------------------------------
foreach {net keys} $joins {
    set x [expr {$left_edge - 0.60 - $join_column($net) * $pitch_track}]
    set ys {}
    foreach key $keys {
        via $x $track($key)
        track_add $key $x
        lappend ys $track($key)
    }
    wire1 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# vss channel track down to the rail, over a substrate tie column
set tie_x [expr {$left_edge - 0.60 - $join_count * $pitch_track}]
wire1 $tie_x $rail_vss $track(vss.u)
via $tie_x $track(vss.u)
track_add vss.u $tie_x
rect psubdiff [expr {$tie_x - 0.15}] [expr {$rail_vss - 0.15}] \
    [expr {$tie_x + 0.15}] [expr {$track(vss.u) - 0.60}]
rect psubdiffcont [expr {$tie_x - 0.08}] [expr {$rail_vss - 0.08}] \
    [expr {$tie_x + 0.08}] [expr {$track(vss.u) - 0.67}]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# Straight segments joined in series by metal1 at alternate ends. Every
# resistor's top contacts line up one spacing under the wiring levels.
set strap_x   [expr {$right_edge + 0.60}]
set lane_pc   [expr {$strap_x + $pitch_track}]
set lane_iref [expr {$lane_pc + $pitch_track}]
set lane_nc   [expr {$lane_iref + $pitch_track}]

set level(iref) [expr {$rail_top - $rail_half - 0.45 - 2 * $pitch_track}]
set level(nc)   [expr {$level(iref) + $pitch_track}]
set level(pc)   [expr {$level(nc) + $pitch_track}]
set top_contact [expr {$level(iref) - $pitch_track}]

# name  segments  length
set resistors {
    xrn3  2  25.25
    xrn   2  10.0
    xrp   4  22.5
}

set x [expr {$lane_nc + 1.00}]
foreach {name segments length} $resistors {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $length nx $segments bar 0 guard 0 vias 0
    load refbuf_cbias
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    lassign [label_at $name/R1_0] rx ry
    move_cell $name [expr {$x - $bx0}] [expr {$top_contact - $ry}]
    for {set i 0} {$i < $segments} {incr i} {
        set top($name,$i)    [label_at $name/R1_$i]
        set bottom($name,$i) [label_at $name/R2_$i]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "top" : "bottom"}]
        lassign [set ${end}($name,$i)] xa ya
        lassign [set ${end}($name,[expr {$i + 1}])] xb
        rect metal1 $xa [expr {$ya - 0.10}] $xb [expr {$ya + 0.10}]
    }
    set x [expr {$x + ($bx1 - $bx0) + 1.00}]
}

# nc to the top of xrn3. An even count of segments fits the rows' height,
# so its vss end is at the top too, and drops to the rail on metal2 over
# its own segment, clear of the metal1 joins.
lassign $top(xrn3,0) px py
wire1 $px $py $level(nc)
via $px $level(nc)
lassign $top(xrn3,1) vx vy
via $vx $vy
rect metal2 [expr {$vx - 0.15}] $rail_vss [expr {$vx + 0.15}] $vy
via $vx $rail_vss

# iref and vbn on xrn
lassign $top(xrn,0) ix iy
wire1 $ix $iy $level(iref)
via $ix $level(iref)
lassign $top(xrn,1) bx by
set vbn_patch [list [expr {$bx - 0.23}] [expr {$by - 0.10}] [expr {$bx + 0.23}] [expr {$by + 0.25}]]

# pc and vdda on xrp
lassign $top(xrp,0) cx cy
wire1 $cx $cy $level(pc)
via $cx $level(pc)
lassign $top(xrp,3) dx dy
wire1 $dx $dy $rail_top

# Lanes from the channel tracks up to the levels
wire1 $lane_pc $track(pc.u) $level(pc)
via $lane_pc $track(pc.u)
via $lane_pc $level(pc)
track_add pc.u $lane_pc
rect metal2 [expr {$lane_pc - 0.15}] [expr {$level(pc) - 0.15}] [expr {$cx + 0.15}] [expr {$level(pc) + 0.15}]

wire1 $lane_iref $track(iref.gate) $level(iref)
via $lane_iref $track(iref.gate)
via $lane_iref $level(iref)
track_add iref.gate $lane_iref
rect metal2 [expr {$lane_iref - 0.15}] [expr {$level(iref) - 0.15}] [expr {$ix + 0.15}] [expr {$level(iref) + 0.15}]

wire1 $lane_nc $track(nc.u) $level(nc)
via $lane_nc $track(nc.u)
via $lane_nc $level(nc)
track_add nc.u $lane_nc
rect metal2 [expr {$lane_nc - 0.15}] [expr {$level(nc) - 0.15}] [expr {$px + 0.15}] [expr {$level(nc) + 0.15}]

# ---------------------------------------------------------------------------
# Tracks, rails and ties
# ---------------------------------------------------------------------------
foreach key [array names reach] {
    track_paint $key
}

set block_left [expr {$tie_x - 0.60}]

# vss rail over a substrate tie strip
rect metal1 $block_left [expr {$rail_vss - $rail_half}] $vx [expr {$rail_vss + $rail_half}]
rect psubdiff [expr {$tie_x - 0.15}] [expr {$rail_vss - 0.15}] \
    $right_edge [expr {$rail_vss + 0.15}]
rect psubdiffcont [expr {$tie_x - 0.08}] [expr {$rail_vss - 0.08}] \
    [expr {$right_edge - 0.07}] [expr {$rail_vss + 0.08}]

# vdda rails over NWell tie strips, joined by a strap right of the rows
set pmos_left  $axis
set pmos_right $axis
foreach slots [list $vbp_p $vbpl_a $vbpl_b] {
    set pmos_left  [expr {min($pmos_left, $axis - [row_span $slots] / 2.0)}]
    set pmos_right [expr {max($pmos_right, $axis + [row_span $slots] / 2.0)}]
}
foreach {y right} [list $rail_mid [expr {$strap_x + $rail_half}] $rail_top $dx] {
    rect metal1 $pmos_left [expr {$y - $rail_half}] $right [expr {$y + $rail_half}]
    rect nsubdiff $pmos_left [expr {$y - 0.15}] $pmos_right [expr {$y + 0.15}]
    rect nsubdiffcont [expr {$pmos_left + 0.07}] [expr {$y - 0.08}] \
        [expr {$pmos_right - 0.07}] [expr {$y + 0.08}]
}
rect metal1 [expr {$strap_x - $rail_half}] $rail_mid [expr {$strap_x + $rail_half}] $rail_top
rect nwell [expr {$pmos_left - 0.31}] [expr {$gate_vbp - [widest $vbp_p] - 0.22 - 0.31}] \
    [expr {$pmos_right + 0.31}] $top_edge

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
proc track_port {name key} {
    global track reach
    set x [lindex [lsort -real $reach($key)] 0]
    port_label $name metal2 [expr {$x - 0.15}] [expr {$track($key) - 0.15}] \
        [expr {$x + 0.15}] [expr {$track($key) + 0.15}]
}

port_label vdda metal1 $pmos_left [expr {$rail_top - $rail_half}] \
    [expr {$pmos_left + 0.60}] [expr {$rail_top + $rail_half}]
port_label vss metal1 $block_left [expr {$rail_vss - $rail_half}] \
    [expr {$block_left + 0.60}] [expr {$rail_vss + $rail_half}]
track_port en   en.gate
track_port iref iref.gate
track_port vbp  vbp.u
track_port vbcn vbcn.l
track_port vbnf vbnf.u
track_port vbpf vbpf.l
track_port vbcp vbcp.u
port_label vbn metal1 {*}$vbn_patch

# enb has no device in this block, only its pin
set enb_y [expr {$track(pc.u) + $pitch_track}]
port_label enb metal2 [expr {$block_left + 0.20}] [expr {$enb_y - 0.15}] \
    [expr {$block_left + 0.80}] [expr {$enb_y + 0.15}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "refbuf_cbias: [select bbox] um"

drc on
drc check
drc catchup
drc count total

file mkdir build/layout
file delete build/layout/refbuf_cbias.gds
gds write build/layout/refbuf_cbias.gds

# Magic leaves nSD and EXTBlock off rhigh, and the kit's rules and Magic's
# own GDS reader both need them.
puts [exec $env(PYTHON_EXE) [file join [file dirname [info script]] refbuf_cbias_gds.py] \
    build/layout/refbuf_cbias.gds]

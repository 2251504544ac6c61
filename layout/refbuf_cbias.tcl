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
# One finger per generator call, gate contact on top only and no vias, so
# that every terminal is reached by stubs drawn here.
set mos_options {nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# Half the width that a finger, its stubs and their via pads take up
proc half_extent {l} {
    return [expr {$l / 2.0 + 0.46}]
}

# Places a finger with its gate contact centred on (x, gate_y)
proc place_mos {name model w l x gate_y} {
    global mos_options device
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $w l $l {*}$mos_options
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
    wire1 $x $y_terminal [expr {$gy + 0.08}]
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

set pitch_track 0.70

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the bottom: NMOS mirror on iref, switches and NMOS line diodes,
# PMOS mirror on vbp with the vbpf and vbcp diodes beside it. Every
# reference is drawn in units of the finger that copies it in the OTA (tail,
# fast tail, mirror cascode, folding source, fast-leg source, output
# cascode), with a dummy of that finger at each end of its group, because
# narrower fingers here once moved the OTA's bias by up to 13 % through the
# narrow-width effect. The iref and vbp mirrors interleave the reference
# with its copies, mirror-symmetric about their centres.
set mirror_n {dn n0 n1 n2 n5 n0 n1 n2 n5 n5 n2 n1 n0 n5 n2 n1 n0 dn}
set mirror_p {d5 p5 p5 d5 dp p1 p3 p4 p4 p3 p1 dp d2 p2 p2 d2}
set misc_row {sn1 sn2 sn5 d3 mn3 mn3 d3 d4 mn4 mn4 d4}

# slot  model  w     l     drain  gate  source
array set role {
    n0   {nmos  2.00  1.00  iref   iref  vss}
    n1   {nmos  2.00  1.00  sn1    iref  vss}
    n2   {nmos  2.00  1.00  sn2    iref  vss}
    n5   {nmos  2.00  1.00  sn5    iref  vss}
    dn   {nmos  2.00  1.00  vss    vss   vss}
    p1   {pmos  1.00  4.50  vbp    vbp   vdda}
    p3   {pmos  1.00  4.50  vbcn   vbp   vdda}
    p4   {pmos  1.00  4.50  vbnf   vbp   vdda}
    dp   {pmos  1.00  4.50  vdda   vdda  vdda}
    p5   {pmos  0.50  1.00  vbpf   vbpf  vdda}
    d5   {pmos  0.50  1.00  vdda   vdda  vdda}
    p2   {pmos  4.00  2.00  vbcp   vbcp  pc}
    d2   {pmos  4.00  2.00  vdda   vdda  vdda}
    sn1  {nmos  2.00  0.50  vbp    en    sn1}
    sn2  {nmos  2.00  0.50  vbcp   en    sn2}
    sn5  {nmos  2.00  0.50  vbpf   en    sn5}
    mn3  {nmos  4.00  2.00  vbcn   vbcn  nc}
    d3   {nmos  4.00  2.00  vss    vss   vss}
    mn4  {nmos  1.00  1.00  vbnf   vbnf  vss}
    d4   {nmos  1.00  1.00  vss    vss   vss}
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

# The joins and the tie column take the left margin
set margin_left [expr {0.60 + 5 * $pitch_track + 0.60}]
set widest_row 0.0
foreach slots [list $mirror_n $misc_row $mirror_p] {
    set widest_row [expr {max($widest_row, [row_span $slots])}]
}
set axis [expr {$margin_left + $widest_row / 2.0}]

proc widest {slots} {
    global role
    set widths {}
    foreach slot $slots {
        lappend widths [lindex $role($slot) 1]
    }
    return [tcl::mathfunc::max {*}$widths]
}

# Vertical budget
set rail_vss     0.30
set rail_half    0.30
set mirror_gate  [expr {$rail_vss + $rail_half + 0.60 + [widest $mirror_n] + 0.22}]

# Channel between the mirror and the switches, from the bottom
set c2_keys {sn1.l sn2.l sn5.l sn1.u sn2.u sn5.u vss.u nc.u}
set k 1
foreach key $c2_keys {
    set track($key) [expr {$mirror_gate + $k * $pitch_track}]
    incr k
}
set misc_gate [expr {$track(nc.u) + 0.15 + 0.45 + [widest $misc_row] + 0.22}]

# Channel between the switches and the PMOS row, from the bottom
set c1_keys {vbp.l vbcp.l vbpf.l vbcn.l vbnf.l vbp.u vbcn.u vbnf.u vbpf.u vbcp.u pc.u}
set k 1
foreach key $c1_keys {
    set track($key) [expr {$misc_gate + $k * $pitch_track}]
    incr k
}
set pmos_gate [expr {$track(pc.u) + 0.15 + 0.45 + [widest $mirror_p] + 0.22}]
set rail_vdda [expr {$pmos_gate + 1.00}]
set top_edge  [expr {$rail_vdda + 0.15 + 0.45}]

set track(iref.gate) $mirror_gate
set track(en.gate)   $misc_gate
set track(vbp.gate)  $pmos_gate

# ---------------------------------------------------------------------------
# Device placement
# ---------------------------------------------------------------------------
# Each row is packed by its fingers' own extents and centred on the axis
proc place_row {slots gate_y} {
    global role count axis gap_device
    set placed {}
    set x [expr {$axis - [row_span $slots] / 2.0}]
    foreach slot $slots {
        lassign $role($slot) model w l
        incr count($slot)
        set name x$slot\_$count($slot)
        set x [expr {$x + [half_extent $l]}]
        place_mos $name $model $w $l $x $gate_y
        lappend placed $name $slot
        set x [expr {$x + [half_extent $l] + $gap_device}]
    }
    return $placed
}

set row_n [place_row $mirror_n $mirror_gate]
set row_m [place_row $misc_row $misc_gate]
set row_p [place_row $mirror_p $pmos_gate]

set left_edge  [expr {$axis - $widest_row / 2.0}]
set right_edge [expr {$axis + $widest_row / 2.0}]

# ---------------------------------------------------------------------------
# Mirror row wiring
# ---------------------------------------------------------------------------
foreach {name slot} $row_n {
    lassign $role($slot) model w l drain gate source
    stub $name S $rail_vss 0
    if {[is_dummy $slot]} {
        stub $name D $rail_vss 0
        bridge $name S
        continue
    }
    track_add iref.gate [gate_via $name]
    if {$drain eq "iref"} {
        bridge $name D
    } else {
        track_add $drain.l [stub $name D $track($drain.l)]
    }
}

# ---------------------------------------------------------------------------
# Switch row wiring
# ---------------------------------------------------------------------------
foreach {name slot} $row_m {
    lassign $role($slot) model w l drain gate source
    if {[is_dummy $slot]} {
        track_add vss.u [stub $name S $track(vss.u)]
        track_add vss.u [stub $name D $track(vss.u)]
        bridge $name S
        continue
    }
    track_add $drain.l [stub $name D $track($drain.l)]
    track_add $source.u [stub $name S $track($source.u)]
    if {$gate eq "en"} {
        track_add en.gate [gate_via $name]
    } else {
        bridge $name D
    }
}

# ---------------------------------------------------------------------------
# PMOS row wiring
# ---------------------------------------------------------------------------
foreach {name slot} $row_p {
    lassign $role($slot) model w l drain gate source
    switch -- [expr {[is_dummy $slot] ? "dummy" : $slot}] {
        dummy {
            stub $name S $rail_vdda 0
            stub $name D $rail_vdda 0
            bridge $name S
        }
        p5 {
            stub $name S $rail_vdda 0
            track_add vbpf.u [stub $name D $track(vbpf.u)]
            bridge $name D
        }
        p2 {
            track_add pc.u [stub $name S $track(pc.u)]
            track_add vbcp.u [stub $name D $track(vbcp.u)]
            bridge $name D
        }
        default {
            stub $name S $rail_vdda 0
            track_add vbp.gate [gate_via $name]
            track_add $drain.u [stub $name D $track($drain.u)]
            if {$drain eq "vbp"} {
                bridge $name D
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Joins at the left end
# ---------------------------------------------------------------------------
set join_x [expr {$left_edge - 0.60}]
foreach net {vbp vbcp vbpf vbcn vbnf} {
    wire1 $join_x $track($net.l) $track($net.u)
    foreach part {l u} {
        via $join_x $track($net.$part)
        track_add $net.$part $join_x
    }
    set join_x [expr {$join_x - $pitch_track}]
}
set join_x [expr {$left_edge - 0.60}]
foreach net {sn1 sn2 sn5} {
    wire1 $join_x $track($net.l) $track($net.u)
    foreach part {l u} {
        via $join_x $track($net.$part)
        track_add $net.$part $join_x
    }
    set join_x [expr {$join_x - $pitch_track}]
}

# vss channel track down to the rail, over a substrate tie column
set tie_x [expr {$left_edge - 0.60 - 5 * $pitch_track}]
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
set lane_pc   [expr {$right_edge + 0.60}]
set lane_iref [expr {$lane_pc + $pitch_track}]
set lane_nc   [expr {$lane_iref + $pitch_track}]

set level(iref) [expr {$rail_vdda - $rail_half - 0.45 - 2 * $pitch_track}]
set level(nc)   [expr {$level(iref) + $pitch_track}]
set level(pc)   [expr {$level(nc) + $pitch_track}]
set top_contact [expr {$level(iref) - $pitch_track}]

# name  segments  length
set resistors {
    xrn3  8  20.0
    xrn   2  10.0
    xrp  10  19.0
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
lassign $top(xrn3,7) vx vy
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
lassign $top(xrp,9) dx dy
wire1 $dx $dy $rail_vdda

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

# vdda rail over an NWell tie strip
set pmos_left  [expr {$axis - [row_span $mirror_p] / 2.0}]
set pmos_right [expr {$axis + [row_span $mirror_p] / 2.0}]
rect metal1 $pmos_left [expr {$rail_vdda - $rail_half}] $dx [expr {$rail_vdda + $rail_half}]
rect nsubdiff $pmos_left [expr {$rail_vdda - 0.15}] $pmos_right [expr {$rail_vdda + 0.15}]
rect nsubdiffcont [expr {$pmos_left + 0.07}] [expr {$rail_vdda - 0.08}] \
    [expr {$pmos_right - 0.07}] [expr {$rail_vdda + 0.08}]
rect nwell [expr {$pmos_left - 0.31}] [expr {$pmos_gate - [widest $mirror_p] - 0.22 - 0.31}] \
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

port_label vdda metal1 $pmos_left [expr {$rail_vdda - $rail_half}] \
    [expr {$pmos_left + 0.60}] [expr {$rail_vdda + $rail_half}]
port_label vss metal1 $block_left [expr {$rail_vss - $rail_half}] \
    [expr {$block_left + 0.60}] [expr {$rail_vss + $rail_half}]
track_port en   en.gate
track_port iref iref.gate
track_port vbp  vbp.u
track_port vbcn vbcn.u
track_port vbnf vbnf.u
track_port vbpf vbpf.u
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

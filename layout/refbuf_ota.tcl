# ---------------------------------------------------------------------------
# refbuf_ota.tcl  layout of the folded-cascode OTA
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/refbuf_ota.tcl

# Magic reports an error in its command-line script and still exits with 0,
# so the body runs under catch, which leaves no GDS behind and exits with 1.
if {![info exists ota_guarded]} {
    set ota_guarded 1
    if {[catch {source [info script]} message]} {
        puts stderr "refbuf_ota.tcl: $message"
        file delete build/layout/refbuf_ota.gds
        exit 1
    }
    quit -noprompt
}

drc off
random seed 1
cellname rename (UNNAMED) refbuf_ota
load refbuf_ota

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------
# slot  model    w     l      drain  gate   source
array set role {
    t    {lv_nmos  2.00  1.00   tail   vbn    vss}
    tf   {lv_nmos  1.00  1.00   tail   gtf    vss}
    dt   {lv_nmos  2.00  1.00   vss    vss    vss}
    a    {lv_nmos  8.00  2.00   fold1  vp     tail}
    b    {lv_nmos  8.00  2.00   fold2  vn     tail}
    da   {lv_nmos  8.00  2.00   vss    vss    vss}
    nb   {hv_nmos  6.00  1.00   vout   vbcn   src2}
    dn   {hv_nmos  6.00  1.00   vss    vss    vss}
    srp  {hv_nmos  1.00  0.50   srp    fast   vss}
    ma   {lv_nmos  2.50  5.00   mir    mir    vss}
    mb   {lv_nmos  2.50  5.00   src2   mir    vss}
    dm   {lv_nmos  2.50  5.00   vss    vss    vss}
    mrp  {lv_nmos  0.50  2.00   vbcp   vbnf   srp}
    cl1  {lv_nmos  3.00  0.30   en     gcl    fold1}
    cl2  {lv_nmos  3.00  0.30   en     gcl    fold2}
    sc2  {lv_nmos  0.15  0.13   gcl    enb    vss}
    kt   {lv_nmos  0.15  0.13   tail   enb    vss}
    kf1  {lv_nmos  0.15  0.13   fold1  enb    vss}
    kf2  {lv_nmos  0.15  0.13   fold2  enb    vss}
    km   {lv_nmos  0.30  0.13   mir    enb    vss}
    ks2  {lv_nmos  0.15  0.13   src2   enb    vss}
    sn1  {lv_nmos  0.50  0.13   vbnf   fast   gtf}
    sn2  {lv_nmos  0.50  0.13   gtf    fastb  vss}
    f1   {lv_pmos  1.50  4.50   fold1  vbp    vdda}
    f2   {lv_pmos  1.50  4.50   fold2  vbp    vdda}
    df   {lv_pmos  1.50  4.50   vdda   vdda   vdda}
    ff1  {lv_pmos  0.50  1.00   fold1  gpf    vdda}
    ff2  {lv_pmos  0.50  1.00   fold2  gpf    vdda}
    dff  {lv_pmos  0.50  1.00   vdda   vdda   vdda}
    ca   {lv_pmos  4.00  2.00   mir    vbcp   fold1}
    cb   {lv_pmos  4.00  2.00   vout   vbcp   fold2}
    dc   {lv_pmos  4.00  2.00   vdda   vdda   vdda}
    sc1  {lv_pmos  0.50  1.00   gcl    enb    vbp}
    kr   {lv_pmos  0.15  0.50   srp    en     vdda}
    sp1  {lv_pmos  0.50  0.13   vbpf   fastb  gpf}
    sp2  {lv_pmos  0.50  0.13   gpf    fast   vdda}
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the bottom. Each matched group is in common centroid with a
# dummy at each end. The pair, the PMOS cascodes and the fast-leg sources
# are interdigitated in pairs of fingers (ABBA) and the tail is
# mirror-symmetric. The mirror takes two rows, the upper one with the
# halves swapped, so that their centroids meet between the rows. The
# folding sources are in common centroid by rows (ABBA), one half to a
# row, so that each folding node has a track in two source rows, not four.
# The thick-oxide devices take rows of their own, because the kit keeps
# thick gate oxide 0.27 um off thin-oxide active (TGO.b).
set half_tail  {t t t tf t t t t tf t t t t tf t t t}
set tail       [concat dt $half_tail [lreverse $half_tail] dt]
set pair       [concat da [lrepeat 6 a b b a] da]
set cascode_n  [concat dn [lrepeat 32 nb] dn]
set sources1   [concat df [lrepeat 20 f1] df]
set sources2   [concat df [lrepeat 20 f2] df]
set fast       [concat sc1 dff [lrepeat 5 ff1 ff2 ff2 ff1] dff kr]
set cascode_p  [concat sp1 dc [lrepeat 6 ca cb cb ca] dc sp2]

# row  kind  slots, kind h for thick-oxide NMOS
set rows [list \
    cascode_n1  h  $cascode_n \
    cascode_n2  h  [concat $cascode_n srp] \
    mirror1     n  {sn1 dm ma mb mb ma ma mb mb ma ma mb dm kt km ks2 sn2} \
    mirror2     n  {sc2 dm mb ma ma mb mb ma ma mb mb ma dm mrp} \
    tail1       n  $tail \
    tail2       n  $tail \
    pair1       n  [concat cl1 $pair cl2] \
    pair2       n  [concat kf1 $pair kf2] \
    cascode_p   p  $cascode_p \
    fast        p  $fast \
    sources1    p  $sources1 \
    sources2    p  $sources2 \
    sources3    p  $sources2 \
    sources4    p  $sources1 \
]

# Every other finger in a row is mirrored, so that neighbours face each
# other with the same terminal. Each ABBA group starts on an upright
# finger, so that A and B meet at their sources, and the two halves of
# every group have the same share of mirrored fingers. The PMOS cascode
# row stays upright, because mirrored fingers there would put fold1
# against fold2 or mir against vout.
set upright_rows {cascode_p}

# The folding nodes and the mirror gate set the non-dominant poles, so
# their tracks keep a free slot on either side.
set quiet_nets {fold1 fold2 mir}

# The non-inverting gate is fed from the filter node through a high
# resistance, so charge coupled from the output or the pair's inner nodes
# stays on it. Its tracks get a vss track on either side and its lane runs
# left of the rows, away from the output lanes.
set shielded_nets {vp}

set pitch_track 0.60
set gap_device  0.24

# Half the width of a finger: contact, its stub and the metal2 pad. The
# generator moves the contacts of a finger narrower than its contact pad
# 0.03 um further out.
proc half_extent {slot} {
    global role
    lassign $role($slot) model w l
    return [expr {$l / 2.0 + ($w < 0.30 ? 0.37 : 0.34)}]
}

proc is_dummy {slot} {
    global role
    lassign $role($slot) model w l drain gate source
    return [expr {$drain eq $gate && $gate eq $source}]
}

proc supply {kind} {
    return [expr {$kind eq "p" ? "vdda" : "vss"}]
}

# Tie diffusion and contact of each row kind. A thick-oxide row takes a
# thick-oxide strip, which the oxide around its fingers then covers.
array set tie_layers {
    n  {psubdiff    psubdiffcont}
    h  {hvpsubdiff  hvpsubdiffcont}
    p  {nsubdiff    nsubdiffcont}
}

proc add_unique {list_name item} {
    upvar $list_name items
    if {$item ni $items} {
        lappend items $item
    }
}

# Horizontal extent of each row, packed by finger size
set row_names {}
foreach {row kind slots} $rows {
    lappend row_names $row
    set span [expr {$gap_device * ([llength $slots] - 1)}]
    foreach slot $slots {
        set span [expr {$span + 2 * [half_extent $slot]}]
    }
    set row_span($row) $span
}
set widest_row [tcl::mathfunc::max {*}[lmap row $row_names {set row_span($row)}]]

# The supply column and its tie joins take the left margin
set column_x 0.60
set axis [expr {$column_x + 0.80 + $widest_row / 2.0}]

# Tracks of each row: source and drain nets below it, gate nets above it.
# Gate tracks sit over the gate contacts only for the first net, and only
# where every finger on it is long, because a via pad on a short gate comes
# within 0.16 um of the drain metal. The other gate nets rise on stubs. A
# shielded net goes first, so the lower of its vss tracks covers the gate
# contacts of the whole row.
foreach {row kind slots} $rows {
    set channel {}
    set gates {}
    foreach slot $slots {
        if {[is_dummy $slot]} {
            continue
        }
        lassign $role($slot) model w l drain gate source
        add_unique channel $drain
        add_unique channel $source
        add_unique gates $gate
    }
    set long {}
    set short {}
    foreach net $gates {
        set all_long 1
        foreach slot $slots {
            lassign $role($slot) model w l drain gate source
            if {$gate eq $net && $l < 0.42} {
                set all_long 0
            }
        }
        if {$all_long} {lappend long $net} else {lappend short $net}
    }
    set first {}
    set rest {}
    foreach net $long {
        if {$net in $shielded_nets} {lappend first $net} else {lappend rest $net}
    }
    set row_channel($row) $channel
    set row_gates($row) [concat $first $rest $short]
    set row_direct($row) [expr {[llength $long] > 0}]
}

# Track slots of a list of nets from slot k, the first slot after them and
# the slots of the vss shields. free tells whether the slot under k is empty.
proc stack {nets k free} {
    global quiet_nets shielded_nets
    set slots {}
    set shields {}
    foreach net $nets {
        if {$net in $shielded_nets} {
            lappend shields $k [expr {$k + 2}]
            lappend slots [expr {$k + 1}]
            incr k 3
            set free 0
            continue
        }
        set quiet [expr {$net in $quiet_nets}]
        if {$quiet && !$free} {
            incr k
        }
        lappend slots $k
        incr k
        set free $quiet
        if {$quiet} {
            incr k
        }
    }
    return [list $slots $k $shields]
}

# Vertical budget, row by row from the bottom. The tie strip of a row lies
# just under its fingers. The project's LU.b measurement pins the farthest
# point of every N+ area, and it cannot do so on a line equally far from two
# ties, so each NMOS row is kept nearer its own strip than the next one up.
set y 0.30
set lu_floor 0.0
foreach {row kind slots} $rows {
    set row_kind($row) $kind
    lassign [stack $row_channel($row) 0 0] channel_slots count
    set tie [expr {$y + ($count - 1) * $pitch_track + 0.60}]
    if {$kind ne "p" && $tie < $lu_floor} {
        set y [expr {$y + $lu_floor - $tie}]
        set tie $lu_floor
    }
    foreach net $row_channel($row) k $channel_slots {
        set track($row,$net) [expr {$y + $k * $pitch_track}]
    }
    set tie_y($row) $tie
    set widest 0.0
    foreach slot $slots {
        set widest [expr {max($widest, [lindex $role($slot) 1])}]
    }
    # P+ keeps 0.40 um off a thick-oxide gate (pSD.j1)
    set bottom [expr {$tie + ($kind eq "h" ? 0.60 : 0.50)}]
    set gate_y($row) [expr {$bottom + $widest + 0.22}]
    if {$kind ne "p"} {
        set lu_floor [expr {2 * ($bottom + $widest) - $tie + 0.30}]
    }
    lassign [stack $row_gates($row) [expr {$row_direct($row) ? 0 : 1}] 1] gate_slots count shields
    foreach net $row_gates($row) k $gate_slots {
        set track($row,$net,gate) [expr {$gate_y($row) + $k * $pitch_track}]
    }
    foreach k $shields {
        set track($row,vss,shield$k) [expr {$gate_y($row) + $k * $pitch_track}]
    }
    set y [expr {$gate_y($row) + $count * $pitch_track}]
}
set top_edge [expr {$y - $pitch_track + 0.60}]

# ---------------------------------------------------------------------------
# Device placement
# ---------------------------------------------------------------------------
# One finger per generator call, gate contact on top and no vias, so that
# every terminal is reached by stubs drawn here.
set mos_options {nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

proc place_mos {name slot x gate_y mirrored} {
    global role mos_options device
    lassign $role($slot) model w l
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_$model $name w $w l $l {*}$mos_options
    load refbuf_ota
    if {$mirrored} {
        select cell $name
        sideways
        select clear
    }
    lassign [label_at $name/G] gx gy
    move_cell $name [expr {$x - $gx}] [expr {$gate_y - $gy}]
    foreach terminal {D G S} {
        set device($name,$terminal) [label_at $name/$terminal]
    }
}

set fingers {}
foreach {row kind slots} $rows {
    set x [grid [expr {$axis - $row_span($row) / 2.0}]]
    set row_left($row) $x
    set index 0
    foreach slot $slots {
        set x [expr {$x + [half_extent $slot]}]
        set name x${row}_$index
        set mirrored [expr {$row ni $upright_rows && $index % 2}]
        place_mos $name $slot $x $gate_y($row) $mirrored
        lappend fingers $row $name $slot
        set x [expr {$x + [half_extent $slot] + $gap_device}]
        incr index
    }
    set row_right($row) [expr {$x - $gap_device}]
}

# ---------------------------------------------------------------------------
# Finger wiring
# ---------------------------------------------------------------------------
# Sources and drains drop on metal1 stubs across the tie strip to their
# channel track. Supply stubs take a contact on the strip as they cross it.
# Gates rise to their gate track. Horizontal wires are metal2 and vertical
# ones metal1, so that wires of different nets cross without touching.
proc reach_add {key x} {
    global reach
    lappend reach($key) $x
}

proc tie_contact {row x} {
    global tie_y row_kind contacts tie_layers
    lappend contacts($row) $x
    set contact [lindex $tie_layers($row_kind($row)) 1]
    set y $tie_y($row)
    rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc drop {row name terminal net} {
    global device track row_kind crossings
    lassign $device($name,$terminal) x y
    lappend crossings($row) $x
    wire1 $x $y $track($row,$net)
    via $x $track($row,$net)
    reach_add $row,$net $x
    if {$net eq [supply $row_kind($row)]} {
        tie_contact $row $x
    }
}

proc rise {row name net} {
    global device track
    lassign $device($name,G) x y
    set target $track($row,$net,gate)
    if {$target > $y} {
        wire1 $x $y $target
    }
    via $x $target
    reach_add $row,$net,gate $x
}

# A dummy carries no current, so its stubs end on the tie strip, and its
# gate is bridged to its source stub.
proc tie_dummy {row name} {
    global device tie_y crossings
    lassign $device($name,G) gx gy
    foreach terminal {D S} {
        lassign $device($name,$terminal) x y
        lappend crossings($row) $x
        wire1 $x [expr {$tie_y($row) - 0.15}] $y
        tie_contact $row $x
    }
    lassign $device($name,S) sx sy
    wire1 $sx $sy [expr {$gy + 0.08}]
    rect metal1 $gx [expr {$gy - 0.08}] $sx [expr {$gy + 0.08}]
}

foreach {row name slot} $fingers {
    if {[is_dummy $slot]} {
        tie_dummy $row $name
        continue
    }
    lassign $role($slot) model w l drain gate source
    drop $row $name D $drain
    drop $row $name S $source
    rise $row $name $gate
}

# ---------------------------------------------------------------------------
# Lanes
# ---------------------------------------------------------------------------
# A net with tracks in more than one row is joined by a metal1 lane right
# of the rows. Lanes whose spans do not overlap share a position.
set lane_first [expr {$axis + $widest_row / 2.0 + 0.80}]

foreach key [array names track] {
    set net [lindex [split $key ,] 1]
    lappend net_tracks($net) $key
}

set spans {}
set left_lanes {}
foreach net [lsort [array names net_tracks]] {
    if {$net in {vss vdda} || [llength $net_tracks($net)] < 2} {
        continue
    }
    set ys [lsort -real [lmap key $net_tracks($net) {set track($key)}]]
    set span_low($net)  [lindex $ys 0]
    set span_high($net) [lindex $ys end]
    if {$net in $shielded_nets} {
        lappend left_lanes $net
    } else {
        lappend spans [list $span_low($net) $net]
    }
}

# Shielded lanes left of the rows. A lane keeps 5 um off the fingers,
# because at 1 um the fold1 stub of the edge finger added 0.3 fF to vp.
foreach net $left_lanes {
    set left [tcl::mathfunc::min {*}[lmap key $net_tracks($net) {
        set row_left([lindex [split $key ,] 0])
    }]]
    set lane_x($net) [grid [expr {$left - 5.00}]]
    wire1 $lane_x($net) $span_low($net) $span_high($net)
    foreach key $net_tracks($net) {
        via $lane_x($net) $track($key)
        reach_add $key $lane_x($net)
    }
    foreach row $row_names {
        if {$tie_y($row) > $span_low($net) && $tie_y($row) < $span_high($net)} {
            lappend crossings($row) $lane_x($net)
        }
    }
}

# lane_top holds the top of the highest lane in each lane position
set lane_top {}
foreach item [lsort -real -index 0 $spans] {
    set net [lindex $item 1]
    set slot 0
    while {$slot < [llength $lane_top] && [lindex $lane_top $slot] + 1.00 > $span_low($net)} {
        incr slot
    }
    if {$slot == [llength $lane_top]} {
        lappend lane_top $span_high($net)
    } else {
        lset lane_top $slot $span_high($net)
    }
    set lane_x($net) [expr {$lane_first + $slot * $pitch_track}]
    wire1 $lane_x($net) $span_low($net) $span_high($net)
    foreach key $net_tracks($net) {
        via $lane_x($net) $track($key)
        reach_add $key $lane_x($net)
    }
}
set right_edge [expr {$lane_first + ([llength $lane_top] - 1) * $pitch_track + 0.60}]

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# A net on one track only is a port, and its track runs to the right edge
proc track_paint {key} {
    global track reach
    set xs [lsort -real $reach($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$track($key) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$track($key) + 0.15}]
}

foreach net [array names net_tracks] {
    if {$net in {vss vdda}} {
        foreach key $net_tracks($net) {
            via $column_x $track($key)
            reach_add $key $column_x
        }
    } elseif {[llength $net_tracks($net)] == 1} {
        reach_add [lindex $net_tracks($net) 0] [expr {$right_edge - 0.15}]
    }
}
foreach key [array names track *,vss,shield*] {
    set row [lindex [split $key ,] 0]
    reach_add $key [expr {$row_right($row) - 0.15}]
}
foreach key [array names reach] {
    track_paint $key
}

# ---------------------------------------------------------------------------
# Ties, wells and supply columns
# ---------------------------------------------------------------------------
# Each strip is contacted where the supply column crosses its left end and
# under every supply stub. The column also takes the supply tracks.
foreach {row kind slots} $rows {
    set y $tie_y($row)
    set diffusion [lindex $tie_layers($kind) 0]
    rect $diffusion [expr {$column_x - 0.15}] [expr {$y - 0.15}] $row_right($row) [expr {$y + 0.15}]
    tie_contact $row $column_x
    lappend column_ys([supply $kind]) $y
}
# More contacts fill the gaps between stubs, because the kit allows at most
# 6 um of tie beyond a contact (LU.d). Each sits on a metal1 patch of the
# minimum area.
foreach {row kind slots} $rows {
    set y $tie_y($row)
    for {set x [expr {$column_x + 0.50}]} {$x < $row_right($row) - 0.15} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach other $crossings($row) {
            if {abs($other - $x) < 0.44} {
                set clear 0
            }
        }
        foreach other $contacts($row) {
            if {abs($other - $x) < 2.00} {
                set clear 0
            }
        }
        if {$clear} {
            tie_contact $row $x
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
    }
}

foreach net {vss vdda} {
    foreach key $net_tracks($net) {
        lappend column_ys($net) $track($key)
    }
    set ys [lsort -real $column_ys($net)]
    set column_low($net) [expr {[lindex $ys 0] - 0.15}]
    set column_high($net) [expr {[lindex $ys end] + 0.15}]
    rect metal1 [expr {$column_x - 0.15}] $column_low($net) \
        [expr {$column_x + 0.15}] $column_high($net)
}

set well_right $column_x
set well_low $top_edge
foreach {row kind slots} $rows {
    if {$kind eq "p"} {
        set well_right [expr {max($well_right, $row_right($row))}]
        set well_low [expr {min($well_low, $tie_y($row))}]
    }
}
rect nwell [expr {$column_x - 0.15 - 0.31}] [expr {$well_low - 0.15 - 0.31}] \
    [expr {$well_right + 0.31}] $top_edge

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label vss metal1 [expr {$column_x - 0.15}] $column_low(vss) \
    [expr {$column_x + 0.15}] [expr {$column_low(vss) + 0.60}]
port_label vdda metal1 [expr {$column_x - 0.15}] [expr {$column_high(vdda) - 0.60}] \
    [expr {$column_x + 0.15}] $column_high(vdda)

foreach net {en enb vp vn vout vbn vbcn vbp vbcp vbnf vbpf fast fastb} {
    if {![info exists net_tracks($net)]} {
        error "port $net has no track"
    }
    if {[info exists lane_x($net)]} {
        set x $lane_x($net)
        port_label $net metal1 [expr {$x - 0.13}] [expr {$span_high($net) - 0.60}] \
            [expr {$x + 0.13}] $span_high($net)
    } else {
        set y $track([lindex $net_tracks($net) 0])
        port_label $net metal2 [expr {$right_edge - 0.60}] [expr {$y - 0.15}] \
            $right_edge [expr {$y + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "refbuf_ota: [select bbox] um"

drc on
drc check
drc catchup
drc count total

file mkdir build/layout
file delete build/layout/refbuf_ota.gds
gds write build/layout/refbuf_ota.gds

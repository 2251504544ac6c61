# ---------------------------------------------------------------------------
# draw.tcl  drawing helpers of the layout scripts
# ---------------------------------------------------------------------------
# Sourced by the layout scripts in this folder. Coordinates are in um and
# snap to the 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# The metal1 pad is no wider than a stub, so that a pad never leaves a
# notch beside the contact strip that a stub starts from.
proc via {x y} {
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc wire1 {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

proc label_at {name} {
    select clear
    findlabel $name
    lassign [box values] x y
    return [list [grid $x] [grid $y]]
}

proc move_cell {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [grid $dx]um} elseif {$dx < 0} {move w [grid [expr {-$dx}]]um}
    if {$dy > 0} {move n [grid $dy]um} elseif {$dy < 0} {move s [grid [expr {-$dy}]]um}
    select clear
}

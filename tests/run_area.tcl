# ---------------------------------------------------------------------------
# run_area.tcl  unit tests of the macro area estimate
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts area_estimate.tcl]
set cases [file join $root tests cases area]

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# block_a: 5 x 2 + 10 x 2 = 30 um2, the second device on a continuation line
set a [area::device_area [file join $cases block_a.spice] block_a]
check "device area of block_a" {abs($a - 30.0) < 1e-9}

# block_b: 1.6 x 100 + 2 x 2 = 164 um2, one size in nm
set b [area::device_area [file join $cases block_b.spice] block_b]
check "device area of block_b" {abs($b - 164.0) < 1e-9}

# block_a drawn at 90 um2 gives a ratio of 3, so block_b is 492 um2
lassign [area::estimate $cases [dict create block_a 90.0] {block_b}] ratio rows
check "ratio from the drawn block" {abs($ratio - 3.0) < 1e-9}
check "estimate of block_b" {abs([lindex $rows 1 2] - 492.0) < 1e-6}

# the larger ratio of two drawn blocks serves, in either order
lassign [area::estimate $cases [dict create block_a 90.0 block_b 328.0] {}] ratio_ab
lassign [area::estimate $cases [dict create block_b 328.0 block_a 90.0] {}] ratio_ba
check "larger ratio, order a b" {abs($ratio_ab - 3.0) < 1e-9}
check "larger ratio, order b a" {abs($ratio_ba - 3.0) < 1e-9}

# areas read from a sign-off report and from a flow report
check "area from report.json" {[area::read_area [file join $cases report.json] block_a] == 90.5}
check "area from flow report" {[area::read_area [file join $cases flow_report.txt] refbuf_seq] == 1426}
check "area given as a number" {[area::read_area 12.5 block_a] == 12.5}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
must_fail "missing file" {area::device_area [file join $cases none.spice] none}
must_fail "missing subcircuit" {area::device_area [file join $cases block_a.spice] block_c}
must_fail "garbled length" {area::device_area [file join $cases block_garbled.spice] block_garbled}
must_fail "device without a width" {area::device_area [file join $cases block_no_width.spice] block_no_width}
must_fail "figure missing from report.json" {area::read_area [file join $cases report.json] block_b}
must_fail "flow report without an area" {area::read_area [file join $cases flow_no_area.txt] refbuf_seq}
must_fail "missing report" {area::read_area [file join $cases none.json] block_a}
must_fail "no drawn block" {area::estimate $cases [dict create] {block_b}}

puts "area tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]

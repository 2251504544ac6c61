# ---------------------------------------------------------------------------
# refbuf_seq.tcl  map the sequencer onto sg13g2_stdcell
# ---------------------------------------------------------------------------
# Run from anywhere: yosys -c syn/refbuf_seq.tcl

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------
set top        refbuf_seq
set root       [file normalize [file join [file dirname [info script]] ..]]
set kit        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty    [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice  [file join $kit spice sg13g2_stdcell.spice]
set out        [file join $root build syn]
set dont_use   {sg13g2_dfrbp_2 sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold}

file mkdir $out

# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
# pins: cell -> subcircuit pin order, body: cell -> subcircuit text
proc read_kit_cells {path} {
  set pins [dict create]
  set body [dict create]
  set cell ""
  set channel [open $path r]
  while {[gets $channel line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
      set cell $name
      dict set pins $cell [regexp -all -inline {\S+} $ports]
      dict set body $cell "$line\n"
    } elseif {$cell ne ""} {
      dict append body $cell "$line\n"
      if {[regexp -nocase {^\.ends} $line]} {
        set cell ""
      }
    }
  }
  close $channel
  return [list $pins $body]
}

lassign [read_kit_cells $kit_spice] kit_pins kit_body
if {![dict exists $kit_pins sg13g2_dfrbp_1]} {
  error "no sg13g2 cells in $kit_spice"
}

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
yosys read_verilog -sv [file join $root rtl $top.sv]
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys read_liberty -lib $liberty
yosys rename -enumerate -pattern cell_% t:sg13g2_*

yosys check -assert
yosys tee -o [file join $out $top.stat] stat -liberty $liberty
yosys write_verilog -noattr -noexpr [file join $out $top.v]

# ---------------------------------------------------------------------------
# Power pins
# ---------------------------------------------------------------------------
# Each kit cell gets a stub in the kit's subcircuit pin order, so write_spice
# emits the nets in that order, and every cell's VDD and VSS are tied to the
# new vddd and vss ports.
set stub_file [file join $out kit_stubs.v]
set channel [open $stub_file w]
dict for {cell pins} $kit_pins {
  puts $channel "(* blackbox *)"
  puts $channel "module $cell ([join $pins {, }]);"
  foreach pin $pins {
    puts $channel "  inout $pin;"
  }
  puts $channel "endmodule"
}
close $channel
yosys read_verilog -lib -overwrite $stub_file

yosys splitnets -ports -format _
yosys cd $top
yosys add -inout vddd 1
yosys add -inout vss 1

set list_file [file join $out cells.list]
yosys tee -q -o $list_file select -list t:sg13g2_*
set channel [open $list_file r]
set instances [split [string trim [read $channel]] "\n"]
close $channel

foreach path $instances {
  set instance [lindex [split $path /] end]
  yosys connect -port $instance VDD vddd
  yosys connect -port $instance VSS vss
}
yosys cd ..
yosys check -assert

# ---------------------------------------------------------------------------
# SPICE netlist
# ---------------------------------------------------------------------------
# The kit subcircuits of the cells in use are appended, so the netlist needs
# only the kit's device models.
set raw_file [file join $out $top.raw.spice]
yosys setattr -mod -unset top $top
yosys write_spice $raw_file

set channel [open $raw_file r]
set netlist [read $channel]
close $channel

set used {}
foreach line [split $netlist "\n"] {
  if {[regexp {^X\S*\s.*\s(sg13g2_\S+)\s*$} $line -> cell]} {
    if {![dict exists $kit_body $cell]} {
      error "cell $cell has no subcircuit in $kit_spice"
    }
    if {$cell ni $used} {
      lappend used $cell
    }
  }
}
if {[llength $used] == 0} {
  error "no kit cell found in $raw_file"
}

# ---------------------------------------------------------------------------
# Estimated wire loads
# ---------------------------------------------------------------------------
# 1 fF on every net between cells and 0.5 fF on every node inside a cell.
# The kit's cell netlists carry no wiring, and with bare internal nodes
# ngspice stopped on a time step too small at clock edges.
proc inner_nets {body pins} {
  set nets {}
  foreach line [split $body "\n"] {
    if {[regexp {^X} $line]} {
      foreach net [lrange $line 1 4] {
        if {$net ni $pins && $net ni $nets} {
          lappend nets $net
        }
      }
    }
  }
  return $nets
}

set loads {}
set outer {}
foreach line [split $netlist "\n"] {
  if {[regexp {^(X\S*)\s+(.*)\s(sg13g2_\S+)\s*$} $line -> instance nets cell]} {
    foreach net [inner_nets [dict get $kit_body $cell] [dict get $kit_pins $cell]] {
      lappend loads "C[string tolower $instance]_$net $instance.$net vss 0.5f"
    }
    foreach net $nets {
      if {$net ni {vddd vss} && $net ni $outer} {
        lappend outer $net
      }
    }
  }
}
foreach net $outer {
  lappend loads "Cw_$net $net vss 1f"
}

set loaded {}
foreach line [split $netlist "\n"] {
  if {[regexp -nocase {^\.ends} $line]} {
    lappend loaded {*}$loads
  }
  lappend loaded $line
}

set spice_file [file join $out $top.spice]
set channel [open $spice_file w]
puts $channel "* $top on sg13g2_stdcell, written by syn/$top.tcl"
puts $channel [join $loaded "\n"]
foreach cell [lsort $used] {
  puts $channel [dict get $kit_body $cell]
}
close $channel
file delete $raw_file $list_file

puts "$top: [llength $instances] cells of [llength $used] types, $spice_file"

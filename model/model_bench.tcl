# ---------------------------------------------------------------------------
# model_bench.tcl  model parameters from transistors, and model agreement
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace each token, which must occur in the text.
proc substitute {text name pairs} {
    foreach {token value} $pairs {
        if {[string first $token $text] < 0} {
            fail "$name holds no $token"
        }
        set text [string map [list $token $value] $text]
    }
    return $text
}

# The order of the model's own parameter list
set parameter_names {
    T_START_US T_DRIVE_US T_BIAS_OK_US LAND_MV TAU_DIV_US TAU_NORMAL_US TAU_FAST_US
    SLEW_NORMAL_VUS SLEW_FAST_VUS KICK_MV ERROR_MV FAST_STEP_MV FAST_OFF_MV
    IDD_ON_UA IDD_FAST_UA IDD_PD_NA TAU_PD_NS
}

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![string is double -strict $env($name)]} {
        fail "$name '$env($name)' is not a number"
    }
}
set folder $env(SIGNOFF_DIR)
set vdda   $env(SIGNOFF_VDD)
set vddd   $env(SIGNOFF_VDDD)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set sequencer [file join $root build syn refbuf_seq.spice]

foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells $sequencer] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
file mkdir $folder

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
set includes [list \$SIGNOFF_HEADER $env(SIGNOFF_HEADER) \$SIGNOFF_NETLIST $env(SIGNOFF_NETLIST) \$ROOT $root]
foreach deck {core_steps core_fast} {
    set source [file join $root benches model $deck.sp]
    write_text [file join $folder $deck.sp] [substitute [read_text $source] $source $includes]
}

# The wake run is the macro deck itself at WAKE_CYCLES = 0, so the fast leg
# never turns on and the time to VOUT's first entry into the band rests on
# the model's start, divider, slew and loop alone. The deck's input buffers
# are kit cells, so the kit's cell netlist is included as well; ngspice
# ignores, with a warning, the copies that the sequencer netlist carries.
set source [file join $root benches wake.sp]
set text [read_text $source]
foreach {pattern value} {wake_cycles 0 cload 20p} {
    set count [regsub -all -line "^\\.param\\s+$pattern\\s*=.*\$" $text ".param $pattern = $value" text]
    if {$count != 1} {
        fail "$source sets $pattern $count times, once expected"
    }
}
set text [substitute $text $source [list \$ROOT $root]]
set title [lindex [split $text "\n"] 0]
set body  [join [lrange [split $text "\n"] 1 end] "\n"]
write_text [file join $folder wake0.sp] [join [list $title \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $stdcells" \
    $body] "\n"]

# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------
# The runs go one after the other, so the bench holds one core like a deck.
# ngspice can go on after an error inside .control, so its log counts too.
# A singular matrix at the operating point is only a warning there: gmin
# stepping follows, and the run must still reach its stop time.
cd $folder
foreach deck {core_steps core_fast wake0} {
    file delete $deck.log
    if {[catch {exec ngspice -b -o $deck.log $deck.sp 2>@1} message]} {
        fail "ngspice $deck failed: $message; see [file join $folder $deck.log]"
    }
    foreach line [split [read_text $deck.log] "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted} $line]} {
            fail "ngspice $deck: $line"
        }
    }
}

# Each run must reach its stop time, which a core deck gives in us.
proc run_end {table} {
    lindex [measure::column $table time] end
}

proc deck_stop {deck} {
    if {![regexp -line {^tran\s+\S+\s+([0-9.]+)u\s} [read_text $deck.sp] -> stop]} {
        fail "$deck.sp has no tran line with its stop in us"
    }
    return [expr {$stop * 1e-6}]
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
if {[catch {
    set steps [measure::read_table core_steps.dat]
    set fast  [measure::read_table core_fast.dat]
    foreach {deck table} [list core_steps $steps core_fast $fast] {
        if {[run_end $table] < [deck_stop $deck] - 1e-9} {
            error "$deck stops at [run_end $table] s"
        }
    }
    set parameters [measure::core_step_parameters $steps $vddd]
    set parameters [dict merge $parameters [measure::core_fast_parameters $fast $vddd]]
} message]} {
    fail "parameters: $message"
}

set lines {}
foreach name $parameter_names {
    if {![dict exists $parameters $name]} {
        fail "no value for $name"
    }
    lappend lines [format "%s %.6g" $name [dict get $parameters $name]]
}
write_text model.params "[join $lines \n]\n"

# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------
if {[catch {
    set transistors [measure::read_table wake.dat]
    set settings    [measure::read_params wake.par]
    set t_en        [measure::param $settings t_en]
    set t_stop      [run_end $transistors]
    if {$t_stop < $t_en + 20e-6} {
        error "the run stops [expr {($t_stop - $t_en) * 1e6}] us after EN"
    }
} message]} {
    fail "wake run: $message"
}

set top refbuf_model_tb
set overrides [list -P$top.VDDA=$vdda -P$top.WAKE_CYCLES=0 \
    -P$top.T_EN_US=[expr {$t_en * 1e6}] -P$top.T_STOP_US=[expr {$t_stop * 1e6}]]
foreach line $lines {
    lassign $line name value
    lappend overrides -P$top.$name=$value
}
set sources [list [file join $root model refbuf_model_tb.sv] \
    [file join $root model refbuf_core_model.sv] [file join $root rtl refbuf_seq.sv]]
file delete model.vvp model_wake.dat
if {[catch {exec iverilog -g2012 -s $top -o model.vvp {*}$overrides {*}$sources >& iverilog.log}]} {
    fail "iverilog failed; see [file join $folder iverilog.log]"
}
if {[catch {exec vvp -n model.vvp +wave=[file join $folder model_wake.dat] >& vvp.log}]} {
    fail "vvp failed; see [file join $folder vvp.log]"
}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------
if {[catch {
    set times [measure::column $transistors time]
    set measured [measure::wake_entry_figures $times \
        [measure::column $transistors v(vout)] \
        [measure::column $transistors v(xdut.en_a)] \
        [measure::column $transistors v(xdut.fast_a)] \
        [lmap value [measure::column $transistors i(vdda)] {expr {-$value}}] \
        [expr {0.5 * [measure::param $settings vddd]}] \
        [measure::average $times [measure::column $transistors v(vdda)] [lindex $times 0] [lindex $times end]]]

    set model [measure::read_table model_wake.dat]
    set modelled [measure::wake_entry_figures [measure::column $model time] \
        [measure::column $model vout] [measure::column $model en_a] \
        [measure::column $model fast_a] [measure::column $model idd] 0.5 $vdda]

    set error [measure::error_pct [dict get $modelled wake_us] [dict get $measured wake_us]]
} message]} {
    fail "agreement: $message"
}

foreach {name value} [list \
    wake_error_pct        $error \
    wake_model_us         [dict get $modelled wake_us] \
    wake_transistors_us   [dict get $measured wake_us] \
    settle_model_us       [dict get $modelled settle_us] \
    settle_transistors_us [dict get $measured settle_us] \
    settled_model_mv      [dict get $modelled settled_mv] \
    settled_transistors_mv [dict get $measured settled_mv] \
    slew_model_vus        [dict get $modelled slew_vus] \
    slew_transistors_vus  [dict get $measured slew_vus] \
    idd_on_model_ua       [dict get $modelled idd_on_ua] \
    idd_on_transistors_ua [dict get $measured idd_on_ua]] {
    puts [format "%s = %.6g" $name $value]
}
foreach line $lines {
    lassign $line name value
    puts "param_[string tolower $name] = $value"
}

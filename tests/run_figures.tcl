# ---------------------------------------------------------------------------
# run_figures.tcl  unit tests of the datasheet tables
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
cd $root

set cases   [file join tests cases figures]
set config  [file join $cases config.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refbuf_figures_[pid]]
file mkdir $scratch

proc slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and output of the script on one values file
proc tables {values folder} {
    global root config
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec tclsh [file join $root scripts datasheet_figures.tcl] $config $values \
        [file join $folder figures.rst] "test run" 2>@1} output]
    set code [expr {$status && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $status}]
    list $code $output
}

proc variant {name lines} {
    global scratch
    set path [file join $scratch $name.csv]
    write_file $path [join $lines \n]\n
    return $path
}

set good_lines [split [string trim [slurp [file join $cases values.csv]]] \n]

# ---------------------------------------------------------------------------
# Rows with and without limits
# ---------------------------------------------------------------------------
set folder [file join $scratch good]
lassign [tables [file join $cases values.csv] $folder] code output
check good_runs [expr {$code == 0}]
set main  [slurp [file join $folder figures.rst]]
set kick  [slurp [file join $folder figures_kick.rst]]
set noise [slurp [file join $folder figures_noise.rst]]
set core  [slurp [file join $folder figures_wake_core.rst]]

check main_keeps_limits [regexp -line {^noise_wide +extracted +40 +41 +42 +43 +44 +≤ 50 uV$} $main]
check main_keeps_recovery [regexp -line {^kick_recovery +extracted +0\.5 } $main]
check main_drops_printed [expr {![regexp {kick_open_error|noise_wide_load|settle_printed} $main]}]
check kick_names_run [string match "*spec/values.csv of\n.. test run.*" $kick]
check kick_default [regexp -line {^kick_open_error +default +extracted +-0\.1 +-0\.2 +-0\.3 +-0\.4 +-0\.5 +mV +none$} $kick]
check kick_setting [regexp -line {^kick_open_error_vdda +reset_vdda=1 +extracted +0\.2 +0\.4 +0\.6 +0\.8 +1 +mV +none$} $kick]
check kick_leaves_recovery [expr {![regexp {kick_recovery} $kick]}]
check noise_limit_row [regexp -line {^noise_wide +default +extracted +40 +41 +42 +43 +44 +uV +≤ 50$} $noise]
check noise_5p [regexp -line {^noise_wide_load +cload=5p +extracted +70 +71 +72 +73 +74 +uV +none$} $noise]
check noise_30p [regexp -line {^noise_wide_load +cload=30p +extracted +30 +31 +32 +33 +34 +uV +none$} $noise]
check noise_order [expr {[string first cload=5p $noise] < [string first cload=30p $noise]}]
check core_names_sorted [regexp -line {^settle_printed +cload=30p wake_cycles=0 +extracted +6\.5 +-- +-- +8\.5 +-- +us +none$} $core]
check core_second [regexp -line {^settle_printed +cload=30p wake_cycles=15 +extracted +16\.5 +-- +-- +18\.5 +-- +us +none$} $core]

# the same values in the other order give the same tables
set folder [file join $scratch reversed]
set reversed [variant reversed [list [lindex $good_lines 0] {*}[lreverse [lrange $good_lines 1 end]]]]
lassign [tables $reversed $folder] code output
check reversed_runs [expr {$code == 0}]
check reversed_kick [expr {[slurp [file join $folder figures_kick.rst]] eq $kick}]
check reversed_noise [expr {[slurp [file join $folder figures_noise.rst]] eq $noise}]

# ---------------------------------------------------------------------------
# Lost and unreadable values
# ---------------------------------------------------------------------------
# a printed figure lost at one corner and setting
set lost [variant lost [lsearch -all -inline -not -exact $good_lines \
    "noise_wide_load,fast_hot cload=30p,32,uV,layout"]]
lassign [tables $lost [file join $scratch lost]] code output
check lost_fails [expr {$code == 1}]
check lost_named [string match "*noise_wide_load at fast_hot cload=30p*" $output]
check lost_no_table [expr {![file exists [file join $scratch lost figures_noise.rst]]}]

# a setting written otherwise counts as lost
set spelled [variant spelled [string map {"reset_vdda=1," "reset_vdda=1.0,"} $good_lines]]
lassign [tables $spelled [file join $scratch spelled]] code output
check spelled_fails [expr {$code == 1 && [string match "*kick_open_error_vdda at tt reset_vdda=1*" $output]}]

# a corner the row does not name is not asked for
set corners [variant corners [lsearch -all -inline -not -glob $good_lines "settle_printed,tt *"]]
lassign [tables $corners [file join $scratch corners]] code output
check corner_lost_fails [expr {$code == 1 && [string match "*settle_printed at tt cload=30p wake_cycles=0*" $output]}]
check corner_unnamed_quiet [expr {![string match "*settle_printed at slow_cold*" $output]}]

set garbled [variant garbled [string map {",40,uV," ",4O,uV,"} $good_lines]]
lassign [tables $garbled [file join $scratch garbled]] code output
check garbled_fails [expr {$code == 2}]

lassign [tables [file join $scratch none.csv] [file join $scratch none]] code output
check no_values_fails [expr {$code != 0}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# ---------------------------------------------------------------------------
# wake_core_post.tcl  core wake bench figures from its waveform
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] edges.tcl]
source [file join [file dirname [info script]] core_ready.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "wake_core_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# en_a and fast_a must land on the RTL's clock cycles, as in the macro run
if {[catch {
    set table   [measure::read_table  [file join $folder wake.dat]]
    set params  [measure::read_params [file join $folder wake.par]]
    set table   [core_ready::macro_table $table $params $folder]
    set figures [measure::wake_figures $table $params]
    dict set figures rtl_edges [edges::check $table $params $folder]
} message]} {
    puts stderr "wake_core_post: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

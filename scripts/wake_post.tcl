# ---------------------------------------------------------------------------
# wake_post.tcl  wake bench figures from its waveform
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] edges.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "wake_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# A run whose sequencer leaves the RTL's clock cycle has no figures.
if {[catch {
    set table   [measure::read_table  [file join $folder wake.dat]]
    set params  [measure::read_params [file join $folder wake.par]]
    set figures [measure::wake_figures $table $params]
    dict set figures rtl_edges [edges::check $table $params $folder]
} message]} {
    puts stderr "wake_post: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

# ---------------------------------------------------------------------------
# datasheet_plots.gp  wake-up, loop and noise plots for the datasheet
# ---------------------------------------------------------------------------
# gnuplot -c scripts/datasheet_plots.gp SPEC_FOLDER OUT_FOLDER "RUN"
# SPEC_FOLDER is the spec folder of a signoff run of signoff/refbuf.toml.

if (ARGC != 3) {
    print "usage: gnuplot -c scripts/datasheet_plots.gp SPEC_FOLDER OUT_FOLDER RUN"
    exit status 2
}
spec = ARG1
out  = ARG2
run  = ARG3

wake_run  = spec . "/wake/tt_wake_cycles_8"
wake_file = wake_run . "/wake.dat"
loop_5p   = spec . "/loop/tt_cload_5p_fast_0/loop.dat"
loop_30p  = spec . "/loop/tt_cload_30p_fast_0/loop.dat"
loop_30pf = spec . "/loop/tt_cload_30p_fast_1/loop.dat"
noise_tt  = spec . "/noise/tt/noise.dat"
noise_5p  = spec . "/noise/tt_cload_5p/noise.dat"
noise_30p = spec . "/noise/tt_cload_30p/noise.dat"

# Every input must be there, so a plot never shows a stale or empty run
do for [path in wake_file . " " . loop_5p . " " . loop_30p . " " . loop_30pf . " " . noise_tt . " " . noise_5p . " " . noise_30p] {
    if (system("test -s " . path . " && echo yes") ne "yes") {
        print "datasheet_plots: missing " . path
        exit status 1
    }
}

# EN rises at t_en in the wake deck
t_en = real(system("awk '$1 == \"t_en\" {print $2}' " . wake_run . "/wake.par"))
if (t_en <= 0) {
    print "datasheet_plots: no t_en in " . wake_run . "/wake.par"
    exit status 1
}

set terminal pngcairo noenhanced size 800,720 font "DejaVu Sans,10"
set grid
set key top right
note = "scripts/datasheet_plots.gp, " . run . "\ntransistors with the OTA and cascode bias extracted"

# ---------------------------------------------------------------------------
# Wake-up at tt, WAKE_CYCLES = 8, 20 pF
# ---------------------------------------------------------------------------
set output out . "/wake_tt.png"
set multiplot layout 3,1 title "Wake-up at tt, WAKE_CYCLES = 8, 20 pF\n" . note
set xrange [-1:22]
unset xlabel

set ylabel "VOUT (V)"
set yrange [-0.05:0.7]
plot wake_file using (($1 - t_en) * 1e6):2 every ::1 with lines lw 2 title "VOUT"

set ylabel "logic (V)"
set yrange [-0.1:1.5]
set key center right
plot wake_file using (($1 - t_en) * 1e6):($11 + 0.0) every ::1 with lines lw 2 title "fast_a", \
     wake_file using (($1 - t_en) * 1e6):3 every ::1 with lines lw 2 title "READY"

set xlabel "time after EN (us)"
# The edges of en_a and fast_a draw spikes of up to 100 uA, which the
# range cuts off to show the enabled current.
set key top right
set ylabel "I(VDDA) (uA)"
set yrange [0:40]
plot wake_file using (($1 - t_en) * 1e6):(-$5 * 1e6) every ::1 with lines lw 1 title "VDDA current"
unset multiplot

# ---------------------------------------------------------------------------
# Loop gain and phase at tt, 5 pF and 30 pF
# ---------------------------------------------------------------------------
set output out . "/loop_tt.png"
set multiplot layout 2,1 title "Loop gain and phase at tt, fast leg off unless noted\n" . note
set logscale x
set format x "1e%T"
set xrange [1:1e8]
unset xlabel

set ylabel "gain (dB)"
set yrange [-40:80]
plot loop_5p   using 1:2 every ::1 with lines lw 2 title "5 pF", \
     loop_30p  using 1:2 every ::1 with lines lw 2 title "30 pF", \
     loop_30pf using 1:2 every ::1 with lines lw 2 dt 2 title "30 pF, fast leg on"

set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-200:10]
plot loop_5p   using 1:3 every ::1 with lines lw 2 title "5 pF", \
     loop_30p  using 1:3 every ::1 with lines lw 2 title "30 pF", \
     loop_30pf using 1:3 every ::1 with lines lw 2 dt 2 title "30 pF, fast leg on"
unset multiplot

# ---------------------------------------------------------------------------
# Output noise density at tt, 5, 20 and 30 pF
# ---------------------------------------------------------------------------
set output out . "/noise_tt.png"
set size 1,1
set title "Output noise density at VOUT, tt, fast leg off\n" . note
set logscale xy
set format x "1e%T"
set format y "1e%T"
set xrange [0.5:1e8]
set yrange [*:*]
set xlabel "frequency (Hz)"
set ylabel "density (V/rtHz)"
set arrow from 150, graph 0 to 150, graph 1 nohead dt 2
set label "ECG band edge, 150 Hz" at 170, graph 0.92
plot noise_5p  using 1:2 every ::1 with lines lw 2 title "5 pF", \
     noise_tt  using 1:2 every ::1 with lines lw 2 title "20 pF", \
     noise_30p using 1:2 every ::1 with lines lw 2 title "30 pF"

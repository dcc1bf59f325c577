# Usage: gnuplot -e "runs='build/datasheet'; run='TEXT'" doc/datasheet.gp
# Draws the datasheet's plots into doc/ from the signoff sim runs under runs.

if (!exists("runs") || !exists("run")) {
    print "datasheet.gp: set runs and run with -e"
    exit status 1
}

corners = "tt ss_cold ss_hot ff_cold"
curve(bench, corner, name) = sprintf("%s/%s_%s/spec/%s/%s/%s", runs, bench, corner, bench, corner, name)
zt_file(corner) = curve("ac", corner, "zt_curve.txt")
psr_file(corner) = curve("psr", corner, "psr_curve.txt")
# range high, with the photodiode's capacitance cpd as in a run's name (0p6, 1p0)
high(bench, cpd, corner, name) = sprintf("%s/%s-%s_%s/spec/%s/%s_cpd_%s_range_1.0/%s", runs, bench, cpd, corner, \
    bench, corner, cpd[1:1].".".cpd[3:3]."p", name)
zt_high(cpd, corner) = high("ac", cpd, corner, "zt_curve.txt")
psr_high(cpd, corner) = high("psr", cpd, corner, "psr_curve.txt")
noise_file = curve("noise", "tt", "noise_curve.txt")
eye_folder = sprintf("%s/eye_tt/spec/eye/tt", runs)
eye_file = eye_folder."/eye_wave.txt"

# A figure printed as 'name = value' in a run's log, or an empty string.
figure(file, name) = system(sprintf("sed -n 's/^ *%s *= *\\([-+0-9.eE]*\\) *$/\\1/p' '%s' 2>/dev/null | head -1", name, file))

# CHECK THE CURVES
# stats leaves no STATS_records when a file is missing, so every file is counted before it is drawn.
files = ""
do for [corner in corners] {
    files = files." ".zt_file(corner)." ".psr_file(corner)
    do for [cpd in "0p6 1p0"] { files = files." ".zt_high(cpd, corner)." ".psr_high(cpd, corner) }
}
files = files." ".noise_file." ".eye_file
do for [file in files] {
    undefine STATS_*
    stats file using 1:2 nooutput
    if (!exists("STATS_records") || STATS_records < 40 || STATS_invalid > 0) {
        print sprintf("datasheet.gp: %s is missing or holds no curve", file)
        exit status 1
    }
}

noise_average = figure(curve("noise", "tt", "run.log"), "in_avg_pa")
eye_delay_ps = figure(eye_folder."/post.log", "eye_delay_ps")
eye_ratio = figure(eye_folder."/post.log", "eye_ratio")
eye_errors = figure(eye_folder."/post.log", "bit_errors")
if (noise_average eq "" || eye_delay_ps eq "" || eye_ratio eq "" || eye_errors eq "") {
    print "datasheet.gp: a figure is missing from the noise or eye run"
    exit status 1
}

# COMMON STYLE
set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5 noenhanced
set grid lc rgb "#dddddd"
set key bottom left box opaque
set label 99 run at screen 0.99, screen 0.02 right font "sans,8" tc rgb "#707070"
set style line 1 lc rgb "#1f5fbf"
set style line 2 lc rgb "#2f9f3f"
set style line 3 lc rgb "#d0402f"
set style line 4 lc rgb "#8f3fbf"
set style line 9 lc rgb "#404040" dt 2 lw 1

# TRANSIMPEDANCE
set output "doc/transimpedance.png"
set logscale x
set format x "%.0s%cHz"
set xrange [1e6:20e9]
set yrange [40:62]
set xlabel "Frequency"
set ylabel "Transimpedance (dBOhm, differential)"
set title "Transimpedance, 0.3 pF photodiode, extracted core"
set arrow 1 from 1e6, 56 to 20e9, 56 nohead ls 9
set arrow 2 from 2e9, 40 to 2e9, 62 nohead ls 9
set label 1 "56 dBOhm" at 1.3e6, 55.2 font "sans,8"
set label 2 "2.0 GHz" at 2.2e9, 60.5 font "sans,8"
plot for [index=1:4] zt_file(word(corners, index)) using 1:2 with lines ls index title word(corners, index)
unset arrow
unset label 1
unset label 2

# TRANSIMPEDANCE IN RANGE HIGH
# 1.0 pF solid, 0.6 pF dashed
set output "doc/transimpedance_range.png"
set title "Transimpedance in range high, 0.6 pF (dashed) and 1.0 pF, extracted core"
set arrow 1 from 1e6, 56 to 20e9, 56 nohead ls 9
set arrow 2 from 1.75e9, 40 to 1.75e9, 62 nohead ls 9
set label 1 "56 dBOhm" at 1.3e6, 55.2 font "sans,8"
set label 2 "1.75 GHz" at 1.9e9, 60.5 font "sans,8"
plot for [index=1:4] zt_high("1p0", word(corners, index)) using 1:2 with lines ls index title word(corners, index), \
    for [index=1:4] zt_high("0p6", word(corners, index)) using 1:2 with lines ls index dt 2 notitle
unset arrow
unset label 1
unset label 2

# SUPPLY TO OUTPUT
# normal range at 0.3 pF solid, range high at 1.0 pF dashed
set output "doc/supply_rejection.png"
set xrange [1e6:5e9]
set yrange [-50:-5]
set ylabel "Ripple at the vdd pin to differential output (dB)"
set title "Supply to output gain at the vdd pin, no light, 0.3 pF and range high at 1.0 pF (dashed)"
set key bottom left horizontal
set arrow 1 from 1e6, -12 to 5e9, -12 nohead ls 9
set label 1 "-12 dB" at 1.3e6, -11 font "sans,8"
plot for [index=1:4] psr_file(word(corners, index)) using 1:2 with lines ls index title word(corners, index), \
    for [index=1:4] psr_high("1p0", word(corners, index)) using 1:2 with lines ls index dt 2 notitle
unset arrow
unset label 1

# NOISE
set output "doc/noise.png"
set xrange [10e6:2.5e9]
set autoscale y
set yrange [0:*]
set ylabel "Input-referred noise (pA/rtHz)"
set title "Input-referred noise density, tt, extracted core"
set key top right vertical
set arrow 1 from 10e6, noise_average to 2.5e9, noise_average nohead ls 9
plot noise_file using 1:($2 * 1e12) with lines ls 1 title "density", \
    NaN with lines ls 9 title sprintf("band average, %.1f pA/rtHz", real(noise_average))
unset arrow

# EYE
# The record is folded on two bit periods, with the sampling instants that the eye measurement
# chose at 200 and 600 ps. The first seven bits follow the lead-in and are left out, as there.
unit_ps = 400.0
lead_ps = 1000.0
first_ps = lead_ps + 7 * unit_ps
origin_ps = lead_ps + real(eye_delay_ps) - unit_ps / 2
folded(time_ps) = time_ps - 2 * unit_ps * floor((time_ps - origin_ps) / (2 * unit_ps)) - origin_ps
previous = 0
# A NaN where the fold wraps breaks the trace.
wrapped(x) = (x < previous ? (previous = x, NaN) : (previous = x, x))

set output "doc/eye.png"
unset key
unset logscale x
set format x "%g"
set xrange [0:2 * unit_ps]
set autoscale y
set xlabel "Time (ps)"
set ylabel "outp - outn (mV)"
set title sprintf("PRBS7 at 2.5 Gb/s, 50 uA, tt, extracted core (eye ratio %.3f, %d errors)", real(eye_ratio), int(real(eye_errors)))
set arrow 1 from unit_ps / 2, graph 0 to unit_ps / 2, graph 1 nohead ls 9
set arrow 2 from 3 * unit_ps / 2, graph 0 to 3 * unit_ps / 2, graph 1 nohead ls 9
plot eye_file using (t = 1e12 * $1, t < first_ps ? NaN : wrapped(folded(t))):($2 * 1e3) \
    with lines lc rgb "#1f5fbf" lw 0.6 notitle
unset arrow
unset output

# doc/plots/settling_step.dat to doc/settling_step.png, for make plots
data = "doc/plots/settling_step.dat"
command = system("sed -n 's/^# command: //p' " . data)
figure = system("sed -n 's/^# figure: //p' " . data)
corners = system("sed -n 's/^# corners: //p' " . data)
settles = system("sed -n 's/^# settle_ns: //p' " . data)
band = real(system("sed -n 's/^# band_mv: \\([^,]*\\),.*/\\1/p' " . data))

set terminal pngcairo size 640,400 font "sans,9"
set output "doc/settling_step.png"
set title "Held OUTP-OUTN after a 0.4 V step, error from the final value"
set label 1 command . "\n" . figure at screen 0.5, screen 0.045 center font ",7" noenhanced
set bmargin 6.5
set xlabel "time from the start of hold (ns)"
set ylabel "|error| (mV)"
set logscale y
set yrange [1e-3:1e3]
set xrange [0:25]
set format y "10^{%L}"
set grid
set key top right noenhanced

# Errors below 1 uV are drawn at 1 uV, so that zero crossings stay on the plot
set arrow 1 from graph 0, first band to graph 1, first band nohead dashtype 2 linewidth 1.5
set label 2 sprintf("0.1%% band, %.2f mV", band) at graph 0.02, first band * 1.6 left

plot for [i = 1:words(corners)] data index (i - 1) using 1:(abs($2) > 1e-3 ? abs($2) : 1e-3) \
     with lines linewidth 1.2 title sprintf("%s, settles in %s ns", word(corners, i), word(settles, i))

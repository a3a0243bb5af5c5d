# doc/plots/sine_spectrum.dat to doc/sine_spectrum.png, for make plots
data = "doc/plots/sine_spectrum.dat"
command = system("sed -n 's/^# command: //p' " . data)
figure = system("sed -n 's/^# figure: //p' " . data)
sfdr = system("sed -n 's/^# sfdr_dbc: \\([^,]*\\),.*/\\1/p' " . data)
floor = -140

set terminal pngcairo size 640,400 font "sans,9"
set output "doc/sine_spectrum.png"
set title sprintf("64 held samples of a 9.0625 MHz sine at tt, SFDR %s dBc\nbin 0 (the offset left after calibration) is shown but not counted in the SFDR", sfdr)
set label 1 command . "\n" . figure at screen 0.5, screen 0.045 center font ",7" noenhanced
set bmargin 6.5
set xlabel "frequency (MHz), 20 MS/s"
set ylabel "level (dBc)"
set xrange [-0.3:10.3]
set yrange [floor:10]
set grid ytics
set key off

plot data using 2:(floor):(0):($3 > floor ? $3 - floor : 0) with vectors nohead linewidth 2, \
     data using 2:($3 > floor ? $3 : floor) with points pointtype 7 pointsize 0.6

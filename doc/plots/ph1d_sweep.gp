# doc/ph1d_sweep.txt to doc/ph1d_sweep.png, for make ph1d-sweep and make plots
results = "doc/ph1d_sweep.txt"
command = system("sed -n 's/^# command: //p' " . results)
run = system("sed -n 's/^# run: //p' " . results)

set terminal pngcairo size 640,400 font "sans,9"
set output "doc/ph1d_sweep.png"
set title "SFDR against the measured PH1D fall, sine at tt"
set label 1 command . ", " . run at screen 0.5, screen 0.025 center font ",7" noenhanced
set bmargin 5
set xlabel "PH1D fall, 90% to 10% of VDD (ps)"
set ylabel "SFDR (dBc)"
set grid
set key off
set datafile missing "-"
set offsets graph 0.08, graph 0.08, 0, 0
set yrange [70:110]

# width of the pull-down beside each point
plot results using 2:4 with linespoints pointtype 7 linewidth 1.5, \
     results using 2:4:(sprintf("%s um", strcol(1))) with labels offset 0,1

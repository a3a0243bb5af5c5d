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

# columns: width_um length_um ph1d_fall_ps ph1c_fall_ps sfdr_dbc gain status;
# the pull-down's width/length beside each point
plot results using 3:5 with linespoints pointtype 7 linewidth 1.5, \
     results using 3:5:(sprintf("%s/%s um", strcol(1), strcol(2))) with labels rotate by 60 left offset 0.3,0.8 font ",7"

# doc/plots/offset.dat to doc/offset_histogram.png, for make plots
data = "doc/plots/offset.dat"
command = system("sed -n 's/^# command: //p' " . data)
figure = system("sed -n 's/^# figure: //p' " . data)
runs = system("sed -n 's/^# runs: //p' " . data)
low = real(word(system("sed -n 's/^# limit_mv: //p' " . data), 1))
high = real(word(system("sed -n 's/^# limit_mv: //p' " . data), 2))
width = 0.5
bin(x) = width * floor(x / width) + width / 2

set terminal pngcairo size 640,400 font "sans,9"
set output "doc/offset_histogram.png"
set title "Differential output offset of the seeded calibrate runs\n" . runs noenhanced
set label 1 command . "\n" . figure at screen 0.5, screen 0.045 center font ",7" noenhanced
set bmargin 6.5
set xlabel sprintf("offset (mV), bins of %.1f mV", width)
set ylabel "runs"
set xrange [-9:9]
set yrange [0:*]
set offsets 0, 0, graph 0.25, 0
set grid ytics
set key top left reverse Left opaque
set style fill transparent solid 0.5 border -1
set boxwidth width

set arrow 1 from low, graph 0 to low, graph 1 nohead dashtype 2 linewidth 1.5
set arrow 2 from high, graph 0 to high, graph 1 nohead dashtype 2 linewidth 1.5
set label 2 sprintf("limit %+g mV", low) at low, graph 0.6 right offset -0.5,0
set label 3 sprintf("limit %+g mV", high) at high, graph 0.6 left offset 0.5,0

plot data using (bin($3)):(1.0) smooth frequency with boxes title "before calibration (code 32)", \
     data using (bin($4)):(1.0) smooth frequency with boxes title "after calibration"

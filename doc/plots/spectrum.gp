# output spectrum of the model's -6 dBFS 1 kHz tone
set terminal pngcairo size 640,400 font "sans,10"
set output output
set logscale x
set xrange [15:40000]
set yrange [-160:0]
set xlabel "Frequency (Hz)"
set ylabel "Power (dBFS a bin)"
set grid
plot data using 1:2 with lines notitle

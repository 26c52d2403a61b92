# full-scale gain against supply at three corners
set terminal pngcairo size 640,400 font "sans,10"
set output output
set xlabel "Supply (V)"
set ylabel "Full-scale gain (counts a sample)"
set key bottom right
set grid
plot data using 1:2 with linespoints title "tt", \
     data using 1:3 with linespoints title "ss\\_cold", \
     data using 1:4 with linespoints title "ff\\_hot"

# counts a sample at the five DC levels, transistors and model
set terminal pngcairo size 640,400 font "sans,10"
set output output
set xlabel "Differential input (mV)"
set ylabel "Mean count a sample"
set key top left
set grid
plot data using 1:2 with linespoints pointtype 7 title "transistors", \
     data using 1:3 with points pointtype 6 pointsize 2 title "model"

# gnuplot -e "typical='Q4_TT.txt'; slow='Q4_SS.txt'; out='OUT.svg'" char/plots/q4.gp
set terminal svg size 640,560 font "sans,11" noenhanced
set output out

set xlabel "time (ps)"
set ylabel "collector current (mA)"
set autoscale xfix
set yrange [0:4]
set ytics 1
set grid
set key top center horizontal

set multiplot layout 2,1
set title "tt, four clock periods at the reported rate"
plot typical using 1:2 with lines title "master XQ4A", \
     typical using 1:3 with lines title "master XQ4B", \
     typical using 1:4 with lines title "slave XQ4A", \
     typical using 1:5 with lines title "slave XQ4B"
set title "ss, four clock periods at the reported rate"
plot slow using 1:2 with lines title "master XQ4A", \
     slow using 1:3 with lines title "master XQ4B", \
     slow using 1:4 with lines title "slave XQ4A", \
     slow using 1:5 with lines title "slave XQ4B"
unset multiplot

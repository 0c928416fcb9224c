# gnuplot -e "data='SENSITIVITY.csv'; fosc_tt=F; fosc_ss=F; out='OUT.svg'" char/plots/sensitivity.gp
set terminal svg size 640,400 font "sans,11" noenhanced
set output out
set datafile separator ","

set logscale x 2
set xrange [3.5:80]
set xtics (4, 8, 16, 32, 64)
set yrange [0:350]
set xlabel "clock (GHz)"
set ylabel "least sine amplitude, peak to peak on each wire (mV)"
set grid
set key top right

set arrow from 2 * fosc_tt, 0 to 2 * fosc_tt, 350 nohead dt 3 lc 1
set arrow from 2 * fosc_ss, 0 to 2 * fosc_ss, 350 nohead dt 3 lc 2

plot data skip 1 using 3:(strcol(2) eq "tt" ? $4 : NaN) with linespoints pt 7 lc 1 title "tt", \
     data skip 1 using 3:(strcol(2) eq "ss" ? $4 : NaN) with linespoints pt 5 lc 2 title "ss", \
     NaN with lines dt 3 lc "black" title "twice the self-oscillation frequency", \
     250 with lines dt 2 lc "black" title "div_sens limit, 250 mV"

# gnuplot -e "tr='RUN/ripple/ripple.txt'; md='RUN/model.txt'; out='model/ripple_tt.png'" model/ripple.gp
set terminal pngcairo size 800,420 font ",10"
set output out
set xlabel "time (us)"
set ylabel "VPA - 0.9 V (mV)"
set xrange [4.2:4.4]
set key top right
set grid
plot tr skip 1 using ($1*1e6):(($2-0.9)*1e3) with lines lw 1.5 title "transistors", \
     md skip 1 using ($1*1e6):(($3-0.9)*1e3) with lines lw 1.5 title "model"

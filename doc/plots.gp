# Kabvolt's datasheet plots: gnuplot -e "rec='build'" doc/plots.gp (run by `make plots`)
# from the project's root, into doc/. Inputs are the tables `make records` writes.
if (!exists("rec")) rec = 'build'
set terminal pngcairo size 720,420 font ",10" noenhanced
set grid
set key top right

# RIPPLE AT 0.9 V INTO 20 OHM
set output 'doc/plot_ripple.png'
set title "Ripple at VPA, 0.9 V into 20 ohm, tt (transistors, kv_core extracted)"
set xlabel "time (us)"
set ylabel "VPA - 0.9 V (mV)"
set y2label "inductor current (mA)"
set y2tics
set ytics nomirror
set xrange [3.5:4.5]
plot rec.'/records/ripple_tt.txt' every ::1 using ($1*1e6):(($2-0.9)*1e3) with lines lw 1.5 title "VPA", \
     '' every ::1 using ($1*1e6):($4*1e3) axes x1y2 with lines lw 1 title "inductor current"
unset y2label
unset y2tics
set ytics mirror
set xrange [*:*]

# WAKE-UP
set output 'doc/plot_wake.png'
set title "Wake-up into 20 ohm at 0.9 V, tt (transistors, kv_core extracted)"
set xlabel "time (us)"
set ylabel "V"
set key bottom right
plot rec.'/records/wake_tt.txt' every ::1 using ($1*1e6):2 with lines lw 2 title "VPA", \
     '' every ::1 using ($1*1e6):($5*0.25+2.0) with lines title "bias_en", \
     '' every ::1 using ($1*1e6):($6*0.25+2.6) with lines title "la_en", \
     '' every ::1 using ($1*1e6):($7*0.25+3.2) with lines title "int_pre", \
     '' every ::1 using ($1*1e6):($8*0.25+3.8) with lines title "sw_en", \
     '' every ::1 using ($1*1e6):($9*0.25+4.4) with lines title "READY"

# 500 KHZ TRACKING ON THE MODEL
set output 'doc/plot_track.png'
set title "500 kHz tracking, 0.6 V pp around 0.85 V into 20 ohm, tt (model)"
set xlabel "time (us)"
set ylabel "V"
set key top right
set xrange [5:9]
plot rec.'/model_track/track.txt' every ::1 using ($1*1e6):2 with lines lw 2 title "ENV", \
     '' every ::1 using ($1*1e6):3 with lines lw 1 title "VPA"
set xrange [*:*]

# EFFICIENCY AGAINST LEVEL
set output 'doc/plot_effcurve.png'
set title "Efficiency into 20 ohm, tt (model line, transistor points)"
set xlabel "VPA (V)"
set ylabel "efficiency (%)"
set key bottom right
set yrange [0:100]
plot '< awk "NF == 5 && \$1 + 0 == \$1" '.rec.'/model_effcurve.txt' using 1:5 with linespoints lw 2 title "model", \
     '< awk "NF == 2 && \$1 + 0 == \$1" '.rec.'/model_effcurve.txt' using 1:2 with points pt 7 ps 1.5 title "transistors"

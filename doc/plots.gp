# Kabvolt's datasheet plots: gnuplot -e "rec='build/records'" doc/plots.gp (run by `make plots`)
# from the project's root, into doc/. Inputs are the tables `make records` writes.
if (!exists("rec")) rec = 'build/records'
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
plot rec.'/ripple_tt.txt' every ::1 using ($1*1e6):(($2-0.9)*1e3) with lines lw 1.5 title "VPA", \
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
plot rec.'/wake_tt.txt' every ::1 using ($1*1e6):2 with lines lw 2 title "VPA", \
     '' every ::1 using ($1*1e6):($5*0.25+2.0) with lines title "bias_en", \
     '' every ::1 using ($1*1e6):($6*0.25+2.6) with lines title "la_en", \
     '' every ::1 using ($1*1e6):($7*0.25+3.2) with lines title "int_pre", \
     '' every ::1 using ($1*1e6):($8*0.25+3.8) with lines title "sw_en", \
     '' every ::1 using ($1*1e6):($9*0.25+4.4) with lines title "READY"

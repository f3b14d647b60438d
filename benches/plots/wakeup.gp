# wakeup.gp: the wake-up at tt (docs/wakeup.png).
# Run behind it (benches/plots/plots.tcl, figure "wakeup"): the wake-up bench, `signoff sim
# CONFIG wakeup --corner tt` (benches/wakeup.sp: whole macro with the extracted core,
# seq_wake's RTL in Icarus through d_cosim, zero input, 100 us); settling times, counted from
# EN's rising edge, from meas/wakeup.tcl (its post.log).
# Variables (gnuplot -e): output, logic (time en rst_int ready), means (period end, outp outn
# itail1..4, each averaged over a 500 ns clock period), ttail, tcm, tready (us).
set terminal pngcairo size 640,400 font ',9'
set output output
set multiplot layout 3,1 title sprintf('Wake-up, tt (from EN): tails in 1 %% at %.2f us, output CM in 10 mV at %.2f us, READY %.2f us', real(ttail), real(tcm), real(tready))
set lmargin 10
set rmargin 3
set xrange [0:50]
set grid
set tmargin 0.8
set bmargin 0.5
set format x ''
set key right center
set ylabel 'V'
set yrange [-0.1:1.4]
plot logic u ($1*1e6):2 w l lw 2 lc rgb 'black' t 'EN', \
     logic u ($1*1e6):3 w l lw 2 lc rgb '#d62728' t 'RST\_INT', \
     logic u ($1*1e6):4 w l lw 2 lc rgb '#2ca02c' t 'READY'
set ylabel 'tail (uA)'
set yrange [0:0.45]
set key top right horizontal
plot for [k=4:7] means u ($1*1e6):(abs(column(k))*1e6) w l lw 1.5 t sprintf('ITAIL%d', k-3)
set format x '%g'
set bmargin 3
set xlabel 'time (us); tails and common mode: means over each 500 ns clock period'
set ylabel 'CM (V)'
set autoscale y
set key right center
plot means u ($1*1e6):(($2+$3)/2) w l lw 2 lc rgb '#1f77b4' t '(OUTP + OUTN)/2'
unset multiplot

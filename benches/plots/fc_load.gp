# fc_load.gp: corner frequency against the load on each output, model biquad at tt
# (docs/fc_load.png; design review DR-2).
# Run behind it (benches/plots/plots.tcl, figure "load"): the model bench at tt (`signoff sim
# CONFIG model --corner tt`) for the block figures, then benches/plots/model_ac.sp with
# cload = 0 to 1 pF per side, each .ac measured by meas/acgain.tcl.
# Variables (gnuplot -e): output, data (cload_pf fc_hz h0_db).
set terminal pngcairo size 640,400 font ',10'
set output output
set xrange [0:1]
set xlabel 'load capacitance on each output (pF)'
set ylabel 'corner frequency (kHz)'
set grid
set key at graph 0.98, graph 0.82 right
set arrow 1 from 0.1, graph 0 to 0.1, graph 1 nohead dt 3 lc rgb 'gray40'
set label 1 "the benches' 0.1 pF" at 0.11, graph 0.93 left
set title 'Corner frequency against output load: Verilog-A model biquad at tt (.ac)'
plot data u 1:($2/1e3) w lp lw 2 pt 7 lc rgb '#1f77b4' t 'model, -3 dB point', \
     88 w l dt 2 lc rgb 'gray40' t 'every-corner limits 88 to 112 kHz', 112 w l dt 2 lc rgb 'gray40' notitle

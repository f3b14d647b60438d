# response.gp: magnitude response at the three corners (docs/response.png).
# Run behind it (benches/plots/plots.tcl, figure "response"): the model bench, `signoff sim
# CONFIG model --corner tt|slow_cold|fast_hot`; lines are the model biquad's .ac at each
# corner's block figures (benches/plots/model_ac.sp, 0.1 pF per output, meas/acgain.tcl),
# points the tone gains of the same bench's transistor corner run (benches/corner.sp, whole
# macro with the extracted core, 2 mV peak tones, meas/corner.tcl).
# Variables (gnuplot -e): output, ac_<corner>, tones_<corner>, fc_<corner>, fct_<corner> (kHz).
set terminal pngcairo size 640,400 font ',10'
set output output
set logscale x
set xrange [10e3:400e3]
set yrange [-16:1]
set xtics ('10k' 10e3, '20k' 20e3, '50k' 50e3, '100k' 100e3, '200k' 200e3, '400k' 400e3)
set xlabel 'frequency (Hz)'
set ylabel 'differential gain (dB)'
set grid
set key bottom left Left reverse
set title 'Magnitude response: model biquad (.ac, lines), transistors (tones, points)'
plot ac_tt u 1:2 w l lw 2 lc rgb '#1f77b4' t sprintf('tt: fc %s kHz model (.ac), %s kHz transistors (tones)', fc_tt, fct_tt), \
     tones_tt u 1:2 w p pt 7 ps 1.2 lc rgb '#1f77b4' notitle, \
     ac_slow_cold u 1:2 w l lw 2 lc rgb '#2ca02c' t sprintf('slow\_cold: %s / %s kHz', fc_slow_cold, fct_slow_cold), \
     tones_slow_cold u 1:2 w p pt 5 ps 1.2 lc rgb '#2ca02c' notitle, \
     ac_fast_hot u 1:2 w l lw 2 lc rgb '#d62728' t sprintf('fast\_hot: %s / %s kHz', fc_fast_hot, fct_fast_hot), \
     tones_fast_hot u 1:2 w p pt 9 ps 1.2 lc rgb '#d62728' notitle, \
     -3.0103 w l dt 2 lc rgb 'gray40' t '-3 dB'

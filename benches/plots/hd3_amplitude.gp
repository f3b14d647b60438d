# hd3_amplitude.gp: HD3 against input amplitude, model biquad at tt (docs/hd3_amplitude.png).
# Run behind it: `make model-linearity` (model/records.tcl linearity: the model bench at tt
# for the block figures, then model/tones.sp, one 20 kHz tone over a 1 ms record at each
# amplitude, meas/hd3.tcl), whose table benches/plots/plots.tcl (figure "hd3") hands over;
# the points at 20 mV, when given, are the transistors' hd3 bench (benches/hd3.sp, whole
# macro) of a whole signoff run at each corner that it holds.
# Variables (gnuplot -e): output, data (amplitude_mv hd3_dbc ...), tr (amplitude_mv hd3_dbc
# corner, or ''), trcorners (their corners).
set terminal pngcairo size 640,400 font ',10'
set output output
set logscale x
set xrange [4:120]
set xtics (5, 10, 20, 50, 100)
set xlabel 'input amplitude (mV peak, differential), 20 kHz'
set ylabel 'HD3 (dBc)'
set grid
set key top right
set title 'Third harmonic against input amplitude: Verilog-A model biquad at tt'
$limit << EOD
20 35
EOD
if (strlen(tr) > 0) {
    plot data u 1:2 w lp lw 2 pt 7 lc rgb '#1f77b4' t 'model, HD3 of a 20 kHz tone', \
         $limit u 1:2 w p pt 6 ps 2 lw 2 lc rgb '#d62728' t 'limit: at least 35 dBc at 20 mV', \
         tr u 1:2 w p pt 2 ps 1.5 lw 2 lc rgb 'black' t sprintf('transistors, hd3 bench (%s)', trcorners) noenhanced
} else {
    plot data u 1:2 w lp lw 2 pt 7 lc rgb '#1f77b4' t 'model, HD3 of a 20 kHz tone', \
         $limit u 1:2 w p pt 6 ps 2 lw 2 lc rgb '#d62728' t 'limit: at least 35 dBc at 20 mV'
}

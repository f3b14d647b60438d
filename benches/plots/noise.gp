# noise.gp: output noise spectrum at tt (docs/noise.png).
# Run behind it (benches/plots/plots.tcl, figure "noise"): the noise bench, `signoff sim
# CONFIG noise --corner tt` (benches/noise.sp: .noise of the biquad and bias distribution
# held at the settled reference, the reference's own noise excluded), its onoise_spectrum and
# its vn and DR over 1 to 200 kHz (meas/noise.tcl); and the model biquad's .noise at tt's
# block figures (benches/plots/model_ac.sp, the model bench at tt).
# Variables (gnuplot -e): output, data and model (frequency onoise in V/rtHz), vn (uV rms),
# dr (dB).
set terminal pngcairo size 640,400 font ',10'
set output output
set logscale xy
set xrange [100:1e6]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'differential output noise (nV/sqrt(Hz))'
set grid
set key top right
set object 1 rect from 1e3, graph 0 to 200e3, graph 1 fc rgb '#e8f0ff' fs solid 0.5 noborder behind
set title sprintf('Output noise, tt: %.1f uV rms in 1 to 200 kHz, DR %.1f dB (transistors)', real(vn), real(dr))
plot data u 1:($2*1e9) w l lw 2 lc rgb '#1f77b4' t 'transistors, noise bench (.noise)', \
     model u 1:($2*1e9) w l lw 2 dt 2 lc rgb '#d62728' t 'Verilog-A model biquad (.noise)', \
     1/0 w l lw 8 lc rgb '#e8f0ff' t 'band 1 to 200 kHz'

# fc_temperature.gp: corner frequency against temperature at tt (docs/fc_temperature.png).
# Run behind it (benches/plots/plots.tcl, figure "tempco"): the tempco bench
# (benches/tempco.tcl: benches/corner.sp, whole macro with the extracted core, at 0, 27 and
# 70 C, meas/corner.tcl), read from a whole signoff run's folder when it holds it, else
# `signoff sim CONFIG tempco --corner tt`; the table's comment line names which.
# Variables (gnuplot -e): output, data (temp_c fc_hz), tc (ppm/C).
set terminal pngcairo size 640,400 font ',10'
set output output
set xrange [-5:75]
set yrange [94:106]
set xlabel 'temperature (C)'
set ylabel 'corner frequency (kHz)'
set grid
set key at graph 0.98, graph 0.86 right
set title sprintf('Corner frequency against temperature, tt, 1.2 V (transistors): %s ppm/C', tc)
plot data u 1:($2/1e3) w lp lw 2 pt 7 ps 1.3 lc rgb '#1f77b4' t 'fc, the corner deck at 0, 27, 70 C', \
     data u 1:($2/1e3):(sprintf('%.2f', $2/1e3)) w labels offset 0,1.2 notitle, \
     95 w l dt 2 lc rgb 'gray40' t 'typical limits 95 to 105 kHz', 105 w l dt 2 lc rgb 'gray40' notitle

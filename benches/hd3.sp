* hd3: third harmonic of the whole macro for a 20 mV peak differential 20 kHz input
*
* Whole macro, seq_wake through d_cosim (benches/macro.spice). meas/hd3.tcl takes the last
* 50 us, one period of the 20 kHz grid, of a 94 us record (READY rises near 31.5 us at slow_cold; the
* window starts 10 us after it with 2.5 us to spare), and reports 20 log(H1/H3).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include macro.spice
.include ../spice/seq_wake_cosim.spice
bvd vdiff 0 V = 20m*sin(2*pi*20k*time)

.control
save v(inp) v(inn) v(outp) v(outn) v(ready)
tran 5n 94u 0 10n
write hd3.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc

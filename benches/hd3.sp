* hd3: third harmonic of the whole macro for a 20 mV peak differential 20 kHz input
*
* Whole macro, seq_wake through d_cosim (benches/macro.spice). meas/hd3.tcl takes the last
* 50 us, one period of the 20 kHz grid (the plan's two periods do not fit after READY in
* the 100 us that a whole-macro deck may simulate), and reports 20 log(H1/H3).

* reltol 1e-3 (SPICE's default) for this deck, as for the corner deck; the run's options set
* 1e-4 and chgtol stays 1e-15. On the corner deck a clock edge took about 80 time points
* with 1e-4 and 35 with 1e-3 (docs/failures.md).
.option reltol=1e-3

.include macro.spice
.include ../spice/seq_wake_cosim.spice
bvd vdiff 0 V = 20m*sin(2*pi*20k*time)

.control
save v(inp) v(inn) v(outp) v(outn) v(ready)
tran 5n 100u 0 20n
write hd3.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc

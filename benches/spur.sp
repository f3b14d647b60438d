* spur: clock spur at the output of the whole macro with zero input
*
* Whole macro, seq_wake through d_cosim (benches/macro.spice); no input signal. The time
* step is held to 2 ns so that the clock and its harmonics up to 8 MHz are resolved.
* meas/spur.tcl reports 20 log(20 mV / largest differential tone at k x 2 MHz, k = 1..4)
* over the last 20 us of the 64 us record (40 clock periods; the window must start 10 us
* or more after READY, which rises near 31.5 us at slow_cold). With identical halves only mismatch turns
* the common-mode clock ripple differential: the project's row clock_spur_mismatch runs
* this bench over fixed-seed mismatch samples; it also reports the integrators' release
* step (RST_INT's fall), differential and common mode, which only mismatch makes
* differential (review of the first cut, RV-6).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include macro.spice
.include ../spice/seq_wake_cosim.spice
vvd vdiff 0 0

.control
save v(outp) v(outn) v(ready) v(xdut.rst_int)
tran 2n 64u 0 2n
write spur.raw v(outp) v(outn) v(ready) v(xdut.rst_int)
.endc

* corner: corner frequency of the whole macro in transient, clock running
*
* Whole macro as transistors, seq_wake in Icarus through d_cosim (benches/macro.spice).
* Four 2 mV peak tones at 20, 60, 100 and 140 kHz. meas/corner.tcl takes the last 50 us
* (one period of the 20 kHz grid, after READY and the filter's settling), fits a
* second-order low-pass to the four tone gains and reports its -3 dB point (fc_hz), and
* the ripple of tail current 1 at the clock (tail_ripple_pct).

* reltol 1e-3 for this deck (the run's options set 1e-4; chgtol stays 1e-15): each clock edge
* took about 80 time points and the deck about 500 s of one thread on the extracted core; with
* 1e-3 about 35 points an edge and 198 s, fc at tt 99872.2 against 99871.2 Hz (docs/failures.md).
.option reltol=1e-3

.include macro.spice
.include ../spice/seq_wake_cosim.spice
bvd vdiff 0 V = 2m*(sin(2*pi*20k*time) + sin(2*pi*60k*time) + sin(2*pi*100k*time) + sin(2*pi*140k*time))

.control
save v(inp) v(inn) v(outp) v(outn) v(ready) i(v.xdut.vitail1)
tran 5n 100u 0 20n
write corner.raw v(inp) v(inn) v(outp) v(outn) v(ready) i(v.xdut.vitail1)
.endc

* corner: corner frequency of the whole macro in transient, clock running
*
* Whole macro as transistors, seq_wake in Icarus through d_cosim (benches/macro.spice).
* Four 2 mV peak tones at 20, 60, 100 and 140 kHz. meas/corner.tcl takes the last 50 us
* (one period of the 20 kHz grid, after READY and the filter's settling; READY rises near
* 31.5 us at slow_cold, so the 94 us record leaves the 10 us of settling and 2.5 us more), fits a
* second-order low-pass to the four tone gains and reports its -3 dB point (fc_hz), and
* the ripple of tail current 1 at the clock (tail_ripple_pct).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include macro.spice
.include ../spice/seq_wake_cosim.spice
bvd vdiff 0 V = 2m*(sin(2*pi*20k*time) + sin(2*pi*60k*time) + sin(2*pi*100k*time) + sin(2*pi*140k*time))

.control
save v(inp) v(inn) v(outp) v(outn) v(ready) i(v.xdut.vitail1)
tran 5n 94u 0 10n
write corner.raw v(inp) v(inn) v(outp) v(outn) v(ready) i(v.xdut.vitail1)
.endc

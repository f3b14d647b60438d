* wakeup: time from EN rising until the macro is ready to filter
*
* Whole macro, seq_wake through d_cosim (benches/macro.spice); zero input. meas/wakeup.tcl
* reports the latest of: each tail current (averaged over each clock period) within 1 %
* of its settled value, the output common mode (averaged over each period) within 10 mV of
* its settled value, READY high; settled values are those of the record's last clock
* period: the 62 us record ends about 30 us after READY (near 31.5 us at slow_cold)
* and 48 us after the tails settle. It also reports the differential output step when the integrators' reset is
* released (reset_step_mv).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include macro.spice
.include ../spice/seq_wake_cosim.spice
vvd vdiff 0 0

.control
save v(en) v(ready) v(xdut.rst_int) v(outp) v(outn) i(v.xdut.vitail1) i(v.xdut.vitail2) i(v.xdut.vitail3) i(v.xdut.vitail4)
tran 5n 62u 0 10n
write wakeup.raw v(en) v(ready) v(xdut.rst_int) v(outp) v(outn) i(v.xdut.vitail1) i(v.xdut.vitail2) i(v.xdut.vitail3) i(v.xdut.vitail4)
.endc

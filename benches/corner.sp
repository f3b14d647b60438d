* corner: corner frequency of the whole macro in transient, clock running
*
* Whole macro as transistors, seq_wake in Icarus through d_cosim. EN rises at 1.13 us
* (mid-phase); four 2 mV peak tones at 20, 60, 100 and 140 kHz ride on the macro's own VCM;
* the outputs carry their fixed 0.1 pF loads. meas/corner.tcl takes the last 50 us (one
* period of the 20 kHz grid, after READY and the filter's settling), fits a second-order
* low-pass to the four tone gains and reports its -3 dB point (fc_hz), and the ripple of
* tail current 1 (tail_ripple_pct).

.include ../spice/tunella.spice
.include ../spice/seq_wake_cosim.spice

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd})
bvd vdiff 0 V = 2m*(sin(2*pi*20k*time) + sin(2*pi*60k*time) + sin(2*pi*100k*time) + sin(2*pi*140k*time))
binp inp 0 V = V(vcm) + 0.5*V(vdiff)
binn inn 0 V = V(vcm) - 0.5*V(vdiff)
xdut vdd 0 ck1 ck2 en inp inn outp outn vcm ready tunella
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
save v(inp) v(inn) v(outp) v(outn) v(ready) v(vcm) i(v.xdut.vitail1)
tran 5n 100u 0 20n
write corner.raw v(inp) v(inn) v(outp) v(outn) v(ready) i(v.xdut.vitail1)
.endc

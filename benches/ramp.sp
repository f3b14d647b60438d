* ramp: the supply ramped from 0 with EN tied high (design review of the signed-off macro, RV-10)
*
* tunella_sup alone (header, always-on gates, seq_wake in Icarus through d_cosim, the core;
* no filter), as in benches/clockstop.sp. EN is tied to VDD and VDD rises linearly from 0 to
* the corner's supply in tramp (50 us), the clock running throughout. From VDDA = 0.3 V
* RST_INT must stay at VDDA and READY at VSS until the sequencer releases them, READY must
* rise once, and only after the tail currents have settled within 1 % (meas/ramp.tcl).
*
* What it shows: seq_wake's d_cosim view switches at half of VDDA and its flops hold their
* state at any supply, so this bench shows the sequencing (BIAS_OK, the synchroniser, the
* counts) against the supply, not the real flops' state at low supply. `make ramp-routed`
* runs the same ramp with seq_wake's routed netlist as the kit's transistors, and `make
* ramp-slow` a 1 ms ramp (mk/ramp.mk).
*
* The record ends a few us after READY: READY comes 28 us (56 periods) after the synchroniser
* releases, which the reference's BIAS_OK lets happen once VDDA is in range and the loop
* current up (BIAS_OK at VDDA 0.70 / 0.81 / 0.94 V, the release near 28.0 / 34.5 / 44.5 us
* and READY at 56.0 / 62.5 / 72.5 us at fast_hot / tt / slow_cold); tstop is the one figure
* to change with the counts or the ramp.
.param tramp = 50u
.param tstop = 78u
.csparam tstop = {tstop}

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include ../spice/tunella.spice
.include ../spice/seq_wake_cosim.spice

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
* the bench's two-phase clock as in macro.spice, its swing following VDD (a generator on the
* macro's supply, which runs as soon as it can: the case of the review)
vck1r ck1r 0 pulse(0 1 10n 5n 5n 225n 500n)
vck2r ck2r 0 pulse(0 1 260n 5n 5n 225n 500n)
bck1 ck1 0 V = V(ck1r) * V(vdd)
bck2 ck2 0 V = V(ck2r) * V(vdd)
xdut vdd 0 ck1 ck2 vdd vdda vbn rst ready t1 t2 t3 t4 c1 c2 c3 c4 vcm tunella_sup
* the tails and the CMFB tails held at two thirds of VDDA (0.8 V at the settled end at tt, as
* in clockstop): following VDDA, their drain junctions are never forward biased on the ramp;
* vt1..vt4 read the tail currents
et1 t1e 0 vdda 0 0.6667
et2 t2e 0 vdda 0 0.6667
et3 t3e 0 vdda 0 0.6667
et4 t4e 0 vdda 0 0.6667
vt1 t1 t1e 0
vt2 t2 t2e 0
vt3 t3 t3e 0
vt4 t4 t4e 0
ec1 c1 0 vdda 0 0.6667
ec2 c2 0 vdda 0 0.6667
ec3 c3 0 vdda 0 0.6667
ec4 c4 0 vdda 0 0.6667

.control
save v(vdd) v(vdda) v(rst) v(ready) v(xdut.bias_ok) i(vt1) i(vt2) i(vt3) i(vt4)
tran 5n $&tstop 0 10n
write ramp.raw v(vdd) v(vdda) v(rst) v(ready) v(xdut.bias_ok) i(vt1) i(vt2) i(vt3) i(vt4)
.endc

* clockstop: READY against a stopped clock and a lost reference (review of the first cut, RV-1)
*
* tunella_sup alone (header, always-on gates, seq_wake in Icarus through d_cosim, the core;
* no filter), from power-up as in benches/macro.spice, the tails held at 0.8 V. With EN high
* (READY rises near 30.5 us, 28 us after seq_wake's release, and seq_wake's own clock stops
* then):
*   41 us   the clock stops (both phases low, as a gated clock generator leaves them);
*   71 us   it restarts (READY again near 102.5 us);
*   108 us  VBN_REF is shorted to VSS for 2 us (a forced loss of the reference);
*   110 us  released (READY again near 145.5 us: the reference takes about 7.5 us to start
*           again); the record ends at 155 us.
* meas/clockstop.tcl reports, for the stop and for the loss, the time to READY low and the
* tail current then (percent of settled), the time from the restart or the release to
* READY high, and the margin by which READY rises after tail 1 has settled within 1 %.

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include ../spice/tunella.spice
.include ../spice/seq_wake_cosim.spice

vvdd vdd 0 {vdd}
vck1r ck1r 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2r ck2r 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
bck1 ck1 0 V = (time < 41u || time >= 71u) ? V(ck1r) : 0
bck2 ck2 0 V = (time < 41u || time >= 71u) ? V(ck2r) : 0
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd})
xdut vdd 0 ck1 ck2 en vdda vbn rst ready t1 t2 t3 t4 c1 c2 c3 c4 vcm tunella_sup
* the tails held at 0.8 V once EN is up (held there from t = 0, with VDDA at 0 V, their
* drain junctions were forward biased and the slow_cold run stopped at its first step)
vt1 t1 0 pwl(0 0 1.13u 0 1.135u 0.8)
vt2 t2 0 pwl(0 0 1.13u 0 1.135u 0.8)
vt3 t3 0 pwl(0 0 1.13u 0 1.135u 0.8)
vt4 t4 0 pwl(0 0 1.13u 0 1.135u 0.8)
vc1 c1 0 pwl(0 0 1.13u 0 1.135u 0.8)
vc2 c2 0 pwl(0 0 1.13u 0 1.135u 0.8)
vc3 c3 0 pwl(0 0 1.13u 0 1.135u 0.8)
vc4 c4 0 pwl(0 0 1.13u 0 1.135u 0.8)
* the forced loss: an ideal switch from VBN_REF to VSS, closed from 108 to 110 us
vlo lo 0 pwl(0 0 108u 0 108.005u 1 110u 1 110.005u 0)
slo vbn 0 lo 0 swloss
.model swloss sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save v(ready) v(ck1) i(vt1)
tran 5n 155u 0 10n
write clockstop.raw v(ready) v(ck1) i(vt1)
.endc

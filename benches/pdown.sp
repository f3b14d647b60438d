* pdown: supply current with EN low (power-down), seq_wake at transistor level
*
* The whole macro with EN held low, the clock running, and seq_wake as the routed netlist of
* the OpenROAD flow on the kit's cells (build/seq_wake_routed.spice), so that the logic's
* leakage is counted (design review DR-3). First an operating point with EN low; it must
* converge by itself: meas/opcheck.tcl (the bench's post) fails the run if ngspice fell back to its transient
* operating point. Then 20 us of transient; ipd_na is the mean supply current over the
* last 10 us.

.include ../spice/tunella.spice
.include ../build/seq_wake_routed.spice

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
ven en 0 0
binp inp 0 V = V(vcm)
binn inn 0 V = V(vcm)
xdut vdd 0 ck1 ck2 en inp inn outp outn vcm ready tunella
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
op
let ipd_op_na = -i(vvdd)*1e9
print ipd_op_na
save i(vvdd)
tran 5n 20u 0 20n
meas tran ipd_avg avg i(vvdd) from=10u to=20u
let ipd_na = -ipd_avg*1e9
print ipd_na
.endc

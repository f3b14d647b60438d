* pdown: supply current with EN low (power-down), seq_wake at transistor level
*
* The whole macro with EN held low, the clock running, and seq_wake as the routed netlist of
* the OpenROAD flow on the kit's cells (build/seq_wake_routed.spice), so that the logic's
* leakage is counted (design review DR-3). The inputs are driven as a receiver may drive them
* while the macro sleeps: INP and INN together at 0 V, 0.5 V and VDD (review of the signed-off
* macro, RV-11), all three in this one deck.
* First an operating point with EN low at each input level; each must converge by itself:
* meas/opcheck.tcl (the bench's post) fails the run if ngspice fell back to its transient
* operating point. Then one transient with the inputs stepped 0 V -> 0.5 V at 8 us and
* 0.5 V -> VDD at 16 us (10 ns edges); each level's supply current is the mean over the last
* 5 us of its 8 us segment, and ipd_na is the worst of the three. The input pins' own current
* (into INP and INN together, the same means) is printed beside it as iin_na, the largest in
* magnitude of the three levels.

.include ../spice/tunella.spice
.include ../build/seq_wake_routed.spice

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
ven en 0 0
* the receiver's drive of both inputs; the dc value sets each operating point below
vinp inp 0 dc 0 pwl(0 0 8u 0 8.01u 0.5 16u 0.5 16.01u {vdd})
vinn inn 0 dc 0 pwl(0 0 8u 0 8.01u 0.5 16u 0.5 16.01u {vdd})
xdut vdd 0 ck1 ck2 en inp inn outp outn vcm ready tunella
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
* operating points at the three input levels, each checked by meas/opcheck.tcl
op
let ipd_op0_na = -i(vvdd)*1e9
print ipd_op0_na
let vddv = v(vdd)
set vddval = "$&vddv"
alter vinp dc=0.5
alter vinn dc=0.5
op
let ipd_op05_na = -i(vvdd)*1e9
print ipd_op05_na
alter vinp dc = $vddval
alter vinn dc = $vddval
op
let ipd_opvdd_na = -i(vvdd)*1e9
print ipd_opvdd_na
* the transient starts from the first level, as its pwl does
alter vinp dc=0
alter vinn dc=0
save i(vvdd) i(vinp) i(vinn)
tran 5n 24u 0 20n
meas tran idd0 avg i(vvdd) from=3u to=8u
meas tran idd05 avg i(vvdd) from=11u to=16u
meas tran iddvdd avg i(vvdd) from=19u to=24u
meas tran iinp0 avg i(vinp) from=3u to=8u
meas tran iinp05 avg i(vinp) from=11u to=16u
meas tran iinpvdd avg i(vinp) from=19u to=24u
meas tran iinn0 avg i(vinn) from=3u to=8u
meas tran iinn05 avg i(vinn) from=11u to=16u
meas tran iinnvdd avg i(vinn) from=19u to=24u
let ipd0_na = -idd0*1e9
let ipd05_na = -idd05*1e9
let ipdvdd_na = -iddvdd*1e9
print ipd0_na ipd05_na ipdvdd_na
let ipd_na = max(max(ipd0_na, ipd05_na), ipdvdd_na)
print ipd_na
* current into the pins from the drive (a source's current is positive into its + node)
let iin0_na = -(iinp0 + iinn0)*1e9
let iin05_na = -(iinp05 + iinn05)*1e9
let iinvdd_na = -(iinpvdd + iinnvdd)*1e9
print iin0_na iin05_na iinvdd_na
let iin_na = max(max(abs(iin0_na), abs(iin05_na)), abs(iinvdd_na))
print iin_na
.endc

* supply_full: active supply current of the whole macro in one transient, seq_wake at
* transistor level (make supply-full, benches/supply_full.tcl; not part of CI)
*
* Power-up as in benches/macro.spice, zero input, with seq_wake as the routed netlist of the
* OpenROAD flow on the kit's cells (build/seq_wake_routed.spice: the synthesised cells, the
* clock tree, port and hold buffers, and fill) so that the logic's current is counted
* (design review DR-3). idd_full_ua is the mean supply current over the 5 us (10 clock
* periods) from 1 us after READY rises, the window of the CI bench (benches/supply.tcl, which
* measures the same current in two parts); idd_full_2_12_ua over the 10 us from 2 us after
* READY, the window that this deck had as the CI bench. READY rises near 30.5 us at tt (N2 =
* 56); the record ends at 46 us. With N2 = 64 and a 50 us record it took 1120 s at tt alone
* and 1215 to 1279 s in CI runs with other runs on the machine (docs/failures.md).

* Before ref_scbeta's start-up switches were slowed, a Newton step at a clock edge met NaN
* and stopped this run on 'timestep too small' (docs/failures.md).
* The options with which this deck ran through: second-order gear at most, a 10 ns step
* limit, abstol 10 fA, vntol 0.1 uV and a 1 Tohm shunt on every node (1 pA per volt,
* nothing against microamperes).
.option maxord=2 abstol=1e-14 vntol=1e-7 rshunt=1e12

.include macro.spice
.include ../build/seq_wake_routed.spice
vvd vdiff 0 0

.control
save i(vvdd) v(ready)
tran 5n 46u 0 10n
meas tran t_ready when v(ready)=0.6 rise=1
let t_from = t_ready + 1u
let t_to = t_ready + 6u
meas tran idd_avg avg i(vvdd) from=$&t_from to=$&t_to
let t_from2 = t_ready + 2u
let t_to2 = t_ready + 12u
meas tran idd_avg2 avg i(vvdd) from=$&t_from2 to=$&t_to2
let idd_full_ua = -idd_avg*1e6
let idd_full_2_12_ua = -idd_avg2*1e6
let t_ready_us = t_ready*1e6
print idd_full_ua
print idd_full_2_12_ua
print t_ready_us
.endc

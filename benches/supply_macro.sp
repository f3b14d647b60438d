* supply_macro: the macro's supply current with seq_wake behavioural (benches/supply.tcl, part 1)
*
* The whole macro as in the corner bench (benches/macro.spice, the extracted core, seq_wake in
* Icarus through d_cosim, which draws no supply current), zero input. idd_macro_ua is the mean
* of VDD's current over the 5 us (10 clock periods) from 1 us after READY rises: the analog
* blocks, the header and the always-on gates. vdda_v is VDDA's mean there (seq_wake's supply
* in the macro, behind the header); t_ready_us is when READY rises (near 30.5 us at tt).
* benches/supply_logic.sp adds seq_wake at transistor level.

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include macro.spice
.include ../spice/seq_wake_cosim.spice
vvd vdiff 0 0

.control
save i(vvdd) v(ready) v(xdut.vdda)
tran 5n 37.5u 0 10n
meas tran t_ready when v(ready)=0.6 rise=1
let t_from = t_ready + 1u
let t_to = t_ready + 6u
meas tran i_avg avg i(vvdd) from=$&t_from to=$&t_to
meas tran vdda_avg avg v(xdut.vdda) from=$&t_from to=$&t_to
let idd_macro_ua = -i_avg*1e6
let t_ready_us = t_ready*1e6
let vdda_v = vdda_avg
print idd_macro_ua
print t_ready_us
print vdda_v
.endc

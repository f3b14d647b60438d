* supply_logic: seq_wake at transistor level on its own metered supply (benches/supply.tcl, part 2)
*
* seq_wake as the routed netlist of the OpenROAD flow on the kit's cells
* (build/seq_wake_routed.spice: the synthesised cells, the clock tree, port and hold buffers,
* and fill), so that the logic's current is counted (design review DR-3). Its inputs are
* those of the macro (benches/macro.spice): the clock CK1 through a copy of the macro's clock
* gate (sg13g2_and3_1, CK1.EN.CLK_EN, with seq_wake's own CLK_EN, so that the clock stops
* half a period after READY rises, as in the macro), EN rising at 1.13 us, and BIAS_OK rising
* 1.5 us later (so that the synchroniser releases on the edge at 3.51 us, as in the macro's
* run at tt since detector Z: READY 31.53 us there; in the power-up seq_wake waits
* for it, and after READY it holds still). The clock gate copy runs from its own supply
* (vdrv); an unloaded copy (vdrv0, its CLK_EN input on the same net) gives the gate's own
* current, so that vdrv's less vdrv0's is the current that charges seq_wake's clock input,
* which the macro draws through its clock gate.
* In the window (the 5 us from 1 us after READY rises) EN, BIAS_OK and seq_wake's clock hold
* still and seq_wake's outputs too: their pins draw nothing there, and seq_wake draws its
* leakage.
*   idd_logic_ua       mean current of seq_wake's supply (vlog, at VDD; VDDA in the macro,
*                      a few mV lower through the header: benches/supply_macro.sp prints it)
*   idd_clock_pin_ua   mean current into seq_wake's clock input from the clock gate
*   t_ready_us         when READY rises
*
* Options: reltol 1e-4 and chgtol 1e-15 (the run's, signoff/tunella.toml [spice]) with second-
* order gear at most, abstol 10 fA, vntol 0.1 uV and a 1 Tohm shunt on every node, as the
* whole-macro deck benches/supply_full.sp takes them: with the kit's cells at transistor level
* a Newton step at a clock edge can run away (docs/failures.md). And 1 fF on every node
* (cshunt): with N2 = 56's routed netlist the run stopped on 'timestep too small' at 11.0 us
* (5 ns step limit), 2.0 us (4 ns) and 17.0 us (2.5 ns) at tt, each on a floating node of a
* NAND stack (xdrv.net3, xseq.net3); with 1 fF it ran through with BIAS_OK at 1.63 us, and
* stopped at 27.0 us (node clk) with it at 2.63 us. And trtol 1 (ngspice's default is 7; make
* ramp-routed runs the same cells with it): with it the run went through (docs/failures.md).
.option maxord=2 abstol=1e-14 vntol=1e-7 rshunt=1e12 cshunt=1e-15 trtol=1

.include ../build/seq_wake_routed.spice

vlog vlog 0 {vdd}
vdrv vdrv 0 {vdd}
vdrv0 vdrv0 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd})
vbo bias_ok 0 pwl(0 0 2.63u 0 2.635u {vdd})
xdrv clk ck1 en clk_en vdrv 0 sg13g2_and3_1
xdrv0 clk0 ck1 en clk_en vdrv0 0 sg13g2_and3_1
xseq vlog 0 clk en bias_ok rst_int ready clk_en seq_wake

.control
save i(vlog) i(vdrv) i(vdrv0) v(ready)
* READY rises near 31.5 us (release 3.51 us, 56 cycles). A 5 ns step limit: with the clock
* stop's netlist (N2 = 32) and a 10 ns limit the run stopped on 'timestep too small' at 5.24
* us at tt (docs/failures.md)
tran 5n 37.5u 0 5n
meas tran t_ready when v(ready)=0.6 rise=1
let t_from = t_ready + 1u
let t_to = t_ready + 6u
meas tran i_log avg i(vlog) from=$&t_from to=$&t_to
meas tran i_drv avg i(vdrv) from=$&t_from to=$&t_to
meas tran i_drv0 avg i(vdrv0) from=$&t_from to=$&t_to
let idd_logic_ua = -i_log*1e6
let idd_clock_pin_ua = -(i_drv - i_drv0)*1e6
let t_ready_us = t_ready*1e6
print idd_logic_ua
print idd_clock_pin_ua
print t_ready_us
.endc

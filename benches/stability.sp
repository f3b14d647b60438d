* stability: phase margin of every common-mode feedback loop of the biquad
*
* benches/held.spice settles the core in a transient and holds its VBN_REF on a second
* core whose bias distribution feeds biquad_core, with EN_A high and RST low as DC. There each
* cell's CMFB line is broken as a current (a voltage break at the load gates would drop
* the cell's Miller capacitors from the loop): the CMFB output CMOk is held by a 1 F
* capacitor (to ground, through the ammeter vmk) and joined to the load gates CMGk only at
* DC (1 GH); a test current goes into CMGk. The
* loop gain is T = -(returned current)/(injected current), positive at DC for negative
* feedback (design review DR-4); the sweep starts at 0.1 Hz, below the CM loops' dominant
* poles (an output node's CM resistance is cascoded). Loops, each an .ac run:
*   node1  all three CMFB lines on node 1 (cells 1, 3, 4) together: T = -mean of returns
*   node2  the output node's only loop (cell 2)
*   cell1, cell3, cell4  one node-1 cell's loop, the other two left open
* Every other loop is closed during a run (node 1's three while node 2 is measured, the
* output node's while node 1's are).
* meas/pm.tcl reports each PM (pm_<loop>_deg) and the least (pm_deg), or -180 where
* T(0) <= 1 or T(0) < 0. The tail current at the copy's operating point is printed.

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include ../spice/biquad.spice
.include held.spice
binp_h inp_h 0 V = V(vcm_h)
binn_h inn_h 0 V = V(vcm_h)
xbq_h vdd 0 inp_h inn_h outp_h outn_h tq1 th2 th3 th4 ch1 ch2 ch3 ch4 vcm_h rst_h
+ cmo1 cmg1 cmo2 cmg2 cmo3 cmg3 cmo4 cmg4 biquad_core
cloadp_h outp_h 0 0.1p
cloadn_h outn_h 0 0.1p
* the breaks: 1 nH and 1 fF close a loop (as in the transient that settles the core);
* 1 GH and 1 F break it for the .ac run that measures it. A loop not under test stays
* closed, but for the siblings on node 1 of a cell measured alone, which stay open.
lb1 cmo1 cmg1 1n
cb1 cmo1 cb1 1f
vm1 cb1 0 0
ii1 0 cmg1 dc 0 ac 0
lb2 cmo2 cmg2 1n
cb2 cmo2 cb2 1f
vm2 cb2 0 0
ii2 0 cmg2 dc 0 ac 0
lb3 cmo3 cmg3 1n
cb3 cmo3 cb3 1f
vm3 cb3 0 0
ii3 0 cmg3 dc 0 ac 0
lb4 cmo4 cmg4 1n
cb4 cmo4 cb4 1f
vm4 cb4 0 0
ii4 0 cmg4 dc 0 ac 0

.control
save v(vbn_c)
tran 5n 35u 0 10n
meas tran vbn_settled avg v(vbn_c) from=25u to=35u
alter vhold dc = vbn_settled
* save everything again for the analyses of the held copy
delete all
op
let itail_op_ua = i(vth1)*1e6
print itail_op_ua
* node 1 whole: cells 1, 3, 4 broken and driven together; cell 2 (the output node) closed
alter lb1 = 1g
alter lb3 = 1g
alter lb4 = 1g
alter cb1 = 1
alter cb3 = 1
alter cb4 = 1
alter ii1 acmag = 1
alter ii3 acmag = 1
alter ii4 acmag = 1
ac dec 20 0.1 100meg
let t_node1 = -(i(vm1) + i(vm3) + i(vm4))/3
* each node-1 cell alone: its siblings broken and left open, cell 2 closed
alter ii3 acmag = 0
alter ii4 acmag = 0
ac dec 20 0.1 100meg
let t_cell1 = -i(vm1)
alter ii1 acmag = 0
alter ii3 acmag = 1
ac dec 20 0.1 100meg
let t_cell3 = -i(vm3)
alter ii3 acmag = 0
alter ii4 acmag = 1
ac dec 20 0.1 100meg
let t_cell4 = -i(vm4)
* node 2: cell 2 broken and driven; node 1's three loops closed again
alter ii4 acmag = 0
alter lb1 = 1n
alter lb3 = 1n
alter lb4 = 1n
alter cb1 = 1f
alter cb3 = 1f
alter cb4 = 1f
alter lb2 = 1g
alter cb2 = 1
alter ii2 acmag = 1
ac dec 20 0.1 100meg
let t_node2 = -i(vm2)
let t_node1 = ac1.t_node1
let t_cell1 = ac2.t_cell1
let t_cell3 = ac3.t_cell3
let t_cell4 = ac4.t_cell4
settype notype t_node1 t_node2 t_cell1 t_cell3 t_cell4
write stability.raw t_node1 t_node2 t_cell1 t_cell3 t_cell4
.endc

* seq_wake, gate-level view: mean supply current, fast corner, 1.32 V, 70 C.
* EN low from 0 to 11.13 us: CK1 runs but the macro's AND gate holds CLK low,
* the flops sit in reset. Idle window 5-10 us (after the operating point and
* 5 us of transient). EN rises at 11.13 us, BIAS_OK at 13 us, READY at about
* 41.75 us, and seq_wake stops its clock half a period later (CLK_EN).
* Active windows: counting 15-25 us, after READY (clock stopped) 50-60 us (20
* clock periods each, whole periods). The currents of seq_wake (Vdd) and of
* the two AND gates outside it (Vglue) are reported apart.
* Needs build/seq_wake_gates.spice (make seq) and the kit's OSDI models
* loaded from .spiceinit (tests/seq/run.tcl writes one).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/seq_wake_gates.spice
.temp 70
* See seq_wake_gates_tb.spice for the reason of these options.
.options method=gear reltol=1e-4 chgtol=1e-15

.param vdd = 1.32
.param tck = 500n

Vdd   vdd   0 {vdd}
Vglue vglue 0 {vdd}
Vck1  ck1 0 PULSE(0 {vdd} {tck/2} 1n 1n {tck/2 - 1n} {tck})
Ven   en  0 PWL(0 0 11.13u 0 11.131u {vdd})
Vbias bias 0 PWL(0 0 13u 0 13.001u {vdd})
Xclk  clk     ck1  en clk_en vglue 0 sg13g2_and3_1
Xiso  bias_ok bias en vglue 0 sg13g2_and2_1

Xseq vdd 0 clk en bias_ok rst_int ready clk_en seq_wake
Crst rst_int 0 20f
Crdy ready   0 100f

.control
set num_threads=1
save clk rst_int ready i(vdd) i(vglue)
tran 5n 60u
let fails = 0
let i_idle = 1
let g_idle = 1
let i_count = 1
let i_ready = 1
let g_ready = 1
let t_rdy = -1
meas tran i_idle  avg i(vdd)   from=5u  to=10u
meas tran g_idle  avg i(vglue) from=5u  to=10u
meas tran i_count avg i(vdd)   from=15u to=25u
meas tran i_ready avg i(vdd)   from=50u to=60u
meas tran g_ready avg i(vglue) from=50u to=60u
meas tran t_rdy when v(ready)=0.66 rise=1
* Source currents are negative when the source delivers: report -I.
let idle_na  = -i_idle * 1e9
let gidle_na = -g_idle * 1e9
let count_na = -i_count * 1e9
let ready_na = -i_ready * 1e9
let gready_na = -g_ready * 1e9
echo "seq_idd: EN low, clock held low: seq_wake $&idle_na nA, AND gates $&gidle_na nA"
echo "seq_idd: EN high, counting: seq_wake $&count_na nA"
echo "seq_idd: EN high, after READY (clock stopped): seq_wake $&ready_na nA, AND gates $&gready_na nA"
if i_idle > 0 | i_count > 0 | i_ready > 0 | t_rdy < 37u | t_rdy > 47u
  let fails = fails + 1
  echo "seq_check: FAIL a current or the READY edge was not measured"
end
echo "seq_check: failures = $&fails"
.endc
.end

* seq_wake, gate-level view (synthesised netlist on the kit's stdcell SPICE):
* wake-up, count, bias loss. Typical corner, 1.2 V, 27 C.
* CK1 2 MHz (rising edges at 0.25 us + k * 0.5 us), EN rises at 1.13 us,
* BIAS_OK at 3 us (between clock edges), falls at 34 us. Expected: the
* synchroniser releases on the second CLK edge after BIAS_OK (3.75 us),
* RST_INT falls 16 cycles later (11.75 us), READY rises 56 cycles later
* (31.75 us), the clock stops half a period after READY (CLK_EN falls on
* CLK's falling edge), and BIAS_OK falling resets both at once and restarts
* the clock.
* Needs build/seq_wake_gates.spice (make seq) and the kit's OSDI models
* loaded from .spiceinit (tests/seq/run.tcl writes one).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/seq_wake_gates.spice
.temp 27
* Gear, tight reltol and chgtol: with the trapezoidal rule the flops' internal
* nodes ring and the counter skipped states without an error; with looser
* settings a Newton step at a clock edge met NaN in the MOS model and the run
* stopped on 'timestep too small'.
.options method=gear reltol=1e-4 chgtol=1e-15

.param vdd = 1.2
.param tck = 500n
* The same values for the checks in .control.
.csparam vsup = {vdd}
.csparam tclk = {tck}

* seq_wake alone on Vdd (its current); the macro's glue on Vglue.
Vdd   vdd  0 {vdd}
Vglue vglue 0 {vdd}
Vck1  ck1 0 PULSE(0 {vdd} {tck/2} 1n 1n {tck/2 - 1n} {tck})
Ven   en  0 PWL(0 0 1.13u 0 1.131u {vdd})
Vbias bias 0 PWL(0 0 3u 0 3.001u {vdd} 34u {vdd} 34.001u 0)
* The macro's clock gate (CLK = CK1 AND EN AND CLK_EN) and isolation (BIAS_OK =
* bias AND EN).
Xclk  clk     ck1  en clk_en vglue 0 sg13g2_and3_1
Xiso  bias_ok bias en vglue 0 sg13g2_and2_1

Xseq vdd 0 clk en bias_ok rst_int ready clk_en seq_wake
* The gates of the integrator reset switches and a READY pin load.
Crst rst_int 0 20f
Crdy ready   0 100f

.control
set num_threads=1
save clk en bias_ok rst_int ready clk_en
tran 5n 36u
let vh = vsup / 2
let fails = 0
let t_bok = -1
let t_rel = -1
let t_rst = -1
let t_rdy = -1
let v_rst_early = -1
let v_rst_in_reset = -1
let v_rdy_in_reset = -1
let clk_stopped = 2
let clk_back = -1
meas tran t_bok when v(bias_ok)=vh rise=1
meas tran t_rel when v(clk)=vh rise=2 td=3u
meas tran t_rst when v(rst_int)=vh fall=1
meas tran t_rdy when v(ready)=vh rise=1
meas tran v_rst_in_reset find v(rst_int) at=34.1u
meas tran v_rdy_in_reset find v(ready) at=34.1u
meas tran clk_stopped max v(clk) from=32.3u to=33.9u
meas tran clk_back max v(clk) from=34.3u to=36u
meas tran v_rst_early find v(rst_int) at=2u
let n_rst = -1
let n_rdy = -1
let n_rst = (t_rst - t_rel) / tclk
let n_rdy = (t_rdy - t_rel) / tclk
echo "seq_check: release at $&t_rel s; rst_int falls at $&t_rst s after $&n_rst cycles; ready rises at $&t_rdy s after $&n_rdy cycles"
if t_rel < 0 | t_rst < 0 | t_rdy < 0
  let fails = fails + 1
  echo "seq_check: FAIL an edge was not found"
end
if abs(n_rst - 16) > 0.05
  let fails = fails + 1
  echo "seq_check: FAIL rst_int does not fall 16 cycles after the release"
end
if abs(n_rdy - 56) > 0.05
  let fails = fails + 1
  echo "seq_check: FAIL ready does not rise 56 cycles after the release"
end
if clk_stopped > 0.1 * vsup
  let fails = fails + 1
  echo "seq_check: FAIL the clock does not stop after READY"
end
if clk_back < 0.9 * vsup
  let fails = fails + 1
  echo "seq_check: FAIL the clock does not run again after the reset"
end
if v_rst_early < 0.9 * vsup
  let fails = fails + 1
  echo "seq_check: FAIL rst_int is not high before the release"
end
if v_rst_in_reset < 0.9 * vsup | v_rdy_in_reset > 0.1 * vsup | v_rdy_in_reset < -0.5
  let fails = fails + 1
  echo "seq_check: FAIL bias_ok falling did not reset rst_int and ready"
end
echo "seq_check: failures = $&fails"
.endc
.end

* seq_bench: the wake-up sequencer's self-checking bench, around the macro's model
*
* seq_wake as RTL (Icarus through d_cosim, spice/seq_wake_cosim.spice) drives the model
* filter biquad_model (model/biquad_model.spice: four gm_va cells, the kit's Cd1 and Cd2,
* ideal reset switches), with the macro's glue as in spice/tunella.spice: the clock gate
* CLK_SEQ = CK1 AND EN AND CLK_EN (CLK = CK1 AND EN is recorded for the counts; seq_wake
* stops its clock with CLK_EN once READY is high) and READY's isolation READY = ready_a AND
* EN (for rail-to-rail levels the smaller of two voltages is their AND). BIAS_OK is a stand-in that this bench drives as
* the macro's core gives it: low while EN is low (the core is powered down), up 3.07 us
* after EN rises (the reference's start), low 1.3 us after the clock stops (the clock-loss
* detector: the clockstop bench reads READY low 1.3 us after the stop) and up again 2 us
* after it restarts. Run by benches/seq_bench.tcl, which checks the record with
* meas/seq_bench.tcl.
*
* The clock is the benches' (CK1 high for 225 ns from 10 ns in each 500 ns period: rising
* edges at 12.5 ns + k 0.5 us); every event below lies between edges. The synchroniser
* releases on the second CLK edge after EN and BIAS_OK are both up; RST_INT must fall on
* the 16th edge after it and READY rise on the 56th (rtl/seq_wake.sv), and CLK_SEQ must
* stop on the falling edge after READY's and run again after each reset.
*   A  EN up 1.13 us, BIAS_OK 4.2 us: release 5.0125 us, RST_INT 13.01, READY 33.01
*   B  EN down at 40.2 us (READY high, CLK_SEQ stopped; CK1 high) and up at 43.13 us,
*      BIAS_OK 46.2 us: release 47.01; EN down again at 59.2 us, mid-count (24 cycles:
*      RST_INT released, READY not yet), up at 62.13 us, BIAS_OK 65.2 us: release 66.01,
*      RST_INT 74.01, READY 94.01
*   C  BIAS_OK lost at 101.2 us with EN high (READY high, CLK_SEQ stopped; CK1 high: CLK_EN
*      rises in reset), back at 106.2 us: release 107.01, READY 135.01
*   D  the clock stops at 142.3 us (CK1 low, as a gated clock generator leaves it), BIAS_OK
*      low at 143.6 us, the clock back at 152.3 us, BIAS_OK at 154.3 us: release 155.01,
*      READY 183.01; the record ends at 190 us
* The input: a 30 mV differential step at 2 us, held (before the first release): after
* each release of the integrators the output settles from zero to H(0) x 30 mV, within
* 10 mV of its final value by READY (40 cycles later), in the checks.
*
* The model's parameters are those of gm_cell's block simulations at tt (tail current at
* the noise bench's operating point; model/biquad_model.spice); VCM is the value the core
* gives at tt. The outputs carry the benches' 0.1 pF loads.

.include ../model/biquad_model.spice
.include ../spice/seq_wake_cosim.spice

.param vcm = 0.45
.param vstep = 30m

vvdd vdd 0 {vdd}
vck1r ck1r 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
bck1 ck1 0 V = (time < 142.3u || time >= 152.3u) ? V(ck1r) : 0
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd} 40.2u {vdd} 40.205u 0 43.13u 0 43.135u {vdd}
+ 59.2u {vdd} 59.205u 0 62.13u 0 62.135u {vdd})
vbok bias_ok 0 pwl(0 0 4.2u 0 4.205u {vdd} 40.2u {vdd} 40.205u 0 46.2u 0 46.205u {vdd}
+ 59.2u {vdd} 59.205u 0 65.2u 0 65.205u {vdd} 101.2u {vdd} 101.205u 0 106.2u 0 106.205u {vdd}
+ 143.6u {vdd} 143.605u 0 154.3u 0 154.305u {vdd})

* the macro's always-on glue: clock gate (CK1.EN, then seq_wake's own CLK_EN) and READY's
* isolation
bclk clk 0 V = min(V(ck1), V(en))
bclks clk_seq 0 V = min(V(clk), V(clk_en))
xseq vdd 0 clk_seq en bias_ok rst_int ready_a clk_en seq_wake
bready ready 0 V = min(V(ready_a), V(en))
* the integrator switches' gates and a READY pin load, as in the hand tests (tests/seq)
crst rst_int 0 20f
crdy ready 0 100f
* CLK_EN's load: one input of the clock gate (sg13g2_and3_1)
ccke clk_en 0 5f

* the filter and its input: a differential step riding on VCM
vvcm vcm 0 {vcm}
vdiff vdiff 0 pwl(0 0 2u 0 2.1u {vstep})
binp inp 0 V = V(vcm) + 0.5 * V(vdiff)
binn inn 0 V = V(vcm) - 0.5 * V(vdiff)
xflt vdd 0 inp inn outp outn vcm rst_int biquad_model itail=0.28u n=1.444 go=2.92n
+ cin=0.122p cout=0.196p
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
save v(clk) v(clk_seq) v(en) v(bias_ok) v(rst_int) v(ready) v(outp) v(outn)
tran 5n 190u 0 20n
write seq_bench.raw v(clk) v(clk_seq) v(en) v(bias_ok) v(rst_int) v(ready) v(outp) v(outn)
.endc

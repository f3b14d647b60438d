* seq_bench: the wake-up sequencer's self-checking bench, around the macro's model
*
* seq_wake as RTL (Icarus through d_cosim, spice/seq_wake_cosim.spice) drives the model
* filter biquad_model (model/biquad_model.spice: four gm_va cells, the kit's Cd1 and Cd2,
* ideal reset switches), with the macro's glue as in spice/tunella.spice: the clock gate
* CLK = CK1 AND EN and READY's isolation READY = ready_a AND EN (for rail-to-rail levels the
* smaller of two voltages is their AND). BIAS_OK is a stand-in that this bench drives as
* the macro's core gives it: low while EN is low (the core is powered down), up 3.07 us
* after EN rises (the reference's start), low 1.3 us after the clock stops (the clock-loss
* detector: the clockstop bench reads READY low 1.3 us after the stop) and up again 2 us
* after it restarts. Run by benches/seq_bench.tcl, which checks the record with
* meas/seq_bench.tcl.
*
* The clock is the benches' (CK1 high for 225 ns from 10 ns in each 500 ns period: rising
* edges at 12.5 ns + k 0.5 us); every event below lies between edges. The synchroniser
* releases on the second CLK edge after EN and BIAS_OK are both up; RST_INT must fall on
* the 48th edge after it and READY rise on the 64th (rtl/seq_wake.sv).
*   A  EN up 1.13 us, BIAS_OK 4.2 us: release 5.0125 us, RST_INT 29.01, READY 37.01
*   B  EN down at 52.2 us (READY high) and up at 55.13 us, BIAS_OK 58.2 us: release 59.01;
*      EN down again at 87.2 us, mid-count (56 cycles: RST_INT released, READY not yet),
*      up at 90.13 us, BIAS_OK 93.2 us: release 94.01, RST_INT 118.01, READY 126.01
*   C  BIAS_OK lost at 135.2 us with EN high, back at 140.2 us: release 141.01, READY 173.01
*   D  the clock stops at 180.3 us (CK1 low, as a gated clock generator leaves it), BIAS_OK
*      low at 181.6 us, the clock back at 190.3 us, BIAS_OK at 192.3 us: release 193.01,
*      READY 225.01; the record ends at 232 us
* The input: a 30 mV differential step at 2 us, held (before the first release): after
* each release of the integrators the output settles from zero to H(0) x 30 mV, within
* 10 mV of its final value by READY (16 cycles later), in the checks.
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
bck1 ck1 0 V = (time < 180.3u || time >= 190.3u) ? V(ck1r) : 0
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd} 52.2u {vdd} 52.205u 0 55.13u 0 55.135u {vdd}
+ 87.2u {vdd} 87.205u 0 90.13u 0 90.135u {vdd})
vbok bias_ok 0 pwl(0 0 4.2u 0 4.205u {vdd} 52.2u {vdd} 52.205u 0 58.2u 0 58.205u {vdd}
+ 87.2u {vdd} 87.205u 0 93.2u 0 93.205u {vdd} 135.2u {vdd} 135.205u 0 140.2u 0 140.205u {vdd}
+ 181.6u {vdd} 181.605u 0 192.3u 0 192.305u {vdd})

* the macro's always-on glue: clock gate and READY's isolation
bclk clk 0 V = min(V(ck1), V(en))
xseq vdd 0 clk en bias_ok rst_int ready_a seq_wake
bready ready 0 V = min(V(ready_a), V(en))
* the integrator switches' gates and a READY pin load, as in the hand tests (tests/seq)
crst rst_int 0 20f
crdy ready 0 100f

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
save v(clk) v(en) v(bias_ok) v(rst_int) v(ready) v(outp) v(outn)
tran 5n 232u 0 20n
write seq_bench.raw v(clk) v(en) v(bias_ok) v(rst_int) v(ready) v(outp) v(outn)
.endc

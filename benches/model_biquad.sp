* model_biquad: the corner bench's tones on the model biquad (benches/model.tcl)
*
* biquad_model (model/biquad_model.spice, gm_va through the configuration's [spice] osdi)
* with the parameters that benches/model.tcl puts ahead of this body as .param lines (itail,
* n, go, cin, cout, sid, fnc, fp from the block simulations; vcmv, the core's VCM). The supply
* follows the corner; the integrators are held in reset until 5 us and a stand-in READY
* rises then (the model has no sequencer). The inputs ride on VCM, as in benches/macro.spice;
* the same four 2 mV peak tones as benches/corner.sp, the same 0.1 pF loads and 100 us, so
* meas/corner.tcl reads the same last 50 us window.

.include ../model/biquad_model.spice

vvdd vdda 0 {vdd}
vvcm vcm 0 {vcmv}
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vready ready 0 pwl(0 0 5u 0 5.005u {vdd})
bvd vdiff 0 V = 2m*(sin(2*pi*20k*time) + sin(2*pi*60k*time) + sin(2*pi*100k*time) + sin(2*pi*140k*time))
binp inp 0 V = V(vcm) + 0.5*V(vdiff)
binn inn 0 V = V(vcm) - 0.5*V(vdiff)
xbq vdda 0 inp inn outp outn vcm rst biquad_model itail={itail} n={n} go={go} cin={cin}
+ cout={cout} sid={sid} fnc={fnc} fp={fp}
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
save v(inp) v(inn) v(outp) v(outn) v(ready)
tran 20n 100u 0 20n
write model_biquad.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc

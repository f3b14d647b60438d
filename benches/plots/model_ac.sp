* model_ac: small-signal response of the model biquad, for the datasheet's curves
*
* biquad_model (model/biquad_model.spice, gm_va through the configuration's [spice] osdi)
* with the parameters that benches/plots/plots.tcl puts ahead of this body as .param lines:
* the model bench's block figures at one corner (itail, n, go, cin, cout, sid, fnc, fp;
* vcmv, the core's VCM) and the load on each output, cload (the macro's fixed 0.1 pF, or
* the design review's DR-2 sweep of 0 to 1 pF). Reset released, inputs on VCM, 1 V
* differential ac. meas/acgain.tcl reads model_ac.raw: h0_db, fc_hz and the table; the
* .noise of the differential output (gm_va's sid and fnc) goes to model_noise.raw.

.include ../../model/biquad_model.spice

vvdd vdda 0 {vdd}
vvcm vcm 0 {vcmv}
vrst rst 0 0
vin vdiff 0 dc 0 ac 1
binp inp 0 V = V(vcm) + 0.5*V(vdiff)
binn inn 0 V = V(vcm) - 0.5*V(vdiff)
xbq vdda 0 inp inn outp outn vcm rst biquad_model itail={itail} n={n} go={go} cin={cin}
+ cout={cout} sid={sid} fnc={fnc} fp={fp}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
ac dec 50 1k 1meg
write model_ac.raw v(inp) v(inn) v(outp) v(outn)
noise v(outp,outn) vin dec 20 100 1meg
setplot noise1
write model_noise.raw onoise_spectrum
.endc

* spectrum: the model biquad's output noise, for the long spectrum (model/records.tcl)
*
* model/records.tcl puts the model's parameters ahead of this body (.param itail n go cin cout
* sid fnc fp vcmv, from the model bench at the typical corner) and after it the seeded noise: two
* PWL current sources, one across node 1 (xbq.n1p, xbq.n1n: three cells' noise) and one across
* the output (one cell's), each a sequence from meas/lib/model.tcl's shaped_noise with the
* cell's white density and flicker corner. Zero differential input; RST stays low (the
* operating point of .noise and .ac is the released filter) and a stand-in READY rises at 5 us.
*   .noise and .ac: gm_va's own noise sources (white_noise, flicker_noise), DR as the noise
*     bench takes it (spectrum_noise.raw, spectrum_ac.raw)
*   tran: the seeded record, 16.5 ms at the noise's 0.25 us steps (spectrum.raw); its last
*     2^16 points make the spectrum

.include biquad_model.spice

vvdd vdda 0 {vdd}
vvcm vcm 0 {vcmv}
vrst rst 0 0
vready ready 0 pwl(0 0 5u 0 5.005u {vdd})
vin vd 0 dc 0 ac 1
binp inp 0 V = V(vcm) + 0.5*V(vd)
binn inn 0 V = V(vcm) - 0.5*V(vd)
xbq vdda 0 inp inn outp outn vcm rst biquad_model itail={itail} n={n} go={go} cin={cin}
+ cout={cout} sid={sid} fnc={fnc} fp={fp}
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
noise v(outp,outn) vin dec 20 100 1meg
setplot previous
write spectrum_noise.raw onoise_spectrum
ac dec 20 100 1meg
write spectrum_ac.raw v(outp) v(outn) v(inp) v(inn)
save v(outp) v(outn) v(ready)
tran 0.25u 16.5m 0 0.25u
write spectrum.raw v(outp) v(outn) v(ready)
.endc

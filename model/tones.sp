* tones: the model biquad under one or two input tones, for the long records (model/records.tcl)
*
* model/records.tcl puts the model's parameters ahead of this body (.param itail n go cin cout
* sid fnc fp vcmv, from the model bench at the typical corner) and the tones (.param a1 f1 a2 f2:
* peak differential amplitudes and frequencies; a2 = 0 for one tone). The integrators are
* held in reset until 5 us, when a stand-in READY rises; 1.05 ms of record, so that the last
* 1 ms (a whole number of periods of 20, 30, 40, 50 and 60 kHz) starts 45 us after the release.

.include biquad_model.spice

vvdd vdda 0 {vdd}
vvcm vcm 0 {vcmv}
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vready ready 0 pwl(0 0 5u 0 5.005u {vdd})
bvd vdiff 0 V = {a1}*sin(2*pi*{f1}*time) + {a2}*sin(2*pi*{f2}*time)
binp inp 0 V = V(vcm) + 0.5*V(vdiff)
binn inn 0 V = V(vcm) - 0.5*V(vdiff)
xbq vdda 0 inp inn outp outn vcm rst biquad_model itail={itail} n={n} go={go} cin={cin}
+ cout={cout} sid={sid} fnc={fnc} fp={fp}
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
save v(inp) v(inn) v(outp) v(outn) v(ready)
tran 20n 1.05m 0 20n
write tones.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc

* model_gm: one gm_cell at the core's tail current, for the model's parameters (benches/model.tcl)
*
* benches/model.tcl puts the core's figures ahead of this body: .param itail (the tail
* current, into TAIL and into ICM as the core's sources give it) and .param vcmv (VCM).
* The inputs sit at VCM +- vd/2 and the outputs are held at VCM +- vo/2; vop and von carry the
* outputs' currents, so i(vop) - i(von) is the short-circuit differential current I1 - I2.
* CMO and CMG are joined, as in the biquad. meas/gmcell.tcl reads the five records:
*   model_gm_noise.raw  .noise of I1 - I2 (the node nd = i(vop) - i(von), 1 V per A)
*   model_gm_dc.raw     vd swept over +-200 mV: gm at zero, n = itail / (2 UT gm), the tanh fit
*   model_gm_go.raw     vo swept over +-20 mV: the output conductance per side
*   model_gm_acin.raw   vd at 100 kHz, outputs held: the input admittance per side and the phase
*                       of the transconductance (its excess phase, as one pole fp)
*   model_gm_acout.raw  vo at 100 kHz, inputs held: the output admittance per side

vvdd vdda 0 {vdd}
vvcm vcm 0 {vcmv}
itl vdda tail dc {itail}
icm vdda icmn dc {itail}
vvd vd 0 dc 0 ac 0
vvo vo 0 dc 0 ac 0
binp inp_x 0 V = V(vcm) + 0.5 * V(vd)
binn inn_x 0 V = V(vcm) - 0.5 * V(vd)
vinp inp_x inp 0
vinn inn_x inn 0
eop op_x vcm vo 0 0.5
eon on_x vcm vo 0 -0.5
vop outp op_x 0
von outn on_x 0
xg vdda 0 inp inn outp outn tail icmn vcm cm cm gm_cell
* nd = i(vop) - i(von), one volt per ampere, for .noise
hp nd nx vop 1
hn nx 0 von -1

.control
alter vvd ac = 1
noise v(nd) vvd dec 20 100 1meg
setplot previous
write model_gm_noise.raw onoise_spectrum
alter vvd ac = 0
dc vvd -0.2 0.2 0.001
write model_gm_dc.raw v(vd) i(vop) i(von)
dc vvo -0.02 0.02 0.001
write model_gm_go.raw v(vo) i(vop) i(von)
alter vvd ac = 1
ac lin 1 100k 100k
write model_gm_acin.raw i(vinp) i(vinn) i(vop) i(von)
alter vvd ac = 0
alter vvo ac = 1
ac lin 1 100k 100k
write model_gm_acout.raw i(vop) i(von)
.endc

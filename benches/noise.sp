* noise: dynamic range from .noise on the filter and bias distribution
*
* benches/held.spice settles the core in a transient and holds its VBN_REF on a second
* core whose bias distribution feeds the biquad, with EN_A high and RST low as DC; .noise
* and .ac run on that copy. The estimate excludes the reference's own noise (the held
* source takes it), as the specification allows. meas/noise.tcl integrates the output
* noise over 1 to 200 kHz and reports dr_db = 20 log(14.1 mV |H(1 kHz)| / vn) and
* vn_uvrms. The tail current and VCM at the operating point are printed (itail_op_ua,
* vcm_op_v: gm_cell's input and cascode bias, kept in view against its bounds, RV-5).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include ../spice/biquad.spice
.include held.spice
vin_h vd_h 0 dc 0 ac 1
binp_h inp_h 0 V = V(vcm_h) + 0.5*V(vd_h)
binn_h inn_h 0 V = V(vcm_h) - 0.5*V(vd_h)
xbq_h vdd 0 inp_h inn_h outp_h outn_h tq1 th2 th3 th4 ch1 ch2 ch3 ch4 vcm_h rst_h biquad
cloadp_h outp_h 0 0.1p
cloadn_h outn_h 0 0.1p

.control
save v(vbn_c)
tran 5n 50u 0 10n
meas tran vbn_settled avg v(vbn_c) from=40u to=50u
alter vhold dc = vbn_settled
* save everything again for the analyses of the held copy
delete all
op
let itail_op_ua = i(vth1)*1e6
let vcm_op_v = v(vcm_h)
print itail_op_ua vcm_op_v
noise v(outp_h,outn_h) vin_h dec 20 100 1meg
setplot noise1
write noise_spec.raw onoise_spectrum
ac dec 20 100 1meg
write noise_ac.raw v(outp_h) v(outn_h) v(inp_h) v(inn_h)
.endc

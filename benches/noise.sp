* noise: dynamic range from .noise on the filter and bias distribution
*
* benches/held.spice settles the core in a transient and holds its VBN_REF on a second
* core whose bias distribution feeds the biquad, with EN_A high and RST low as DC; .noise
* and .ac run on that copy. The estimate excludes the reference's own noise (the held
* source takes it), as the specification allows. meas/noise.tcl integrates the output
* noise over 1 to 200 kHz and reports dr_db = 20 log(14.1 mV |H(1 kHz)| / vn) and
* vn_uvrms. The tail current and VCM at the operating point are printed (itail_op_ua,
* vcm_op_v: gm_cell's input and cascode bias, kept in view against its bounds, RV-5).
*
* The input common-mode window (RV-9): vcmo moves the input CM from VCM in 20 mV steps to
* +-240 mV, one .ac each, appended to noise_cm.raw with the step as the vector cm_offset;
* meas/noise.tcl reads cm_window_mv, the least distance below or above VCM within which fc
* stays within 2 % and H0 within 0.2 dB of their values at VCM. VCM's load line: itest
* swept from -100 to +100 nA into VCM (.dc, noise_vcm.raw) gives vcm_rout_kohm (the slope
* at zero) and vcm_load_na_10mv (the least current, either way, that moves VCM by 10 mV).

* Transient options: benches/tran_options.spice.
.include tran_options.spice

.include ../spice/biquad.spice
.include held.spice
vin_h vd_h 0 dc 0 ac 1
binp_h inp_h 0 V = V(vcm_h) + V(cmo) + 0.5*V(vd_h)
binn_h inn_h 0 V = V(vcm_h) + V(cmo) - 0.5*V(vd_h)
vcmo cmo 0 0
itest 0 vcm_h dc 0
xbq_h vdd 0 inp_h inn_h outp_h outn_h tq1 th2 th3 th4 ch1 ch2 ch3 ch4 vcm_h rst_h biquad
cloadp_h outp_h 0 0.1p
cloadn_h outn_h 0 0.1p

.control
save v(vbn_c)
tran 5n 35u 0 10n
meas tran vbn_settled avg v(vbn_c) from=25u to=35u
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
* the CM window: the run at VCM first, then the steps appended
ac dec 40 1k 1meg
let cm_offset = 0*real(frequency)
write noise_cm.raw v(outp_h) v(outn_h) v(inp_h) v(inn_h) cm_offset
set appendwrite
foreach off -0.02 -0.04 -0.06 -0.08 -0.1 -0.12 -0.14 -0.16 -0.18 -0.2 -0.22 -0.24 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.22 0.24
  alter vcmo dc = $off
  ac dec 40 1k 1meg
  let cm_offset = 0*real(frequency) + $off
  write noise_cm.raw v(outp_h) v(outn_h) v(inp_h) v(inn_h) cm_offset
end
unset appendwrite
alter vcmo dc = 0
dc itest -100n 100n 2n
write noise_vcm.raw v(vcm_h)
.endc

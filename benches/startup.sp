* startup: the reference core after a slow supply ramp against a fast enable
*
* The core alone (ref_scbeta + bias_dist), twice: copy f is enabled at once with its
* supply at 1.13 us; copy s has its supply and enable ramp from 0 over 100 us. Both run
* to 160 us with the clock running. Each tail is held at 0.8 V (about where a pair's common
* source sits) and tail 1 is measured. iref_ratio = I_s / I_f (last 10 us). The reference
* current is also compared with what the design expects, Cs f dV with dV = VDDA - VR
* and Cs the two halves as the kit's model gives them at this corner (a replica measured
* in the same run): i_m2_over_isc is M2's current over Cs f dV (design review DR-1).
* A reference current under half of Cs f n UT ln K (n = 1.2) in either copy fails the
* bench: it prints no ratio.

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)

* fast enable
vsf vdda_f 0 pwl(0 0 1.13u 0 1.135u {vdd})
xref_f vdda_f 0 ck1 ck2 vdda_f vbn_f ok_f ref_scbeta
xbias_f vdda_f 0 vdda_f vbn_f tf1 tf2 tf3 tf4 cf1 cf2 cf3 cf4 vcm_f bias_dist
vtf1 tf1 0 0.8
vtf2 tf2 0 0.8
vtf3 tf3 0 0.8
vtf4 tf4 0 0.8
vcf1 cf1 0 0.8
vcf2 cf2 0 0.8
vcf3 cf3 0 0.8
vcf4 cf4 0 0.8

* slow ramp of supply and enable together
vss vdda_s 0 pwl(0 0 100u {vdd})
xref_s vdda_s 0 ck1 ck2 vdda_s vbn_s ok_s ref_scbeta
xbias_s vdda_s 0 vdda_s vbn_s ts1 ts2 ts3 ts4 cs1 cs2 cs3 cs4 vcm_s bias_dist
vts1 ts1 0 0.8
vts2 ts2 0 0.8
vts3 ts3 0 0.8
vts4 ts4 0 0.8
vcs1 cs1 0 0.8
vcs2 cs2 0 0.8
vcs3 cs3 0 0.8
vcs4 cs4 0 0.8

* the temperature in kelvin, for UT
btk tkel 0 V = temper + 273.15

* replica of one Cs half, charged by a 1 V/us ramp: its current is its capacitance (F/us)
vcr rc 0 pwl(0 0 1u 1)
xcr rc 0 cap_cmim w=29.2u l=29.2u m=1

.control
save i(vtf1) i(vts1) v(vdda_f) v(xref_f.vr) @n.xref_f.xm2.nsg13_lv_pmos[ids] i(vcr) v(tkel)
tran 5n 160u 0 20n
meas tran cs_half avg i(vcr) from=0.2u to=0.8u
meas tran itail_f avg i(vtf1) from=150u to=160u
meas tran itail_s avg i(vts1) from=150u to=160u
meas tran vdda_avg avg v(vdda_f) from=150u to=160u
meas tran vr_avg avg v(xref_f.vr) from=150u to=160u
let dv = vdda_avg - vr_avg
meas tran im2 avg @n.xref_f.xm2.nsg13_lv_pmos[ids] from=150u to=160u
let cs = -2*cs_half*1e-6
let isc = cs*2e6*dv
let i_m2_over_isc = abs(im2)/isc
print i_m2_over_isc
meas tran tkel avg v(tkel) from=0 to=1u
let ut = 1.380649e-23*tkel/1.602177e-19
let iexp = cs*2e6*1.2*ut*log(24)
* a tail is I_PTAT/2: half of the expected reference current is iexp/4 in a tail
let half = 0.25*iexp
let ia = itail_f
let ib = itail_s
print ia ib iexp
if ia < half
  echo "startup: the fast-enable copy's tail current is under half of what the design expects"
else
  if ib < half
    echo "startup: the slow-ramp copy's tail current is under half of what the design expects"
  else
    let iref_ratio = ib/ia
    print iref_ratio
  end
end
.endc

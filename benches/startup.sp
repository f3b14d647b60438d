* startup: the reference core started three ways, against a fast enable
*
* The core alone (cell core: ref_scbeta + bias_dist), two copies on the same clock:
*   f  supply and enable at once at 1.13 us (the fast enable); at 50 us EN_A falls for 20 us
*      (the power-down switches take every gate line to its rail: the loop is held at zero
*      current), then rises at 70 us with VDDA still up: a start from the zero-current
*      state, which needs the start-up branch (review of the first cut, RV-2);
*   s  supply and enable ramp together from 0 over 100 us.
* Each tail is held at 0.8 V (about where a pair's common source sits), scaled with its copy's
* supply while that is not up (held at 0.8 V with VDDA at 0 V, the tails' drain junctions are
* forward biased); tail 1 is measured.
* Ratios: s over f, both over 150 to 160 us; and f after its release (120 to 130 us, 50 to
* 60 us after it: within the 60 us wake-up budget) over f before its hold (40 to 50 us).
* iref_ratio is the one further from 1. A current under half of what the design expects
* (Cs f n UT ln K / alpha in a tail, n = 1.2) in any of these windows has not started: the
* bench then prints no ratio, which fails the row.
* i_m2_over_isc is M2's current, as the bias copy gives it (alpha = 2 times tail 1), over
* Cs f dV, dV = VDDA - VR and Cs the two halves as the kit's model gives them at this corner
* (a replica measured in the same run) (design review DR-1).

* Transient options: benches/tran_options.spice (the ratios are judged to 1 %; at tt the
* schematic's iref_ratio was 1.0000170 with reltol 1e-3 against 1.0000108 with 1e-4).
.include tran_options.spice

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)

* f: fast enable, then held at zero current from 50 to 70 us with VDDA up, then released
vsf vdda_f 0 pwl(0 0 1.13u 0 1.135u {vdd})
vef en_f 0 pwl(0 0 1.13u 0 1.135u {vdd} 50u {vdd} 50.005u 0 70u 0 70.005u {vdd})
xcf vdda_f 0 ck1 ck2 en_f vbn_f ok_f tf1 tf2 tf3 tf4 cf1 cf2 cf3 cf4 vcm_f core
btf1 tf1 0 V = 0.8*V(vdda_f)/{vdd}
btf2 tf2 0 V = 0.8*V(vdda_f)/{vdd}
btf3 tf3 0 V = 0.8*V(vdda_f)/{vdd}
btf4 tf4 0 V = 0.8*V(vdda_f)/{vdd}
bcf1 cf1 0 V = 0.8*V(vdda_f)/{vdd}
bcf2 cf2 0 V = 0.8*V(vdda_f)/{vdd}
bcf3 cf3 0 V = 0.8*V(vdda_f)/{vdd}
bcf4 cf4 0 V = 0.8*V(vdda_f)/{vdd}

* s: slow ramp of supply and enable together
vss vdda_s 0 pwl(0 0 100u {vdd})
xcs vdda_s 0 ck1 ck2 vdda_s vbn_s ok_s ts1 ts2 ts3 ts4 cs1 cs2 cs3 cs4 vcm_s core
bts1 ts1 0 V = 0.8*V(vdda_s)/{vdd}
bts2 ts2 0 V = 0.8*V(vdda_s)/{vdd}
bts3 ts3 0 V = 0.8*V(vdda_s)/{vdd}
bts4 ts4 0 V = 0.8*V(vdda_s)/{vdd}
bcs1 cs1 0 V = 0.8*V(vdda_s)/{vdd}
bcs2 cs2 0 V = 0.8*V(vdda_s)/{vdd}
bcs3 cs3 0 V = 0.8*V(vdda_s)/{vdd}
bcs4 cs4 0 V = 0.8*V(vdda_s)/{vdd}

* the temperature in kelvin, for UT
btk tkel 0 V = temper + 273.15

* replica of one Cs half, charged by a 1 V/us ramp: its current is its capacitance (F/us)
vcr rc 0 pwl(0 0 1u 1)
xcr rc 0 cap_cmim w=29.6u l=29.6u m=1

.control
save i(btf1) i(bts1) v(vdda_f) v(xcf.xref.vr) i(vcr) v(tkel)
tran 5n 160u 0 10n
meas tran cs_half avg i(vcr) from=0.2u to=0.8u
meas tran itail_f avg i(btf1) from=150u to=160u
meas tran itail_s avg i(bts1) from=150u to=160u
meas tran itail_f_before avg i(btf1) from=40u to=50u
meas tran itail_f_after avg i(btf1) from=120u to=130u
meas tran itail_f_held avg i(btf1) from=60u to=70u
meas tran vdda_avg avg v(vdda_f) from=150u to=160u
meas tran vr_avg avg v(xcf.xref.vr) from=150u to=160u
let dv = vdda_avg - vr_avg
let cs = -2*cs_half*1e-6
let isc = cs*2e6*dv
let i_m2_over_isc = 2*abs(itail_f)/isc
print i_m2_over_isc
meas tran tkel avg v(tkel) from=0 to=1u
let ut = 1.380649e-23*tkel/1.602177e-19
let iexp = cs*2e6*1.2*ut*log(24)
* a tail is I_PTAT/2: half of the expected reference current is iexp/4 in a tail
let half = 0.25*iexp
let ia = itail_f
let ib = itail_s
let i0 = itail_f_before
let i1 = itail_f_after
let held_pct = 100*itail_f_held/itail_f_before
print ia ib i0 i1 iexp held_pct
if ia < half
  echo "startup: the fast-enable copy's tail current is under half of what the design expects"
else
  if ib < half
    echo "startup: the slow-ramp copy's tail current is under half of what the design expects"
  else
    if i0 < half
      echo "startup: the fast-enable copy had not started before its hold"
    else
      if i1 < half
        echo "startup: released from zero current, the reference did not start within the wake-up budget"
      else
        let ratio_s = ib/ia
        let ratio_z = i1/i0
        print ratio_s ratio_z
        if abs(ratio_z - 1) > abs(ratio_s - 1)
          let iref_ratio = ratio_z
        else
          let iref_ratio = ratio_s
        end
        print iref_ratio
      end
    end
  end
end
.endc

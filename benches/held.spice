* held.spice: the reference core alone, then bias_dist + biquad with VBN_REF held.
*
* Included by the benches that run .op, .ac or .noise (noise, stability). The core
* (ref_scbeta + bias_dist, clock running, enabled at 1.13 us) settles in a transient;
* its VBN_REF, averaged over the last 10 us, is then put on the source vhold, which holds
* VBN_REF of a second bias_dist that feeds the biquad under test. That copy has EN_A high
* and RST low as DC. The core's supply and enable are a pulse that is low at DC, so at the
* operating point of .op, .ac and .noise the core is off and draws nothing; the sequencer
* plays no part in the reference and is left out.

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
vcore vdda_c 0 pwl(0 0 1.13u 0 1.135u {vdd})
xref_c vdda_c 0 ck1 ck2 vdda_c vbn_c ok_c ref_scbeta
xbias_c vdda_c 0 vdda_c vbn_c tc1 tc2 tc3 tc4 cc1 cc2 cc3 cc4 vcm_c bias_dist
vtc tc1 0 pwl(0 0 1.13u 0 1.135u 0.8)
rtc2 tc2 tc1 1
rtc3 tc3 tc1 1
rtc4 tc4 tc1 1
rcc1 cc1 tc1 1
rcc2 cc2 tc1 1
rcc3 cc3 tc1 1
rcc4 cc4 tc1 1

* the held copy
vhold vbn_h 0 0.4
ven_h en_h 0 {vdd}
vrst_h rst_h 0 0
xbias_h vdd 0 en_h vbn_h th1 th2 th3 th4 ch1 ch2 ch3 ch4 vcm_h bias_dist
vth1 th1 tq1 0

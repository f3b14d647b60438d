* held.spice: the core settled in a transient, then a second core with VBN_REF held.
*
* Included by the benches that run .op, .ac or .noise (noise, stability). The core (cell
* core: ref_scbeta + bias_dist; clock running, enabled at 1.13 us) settles in a transient;
* its VBN_REF, averaged over the last 10 us of a 35 us record (tail 1's mean there is within
* 3 ppm of its mean over 40 to 50 us at slow_cold, the slowest corner: wakeup bench, signoff sim
* of 637d3d6), is then put on the source vhold, which holds the
* VBN_REF port of a second core that feeds the biquad under test. That copy has EN_A high,
* both clock inputs high and RST low as DC: the held source sets its mirrors, so its bias
* distribution carries the settled tail currents while its reference is static and its noise
* goes into the source (the estimate excludes the reference's own noise); with both phases
* on, every switch of its reference is closed, so that no node of it floats at the
* operating point (with the clock low VR and the detector's nodes had no DC path, and the
* operating point did not converge). The first core's
* supply and enable are a pulse that is low at DC, so at the operating point of .op, .ac and
* .noise it is off and draws nothing; the sequencer plays no part and is left out.

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
vcore vdda_c 0 pwl(0 0 1.13u 0 1.135u {vdd})
xcore_c vdda_c 0 ck1 ck2 vdda_c vbn_c ok_c tc1 tc2 tc3 tc4 cc1 cc2 cc3 cc4 vcm_c core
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
xcore_h vdd 0 vdd vdd en_h vbn_h ok_h th1 th2 th3 th4 ch1 ch2 ch3 ch4 vcm_h core
vth1 th1 tq1 0

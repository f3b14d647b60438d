# Design failures

Each failure met while building Tunella: what was seen, its cause and the fix. Figures
are from the runs named with them; "tt" is the typical corner (tt, 1.2 V, 27 C).

## Reference (ref_scbeta)

- **The reference did not start (VBN_REF at 12 mV).** Cause: the mirror's internal node was
  named apart from the port VBN_REF, so the port floated while the loop ran unseen. Fix: one
  net, VBN_REF, for the M3/M4 gates and the port.
- **BIAS_OK rose at once on a fast power-up, before the reference ran.** Cause: the start-up
  node X began at 0 V with everything else, which reads as "running"; the switched-capacitor
  pull-up lifts it only at the first phase 2. Fix: 40 fF MIM from X to VDDA, so X rises
  with VDDA and the reference is kicked at once; BIAS_OK now rises 0.4 to 0.7 us after EN.
- **At ss 0 C the loop current fell to 44 nA (8 % of I_PTAT) after the first kick and took
  5 us to recover, unseen by the detector.** Cause: the loop sense (W/L 1/10 of M3 against a
  4 nA pull-up) placed the threshold at 1 %, and a strong injection device overshot. Fix:
  sense device 0.15/10 (threshold about 5 %), injection device 0.15/4.

- **BIAS_OK stayed high with the clock stopped or the reference lost (review of the first cut,
  RV-1).** Cause: X's only pull-up was the clocked pump through an NMOS pass device, which
  stops with the clock and cannot lift X above VDDA - Vtn. Fix: PMOS pump switches (X reaches
  VDDA), a 7.5 fF X-to-VDDA capacitor (X rises about a sixth of the way each period), and a
  second detector, Y, for the clock: a PMOS copy of M1 pulls Y up, a capacitor emptied to VSS
  each period pulls it down, so a stopped clock lets Y rise. READY then fell 0.6 us after a
  clock stop and 1.3 us after VBN_REF was forced to VSS (tt, schematic).
- **With Y's pull-up copying vbp directly, BIAS_OK rose again 17 us into a stopped clock at ff
  70 C.** Cause: the loop current decays with the clock stopped, and Y's pull-up with it, until
  leakage holds Y low. Fix: a two-phase sample and hold of vbp (PMOS switches on n1 then n2):
  a clock stopped in any state freezes the held gate, so the pull-up keeps its last value.
- **Y took 4.8 to 5.9 us to flag a clock stopped with CK1 high at ff 70 C**, against 5 us.
  Cause: the 0.15/1 NMOS switch to VSS leaks about 3 nA there (the kit's lv NMOS leaks 1 to 4 nA
  at VGS = 0 at ff 70 C whatever its size), against a 5 nA pull-up. Fix: that switch as two in
  series, a 1/1 pull-up device (about I_PTAT/50) and 21 fF and 33 fF on Y and its switched
  node: 2.8 us in the same case.
- **On the extracted core BIAS_OK toggled every clock period (Y above oky's threshold).**
  Cause: the sample and hold's 7.5 fF and 26 fF nodes took charge from the layout: the held
  gate sat 34 mV below vbp (9 mV above in the schematic), a 3.4 times larger pull-up; the worst
  coupling was 1.1 fF from the X pump's node tx, which swings 1 V, onto the sampling node.
  Fix: both hold capacitors 8 x 8 um (about 100 fF each), and their tracks moved beside the
  quiet bias lines vbp and vbpt: the held gate within 0.2 mV of vbp and Y at 0.15 V mean,
  0.20 V peak (extracted core, tt).
- **fc fell from 99.6 to 96.4 kHz at tt once the mirrors were cascoded (RV-4).** Cause: the bias
  copy's drain at 0.62 V against M3's 0.40 V had added 3 to 5 % of copy error, more at ff than at
  ss; the wide 40/1 cascode over each stack removes it. Fix: Cs halves 29.2 to 29.6 um.
- **The supply bench on the extracted core stopped with 'timestep too small' at node inp at
  1.647 us**, while okx flipped. Cause: the Schmitt trigger's feedback devices st5 and st6 at
  0.3/0.13 um closed a loop fast enough to make the flip a stiff step. Fix: st5 and st6 at
  0.3/0.5 um (schematic and core.tcl): the supply bench ran through at tt (idd 4.908 uA,
  t_ready 34.5 us); clockstop at tt then read 1.325 us from the clock stop to READY low
  (tail 93.2 %), 1.275 us from the forced loss (52.8 %) and 35.5 us from the restart to READY.
- **With EN tied high and the supply ramped, BIAS_OK read 'good' before the reference ran
  (review of the signed-off macro, RV-10).** benches/ramp.sp at commit bba32be (the design of
  3fa2119; VDD 0 to the corner's supply in 50 us, clock swing following VDD, seq_wake in
  d_cosim; `signoff sim signoff/tunella.toml ramp`): at fast_hot BIAS_OK sat at VDDA from before
  VDDA = 0.3 V (11.7 us; tail 1 at 0.2 nA), RST_INT was released at 35.03 us and READY rose at
  43.03 us, while the tails settled within 1 % only at 52.5 us: ready_margin_us -9.47 (row
  ramp_ready_after_bias fails). At tt BIAS_OK rose three times, last at 24.41 us (VDDA 0.583 V,
  tail 1 still at 0: the loop starts at about 0.66 V), READY 57.03 us against 52.0 us (+5.03
  us); at slow_cold twice, last at 30.0 us (0.642 V), READY 62.53 us against 52.0 us (+10.53
  us). The other rows held at all three (RST_INT at VDDA and READY at VSS from VDDA = 0.3 V,
  READY once), but only because seq_wake's d_cosim view keeps its reset state at any supply
  and the 48-cycle count outlasted the ramp; a shorter count or a slower ramp lets READY rise
  with the bias unsettled. Cause: X and Y near 0.05 V at low VDDA read 'good' (each detector's
  'bad' needs a current or a clock that is not there yet), and nothing in BIAS_OK looks at
  VDDA.
  Fix (commit 1b80f51): a third detector, Z, whose 'good' needs current: a copy of M1 (mz
  2/1, about 22 nA) pulls Z up through msp (0.15/2, its gate on VBN_REF, so that it passes the
  copy only once VDDA > VBN_REF + VSG + VDS,sat) against 7.5 fF emptied to VSS each period (9 nA
  at VDDA/2); mh bypasses msp while BIAS_OK is high (hysteresis); BIAS_OK = okx AND oky AND Z.
  With no loop current Z stays at VSS at any VDDA. Ramp bench, extracted core (signoff sim
  ramp): BIAS_OK's last rise at VDDA 0.803 V (33.71 us, tt), 0.688 V (26.53 us, fast_hot),
  0.940 V (43.71 us, slow_cold; 0.14 V under the corner's supply); READY at 66.53 / 59.53 /
  76.53 us against the tails' 52.0 / 52.5 / 52.0 us: ready_margin_us 14.53 / 7.03 / 24.53,
  rst_low_v_max 0, ready_high_v_max 3.1e-5 / 1.9e-4 / 3.0e-5 V, READY once. BIAS_OK still
  rises 2 to 4 times while the loop starts (X, Y and Z each settling), which only restarts the
  synchroniser. clockstop at tt after the fix: READY low 1.137 us after the clock stops (1.352
  before), 1.300 us after the forced loss (1.304), recovery margin 23.53 us (23.03); wakeup
  at tt 34.40 us (33.40 in the CI run of e99642d: Z's hold capacitor charges in about 1 us),
  powerup_glitches 0. The drawn core: DRC 0 errors, LVS match (`signoff run signoff/core.toml
  --only drc,lvs`), 116 instances in build/core_ext.spice; the start-up row iref_ratio
  1.0000160 / 1.0000200 / 1.0000762 at tt / slow_cold / fast_hot (`--only spec`, 624 s at one
  core); its planted faults still caught, 2 of 2 (`--only faults`, 1601 s at one core).
  Figures of the ramp bench from its 82 us record (feee428), the same as from 95 us.
  Open: with the count shortened to 16 us, READY would come about 16 us earlier, before the
  tails settle at fast_hot (7.03 us of margin here), unless BIAS_OK waits for about 0.94 V
  there, which at slow_cold would leave no margin under 1.08 V.
  It did (N2 = 32: -8.47 us at fast_hot); N2 = 56 holds the ramp rows (Sequencer, below).
- **Detector Z sat in the middle of the supply and cost about 0.5 uA of active current.** The
  supply bench at tt after the merge of branches ramp and seq read idd_macro_ua 5.1221 (4.4475
  before detector Z; `signoff sim signoff/tunella.toml supply --corner tt`, commit 74ec648). The
  macro deck run by hand with Z saved (the same netlist): Z between 0.733 and 0.811 V after
  READY, BIAS_OK high. Cause: mz 2/1 copies M1 at a 24th of the loop current, about 11 nA (not
  the 22 nA of the first estimate), less than the switched sink cz f V(Z) (18 nA at 1.2 V), so Z
  settled where the two meet, in the conducting range of the NAND3 and of BIAS_OK's inverter
  (na5 on against na6's stack); the charge that cz takes each period also dropped Z by 30 %
  (czh 3.5 x 3.5 um). First trial: czh 10 x 3.5 um (dip about 12 %): idd_macro_ua 4.9658. Second:
  mz 6/1 would not draw in its slot of the P row (DRC and LVS failed). Fix: mz 2/0.3 (about
  three times the current) and czh 10 x 3.5 um: Z between 1.105 and 1.196 V after READY and the
  macro's mean current over 32.5 to 37.5 us 4.542 uA against 5.005 uA (the same hand run);
  DRC 0, LVS match.
- **On a 1 ms ramp READY rose 95 us before the tails were within 1 % of their final values
  (make ramp-slow, commit feee428: tt, d_cosim, record to 1.02 ms, 519 s of ngspice).** BIAS_OK
  rose once, at 638.2 us (VDDA 0.760 V); RST_INT stayed at VDDA and READY at VSS until then
  (rst_low_v_max 0, ready_high_v_max 4.3e-5 V, READY once at 671.0 us, VDDA 0.80 V); the tails
  came within 1 % of their values at the record's end only at 766 us (VDDA 0.92 V):
  ready_margin_us -94.97. Cause: the tails follow VDDA by about 1 % per 0.1 V (tail 1 275.0 nA
  at 0.785 V, 279.4 nA at 1.003 V, 281.7 nA at 1.196 V; the bench holds the tail lines at 2/3
  of VDDA), so on a slow ramp no BIAS_OK threshold under the lowest supply, 1.08 V, can wait
  for them. State: open; it needs less supply dependence in the bias (or a count long against
  the ramp), not a later BIAS_OK.
- **With seq_wake's routed netlist at transistor level, RST_INT sat near half of VDDA from
  VDDA = 0.3 to 0.45 V at slow_cold (rst_low_v_max 0.2987 V against 0.1).** The ramp bench's
  deck as benches/ramp_long.tcl writes it for make ramp-routed (slow_cold, the extracted core,
  record 82 us, the run's options with trtol 1; ngspice alone took 2266 s with other runs on the
  machine): RST_INT at 0.22 to 0.23 V while VDDA rose from 0.39 to 0.45 V (the header turns on
  then and lifts VDDA from 0.07 to 0.45 V in about 3 us), at VDDA from 0.454 V on; BIAS_OK
  likewise between 0.1 and 0.23 V there (0.013 V above half of VDDA at 21.27 us, VDDA 0.453 V),
  then low until its rise at 43.72 us (VDDA 0.940 V); RST_INT released at 68.51 us, READY at
  76.51 us and once, ready_high_v_max 0.026 V, ready_margin_us 24.51 (the d_cosim bench at the
  same corner: 0, 3.0e-5 V, 24.53 us). Cause: at ss 0 C, VDDA under 0.45 V is deep under the
  threshold voltages, and the subthreshold gates (the flops' outputs, BIAS_OK's inverter) cannot
  hold their nodes against the coupling of the rising supply. Harmless in use (nothing runs
  below 0.45 V, and the flops are in reset again from 0.454 V until BIAS_OK), but the row
  ramp_rst_held, judged from 0.3 V, would fail with the real flops. State: open. The first two
  runs stopped on 'timestep too small' at node xdut.xenbuf.net1, at 33.0 us with
  tran_options.spice's reltol 1e-3 and at 43.7 us (as BIAS_OK rose) with the run's reltol 1e-4;
  trtol 1 (ngspice's default 7) ran through, so ramp_long.tcl sets it for the routed view.
- **The power-down device pd2 (NMOS, VBN_REF to VSS, gated by an inverter on VDDA) could never
  act (RV-11)**: VDDA is clamped to VSS while EN is low, so its gate driver had no supply. Fix:
  pd2 and its inverter dropped from ref_scbeta (schematic and core.tcl).

## Bias distribution (bias_dist)

- **Tail currents took over 40 us to settle at ss 0 C.** Cause: the tail line's filter
  resistor was a PMOS in triode with its gate at VSS; at the tail line's 0.6 V its VSG is
  near threshold at ss 0 C and its resistance runs to many megaohms. Fix: a 250 kohm rhigh
  resistor (tails within 1 % at 22 us in the tt wakeup run); that resistor went in turn
  (see the NaN below): the line is now filtered by the diode's own 1/gm and the MIM.
- **A PMOS-diode VCM generator gave 0.58 V at ss 0 C**, above the 0.54 V that gm_cell allows
  there. Fix: an NMOS diode 2 x (0.15/10) fed with 0.1 uA: 0.45 / 0.51 / 0.40 V at tt / ss 0 C
  / ff 70 C.

- **The input common-mode window was VCM -110 / +77 mV, and VCM a 1.1 to 1.25 Mohm pin (RV-9).**
  Failing case, the noise bench's CM runs on the extracted core of commit 3fa2119 (v 4/10 into
  the 3 x (0.3/10) NMOS diode, gm_cell unchanged; `signoff sim signoff/tunella.toml noise`,
  held bias, .ac with the input CM moved in 20 mV steps to +-240 mV): cm_window_mv 203.5 / 76.95
  / 110.3 at tt / slow_cold / fast_hot (down side 203.5 / over 240 / 110.3 mV, up side over 240 /
  76.95 / over 240 mV); VCM 0.4592 / 0.5114 / 0.4146 V; vcm_rout_kohm 1152 / 1101 / 1246,
  vcm_load_na_10mv 8.54 / 8.98 / 7.96 (the slow_cold and fast_hot runs swept the load to
  +-500 nA, tt to +-100 nA). Cause: above VCM the tail source runs out of VSD (VDDA - VCM -
  VSG of the pair: 0.182 V at slow_cold, where the NMOS diode puts VCM highest while the PMOS
  VSG and the low supply leave least room; H0 -0.2 dB at +77 mV, the tail's current); below
  VCM the pair's own VSD (its VSG, 0.240 V at fast_hot, less the shift) runs out, which no VCM
  level changes: fc -2 % at -110 mV at fast_hot (gm1's output conductance damps node 1). VCM
  was a diode in moderate inversion at 0.11 uA, hence its resistance.
  Fix (bias_dist, drawn in layout/core.tcl): VCM from a follower at the loads' need. v 4/10
  feeds vr 0.7/1 on vs 0.25/17 (both diodes; vs, W/L 1/68 in moderate inversion, tracks the
  NMOS cascode's VGS over the corners); vf 0.7/1 follows vg onto VCM with its current set by vk,
  a copy of vs (0.12 uA more: the held noise bench's operating point at tt, 23.079 against
  22.959 uA). VCM 0.4133 / 0.4627 / 0.3678 V: about 0.16 V over the cascodes'
  VGS (0.306 / 0.203 V at slow_cold / fast_hot in the review's headroom figures), the loads'
  VDS, and about 0.23 V of VSD left to the tails at slow_cold. After it, in `signoff sim` runs of the same
  noise bench: cm_window_mv 203 / 122.6 / 108.4 (tt / slow_cold / fast_hot; slow_cold's is its
  up side, the tail; fast_hot's its down side, the pair, which the VCM level cannot move),
  vcm_rout_kohm 269.5 / 254.5 / 285.2, vcm_load_na_10mv 32.3 / 33.8 / 31.0; stability pm_deg
  58.9 / 60.9 / 55.9; corner fc 99.954 / 96.880 / 103.605 kHz; hd3 48.03 / 46.51 / 50.31 dBc;
  dr_db 44.15 / 44.86 / 43.22; wakeup at slow_cold 34.40 us; pdown 0.0247 / 13.46 nA at
  slow_cold / fast_hot, its operating point converged; model fc_error_pct 0.181 at tt;
  core.toml's startup iref_ratio 1.000011 / 1.000045 at slow_cold / fast_hot. Three trials on the way (each a `signoff sim` run):
  1. vs and vk 0.25/15, the MIM cv moved to vg (the layout kept its line): cm_window_mv 202.7 /
     131.5 / 107.9, VCM 0.4013 / 0.4525 / 0.3533 V; but pm_deg fell to 54.0 / 56.8 / 49.8 (60.2 /
     62.0 / 57.4 before).
  2. vs and vk 0.25/17, VCM 15 mV higher (0.4627 V at slow_cold, 0.3678 at fast_hot), cv still on
     vg: pm_deg 53.9 / 56.7 / 49.8, unchanged. With VCM an ideal source (the fast_hot stability
     deck by hand) the same loop gave 60.6 deg: it was VCM's impedance, not its level. Cause: the
     output common mode reaches VCM through the cascodes' and the CMFB reference devices' gate
     capacitance, and the follower's 0.29 Mohm alone does not hold VCM at the loop's crossover
     (0.77 MHz). Fix: cv back on VCM (the layout's right-hand Metal2 line cut at the logic: vg
     above, VCM below): 58.9 / 60.9 / 55.9 deg.
  3. The window's fast_hot side stays the pair's: 108.4 mV; widening it needs a larger VSG of the
     pair at ff 70 C (a smaller W/L, which moves fc and the pair's slope factor, RV-8), left open.

- **The follower VCM generator put the active supply current over the 4.5 uA aim at tt.** Failing
  case: v 4/10, vs and vk 0.25/17 (0.11 uA in each branch) on the extracted core of 2b6730d:
  `signoff sim signoff/tunella.toml supply --corner tt` idd_ua 4.5650 (idd_macro_ua 4.5563). Fix
  (bias_dist, drawn in layout/core.tcl): both branches at half current with VCM's level kept: v
  2/10 (the tail's W/L over 5), vs and vk 0.25/34 (the same current density, so vs's VGS stays),
  vr and vf unchanged (both at half current, their VGS fall alike). vs no longer fits the logic's
  N row: it lies above the logic's MIMs under the prow, its source on the prow's p-tap ring, its
  line down in Metal4 right of the MIMs; DRC and LVS clean (`signoff run signoff/core.toml --only
  drc,lvs`). After it, on the extracted core of 76374e1, each a `signoff sim signoff/tunella.toml`
  run: supply at tt idd_ua 4.4563 (idd_macro_ua 4.4475), 0.109 uA less; noise cm_window_mv 202.9 /
  129.3 / 108.5 (tt / slow_cold / fast_hot; before, the note above: 203 / 122.6 / 108.4), VCM
  0.4102 / 0.4547 / 0.3706 V (0.4133 / 0.4627 / 0.3678), vcm_rout_kohm 468.8 / 443.7 / 491.3
  (269.5 / 254.5 / 285.2), vcm_load_na_10mv 18.09 / 18.84 / 17.59 (32.3 / 33.8 / 31.0); stability
  pm_deg 59.38 / 61.30 / 56.41 (58.9 / 60.9 / 55.9), its least the node-1 loop at fast_hot. The
  MIM cv on VCM keeps the CM loops' margin although the follower's resistance nearly doubled.
  slow_cold's window grew (VCM 8 mV lower leaves the tail more VSD); fast_hot's stays the pair's.

- **Power-down switches that could never act (RV-11).** pd2 (a PMOS from the tail line vbpt to
  VDDA, gated by EN_A) and pd3 (an NMOS from VCM to VSS, gated by enb from the inverter ien1,
  ien2 on VDDA) sat on VDDA, which the header clamps to VSS while EN is low: neither could ever
  turn on. Fix: pd2, pd3 and the inverter dropped from bias_dist and layout/core.tcl (ien1b,
  ien2b, pd2b and pd3 in its rows); EN_A drives no device in bias_dist now (the port stays for
  the interface). DRC and LVS clean (`signoff run signoff/core.toml --only drc,lvs`).

## Transconductor (gm_cell)

- **CM loop phase margin 23 deg for one cell, 8 deg for three on node 1.** Cause: the
  integrating capacitors float, so the output nodes carry only parasitic common-mode
  capacitance and the CM crossover sat above the load-gate pole; three cells triple the CM gm
  on node 1. Fix: 150 fF MIM from each output to the load-gate line (CM Miller feedback):
  60 deg for node 1 in the tt stability run.
- **Single long-L NMOS loads limited the three-cell gain to 45 dB.** Cause: this kit's NMOS
  output conductance is about 0.45 I per volt almost regardless of L. Fix: cascoded loads,
  cascode gates on VCM.
- **A deep weak-inversion pair (W/L 10 to 20) gave 39 to 41 dB at ff 70 C and left
  saturation at +-50 mV.** Cause: with output and input at the same common mode the pair's
  VSD equals its VSG, 0.19 V at ff. Fix: W/L 3.2 in a two-device stack (8/2 + 16/1).
- **A self-cascoded NMOS cascode left saturation at ff with -50 mV and put a 2 MHz pole in
  the CM loop.** Fix: a single-device cascode gated by VCM.
- **Pair source half 5/1 gave 358 nV/sqrt(Hz) at 1 kHz.** Cause: the source half carries
  4/5 of the flicker. Fix: 8/2.
- **A voltage break at the load gates read a false 9 to 28 deg.** Cause: the break drops
  the Miller capacitors' feedback and the load-gate capacitance. Fix: break the loop as a
  current at the CMFB output (gm_cell brings it out as CMO, the load gates as CMG).

## Filter centring

- **fc was 92.7 kHz at tt with Cs = 2.37 pF from the formula.** Cause: the pair works in
  moderate inversion, where its gm/I gives an effective slope factor of 1.43 against 1.25 for
  M2 in weak inversion, and the VR sawtooth takes about 3 % off the switched-capacitor
  current. Fix: Cs = 2.56 pF (two 29.2 um halves): 99.5 kHz in the tt corner run.

## Sequencer (seq_wake)

- **Idle current of the gate-level sequencer is 171.5 nA at ff 1.32 V 70 C**, against a
  planned 60 nA (design review DR-3). Cause: one sg13g2_dfrbpq_1 held in reset leaks 12.4 nA
  there, not 3 to 4 nA; the whole macro read 184 nA in the fast_hot pdown run of the first cut.
  Fix (RV-3): seq_wake moved behind the header (its state is reset whenever EN is low), with
  only the EN buffer, the header's inverter, the clock AND and READY's isolation AND left on
  VDD: 12.7 nA in the fast_hot pdown run (schematic core).
- **Trapezoidal integration miscounted the flops silently** (RST_INT after 51 cycles, READY
  after 62). Cause: the flops' internal nodes ring. Fix: gear.
- **In the d_cosim view RST_INT was low at t = 0**, while the gate view starts in reset.
  Fix: the output source holds RST_INT high for the first 2 ns.
- **The power-down operating point did not converge at slow_cold (ss, 1.08 V, 0 C)** once
  seq_wake sat behind the header (RV-3): gmin and source stepping failed ("trouble with node
  inp") and ngspice fell back to a transient operating point, which the bench fails. Cause:
  with the header off and leakage at 0 C nearly nil, every node of the switched domain (VDDA,
  the flops' latches, VCM) floated. rshunt 1e12, more iterations, a nodeset of VDDA and gmin
  1e-15 did not help. Fix: a 0.3/0.5 NMOS clamp from VDDA to VSS, gated by enb (on while EN is
  low, off whenever the header is on): the operating point converged by itself, 0.024 nA at
  slow_cold and 13.47 nA at fast_hot (12.65 nA before), by hand from that CI run's pdown decks.
- **The stock power grid failed at 30 % utilisation (PDN-0185)** in the OpenROAD flow. Cause:
  the platform's TopMetal1/2 straps, 13.6 um in and 40 um apart, need a core of 53.6 um each
  way; 30 % gave 48 um. Fix: CORE_UTILIZATION = 20 (59 um core, 94.33 um die).
- **`make drc` after `make finish` reran the whole flow.** Cause: with SYNTH_NETLIST_FILES the
  synthesis preamble exits before writing 1_1_yosys_canonicalize.rtlil, so each new make finds
  it missing. Fix: one make, `make finish drc` (about 1 min 40 s instead of 3 min 18 s).
- **check_setup stopped the flow's timing: two input ports without set_input_delay** (en and
  bias_ok had only a set_max_delay). Fix: set_input_delay 0 beside the 10 ns
  -ignore_clock_latency bound and set_false_path -hold.
- **The flow's KLayout deck reported 15 markers on a clean block**: all are chip-level density
  and coverage rules. Fix: counted apart as density_markers, outside violations.
- **The supply deck on the routed netlist ran past signoff's 30 min at tt** (9 more driven
  cells: clock tree, port buffers, a hold delay cell; about 25 % more deck time). Fix:
  minutes = 60 for that bench (it was cut at 30 min in the CI run of e1c8ba8); 32 min 47 s
  with other runs on the machine gave 5.02 uA.
- **With EN and BIAS_OK both high from power-up no reset is ever applied to seq_wake**: on the
  gate netlist the outputs stay unknown until BIAS_OK first falls (the RTL's `if (run)` hides
  it by taking an unknown run as 0). In the macro seq_wake is powered with VDDA only once EN
  is up and BIAS_OK starts low with the core (the wakeup bench's RST_INT is high from
  power-up, powerup_glitches 0), so the reset is applied; the reset test judges that scenario
  from BIAS_OK's first fall and prints when the outputs became known.
- **With the clock stop (clk_en into a three-input clock AND) the supply bench's logic run
  stopped on 'timestep too small' at 5.24 us at tt** (node xseq._09_, mid-count): the routed
  netlist had changed (the falling-edge flop and its clock inverter), and this deck's stops
  follow the netlist's round-off (Benches and simulation, the fifth attempt at the CI budget).
  Trials of that run's deck alone at tt: a 1 fF capacitor on every node (cshunt 1e-15) ran
  through (8.93 nA, 260 s), a 5 ns step limit ran through (8.77 nA, 276 s). Fix: the step
  limit, which adds nothing to the circuit (benches/supply_logic.sp).
- **The supply bench then refused the clock input's part, -0.9 fA**: with seq_wake's clock
  stopped in the window, vdrv's current less the unloaded copy's is round-off of either sign.
  Fix: supply_total takes that part as zero within 1 pA (meas/lib/figures.tcl, tcltest
  figures-9.4); a part below -1 pA, and the macro's and the logic's parts at or below zero,
  still fail.
- **With N2 = 32 READY rose before the tails settled on the supply ramp (row
  ramp_ready_after_bias).** benches/ramp.sp (EN tied high, VDD from 0 in 50 us, seq_wake in
  d_cosim; `signoff sim signoff/tunella.toml ramp` on the merge of branch ramp, 460137e):
  ready_margin_us -1.47 at tt and -8.47 at fast_hot; the synchroniser released at about
  34.5 / 28.0 us, READY 16 us later, and the tails settled within 1 % only at 52.0 / 52.5 us,
  just after the ramp ends. Cause: on the ramp the tails follow VDDA (about 1 % per 0.1 V), so
  any count that ends before the ramp does fails, whatever the settling from a steady supply
  (the wakeup bench's 9 to 12 us). Fix: N2 = 56 (READY 28 us after the release; N1 stays 16;
  the counter takes six bits, one flop more); the wake-up aim of 20 us (architecture's table)
  is given up for the ramp rows (with N2 = 32 the wakeup bench read 18.402 us at slow_cold,
  ready_margin_us 3.03, `signoff sim` on 637d3d6): READY near 30.5 us after EN at tt, within
  the 60 us of the specification. Ramp bench on commit 1cce2aa (`signoff sim ... ramp` at each corner): READY at
  56.03 / 62.53 / 72.53 us against the tails' 52.5 / 52.0 / 52.0 us, ready_margin_us 3.53 /
  10.53 / 20.53 at fast_hot / tt / slow_cold; BIAS_OK last up at VDDA 0.700 / 0.808 / 0.945 V;
  rst_low_v_max 0, ready_high_v_max 1.9e-4 / 3.1e-5 / 3.0e-5 V, READY once: the four ramp rows
  met. The routed seq_wake: 50 cells, 884 um2 of cells, die 97.89 um (44, 775 um2, 93.33 um
  with N2 = 32), 0 violations, worst slack 0.151 ns (`signoff sim ... seq_flow`).
- **With N2 = 56 the supply bench's logic run stopped on 'timestep too small' at 11.0 us at tt**
  (node xdrv.net3, the clock gate copy's NAND stack; 5 ns step limit), on the new routed
  netlist (50 cells). Trials of that run's deck alone at tt: a 4 ns limit stopped at 2.01 us
  (xdrv.net3), 2.5 ns at 17.0 us (xseq.net3); 1 fF on every node (cshunt 1e-15) with the 5 ns
  limit ran through in 8.4 min (idd_logic_ua 0.009732, READY 30.513 us). Fix: cshunt 1e-15 in
  benches/supply_logic.sp (1 fF against the cells' own femtofarads; with N2 = 32 the same
  trial read 8.93 nA against the step limit's 8.77). The bench then refused the parts: READY
  at 30.513 us in the logic's run against 31.533 us in the macro's (supply_total allows 0.125
  us). Cause: since detector Z (the merge of branch ramp) the macro's BIAS_OK rises about 1 us
  later at tt, so its synchroniser releases one edge later (3.51 us) than the logic run's
  stand-in BIAS_OK at 1.63 us let it; the same held with N2 = 32. Fix: the stand-in BIAS_OK
  at 2.63 us. With it (and cshunt) `signoff sim signoff/tunella.toml supply --corner tt`
  stopped again in the logic run, at 27.0 us on node clk (the macro's part ran: idd_macro_ua
  5.1792, READY 31.533 us, VDDA 1.19618 V). Fix: trtol 1 in the logic run (ngspice's default is
  7; make ramp-routed needed it for the same cells): `signoff sim signoff/tunella.toml supply
  --corner tt` ran through (commit 74ec648 with it: idd_logic_ua 0.0097319, READY 31.534 us in
  both runs).
- **Icarus traps in the reset test**: the kit's Verilog models fail with -gspecify ("sorry:
  ifnone with an edge-sensitive path"), so they run without it; `until` is a SystemVerilog
  keyword; a `case` on a string fails in vvp ("%cmp/u operand width mismatch"), `if`/`else`
  works. `sta::max_fanout_violation_count` crashes a bare OpenROAD session (signal 11);
  `report_check_types -violators` serves.

## Model

- **The model's fc came out 0.61 to 0.66 % low at every corner, Q 0.706 against 0.713.**
  Cause: the cells' gm lags 0.29 to 0.32 deg at 100 kHz (inner nodes), which raises Q; the
  tail current was ruled out (the macro's matches the core-alone figure to 0.004 %). Fix: fp,
  one pole of excess phase in gm_va, from the same AC point: 0.185 / 0.200 / 0.198 % (model
  bench by hand at tt / slow_cold / fast_hot).
- **The first linearity record stopped after its ten runs**: the transistors' figure was read
  from signoff sim's summary and the pattern took the trailing comma of "hd3_dbc=48.017," into
  the number. Fix: summary_figure (meas/lib/runs.tcl), with a test.

## Benches and simulation

- **A whole-macro deck took 2 min 50 s to 3 min 50 s (58,000 time points).** Cause: with
  any XSPICE 'A' device ngspice lowers trtol from 7 to 1 for the whole circuit; 24 separate
  M2 instances added more. Fix: `set xtrtol=7` in the decks' start-up file, and M2 as one
  instance with m = 24 (the kit scales its mismatch by 1/sqrt(m W L), the 24 units' sum):
  33,856 points and 2 min 13 s for the tt corner run.
- **The noise deck lost its sequencer after the transient** ("This VVP simulation has
  already run and can not be reused"): d_cosim serves one analysis only. Fix: noise and
  stability settle the reference core alone (benches/held.spice), which needs no sequencer.
- **The analyses after the settling transient had nothing saved.** Cause: the transient's
  save list stays in force. Fix: `delete all` before them.
- **The stability transient stopped at its first time point.** Cause: the 1 GH / 1 F loop
  breaks in a transient. Fix: 1 nH / 1 fF during the transient, altered to 1 GH / 1 F
  before the .op and .ac runs.
- **The supply bench (gate-level sequencer, 65 us) stopped on 'timestep too small' at
  5.7, 8.5 and 18.5 us as its options changed.** Cause: a Newton step at a clock edge met NaN
  in a MOS model (ngspice's debug output showed NaN first on the nodes that follow VCM; the
  node ngspice blamed was the clock gate's inner node); chgtol = 1e-15 (from the sequencer's
  own tests) and a 1 Tohm shunt on every node each moved the failure later without removing
  it. Fix: tighter steps in that deck (maxord 2, 10 ns step limit, abstol 10 fA, vntol
  0.1 uV, the shunt), which then ran through (4.55 uA); chgtol = 1e-15 is in every deck.
- **The spur bench at slow_cold stopped on 'timestep too small' at 33.3 us** in the first
  whole CI run (the same NaN). Trials of that deck to 40 us: abstol 10 fA with vntol 0.1 uV,
  a 1 Tohm shunt on every node, or 2 ns clock edges each ran through; itl4 = 50 did not.
  The first two also ran the whole 100 us. abstol and vntol cost 65 % more time points on a
  corner deck, the shunt none (56,213 against 56,094). With the shunt in every deck the next
  whole CI run stopped instead in wakeup and stability at slow_cold (29.3 and 17.8 us): the
  shunt only moved the NaN.
- **First suspect: the kit's rhigh resistor (model r3_cmc) on the tail line.** The
  stability deck at slow_cold stopped at 17.76 us (in 33 s); with that resistor replaced by
  an ideal 250 kohm it ran through, and ngspice had printed r3_cmc's 'voltage is greater
  than specified by vmax' warnings for it. Every kit resistor (rsil, rppd, rhigh) is r3_cmc;
  with its body on VDDA, or a PMOS in its place, the held copy's operating point did not
  converge. The resistor went: the line is filtered by the alpha diode's 1/gm (about
  100 kohm) with the 4 pF MIM and the tails' gate capacitance. But the wakeup deck at
  slow_cold then stopped at 1.91 us, so that was not the whole cause.
- **The cause found: the start-up switched capacitor (2 fF) in ref_scbeta.** The time
  points before each stop showed the fastest nodes to be tx and X: the 2 fF capacitor
  moved through 0.3/0.13 switches in picoseconds, at the clock edge where the runs stopped
  (17.74 to 17.76 us in the stability deck; 1.90 to 1.91 us in the wakeup deck, where the
  Schmitt trigger then flipped). Nearly any change moved these stops (a 0.37 ns shift of EN,
  another option), so the stops are rare events of a stiff step, not a wrong circuit. Fix:
  start-up switches 0.15/1 (tens of kilohms, about 0.1 ns); the two decks that stopped at
  17.76 and 33.26 us ran through with only that change. The shunt came out of [spice]
  options again (the supply deck keeps its own options).
- **Mismatch sample 14 of the corner bench stopped on 'timestep too small' at 11.3 us.**
  Fix: chgtol = 1e-15 in [spice] options; the same sample then ran through.
- **The stability bench read -180 deg (T(0) < 0) at tt and ss once its sweep started at
  0.1 Hz.** Cause: while one loop was measured the other cells' loops were broken too, so
  node 1's common mode floated and the outer path output -> gm3 -> node 1 -> gm2 -> output
  set the sign at DC. Fix: every loop not under test stays closed (1 nH, 1 fF), but the
  siblings on node 1 of a cell measured alone; least PM 57.5 deg (fast_hot).
- **VCM was 0.555 V at ss 0 C** in the stability run's operating point, above the 0.54 V
  that gm_cell allows there (the VCM diode 2 x (0.15/10) carried more current in the circuit
  than in its block test), leaving the tails 0.14 V. Fix: a 3 x (0.3/10) diode near its zero-temperature-coefficient point:
  0.45 / 0.49 / 0.41 V in the block test at tt / ss 0 C / ff 70 C.
- **The tail ripple read 22 % peak to peak.** Cause: a few-ns current spike at each clock
  edge (VDDA dips as a Cs half is connected), which carries no charge to speak of. Fix:
  tail_ripple_pct is now the clock tone's peak to peak over the mean (0.03 % at tt); the raw
  peak to peak is still printed as tail_pp_pct.

- **The noise bench gave DR = -22.8 dB and VCM = 0.34 V at slow_cold once its held copy was
  the whole core.** Cause: with its clock inputs low, the held core's VR and detector nodes had
  no DC path and the operating point fell back to a transient one. Fix: both clock inputs high
  as DC (every switch of the held reference closed): 44.8 dB, VCM 0.510 V.
- **The startup bench took 16 minutes at tt with three core copies (under load), 340 s alone
  with two.** Fix: the start from zero current runs on the fast copy after its own settling
  (two copies), and the deck sets reltol 1e-3: 182 s, iref_ratio 1.0000170 against 1.0000108.
- **The clockstop bench's post failed (a shell syntax error)**: the vector name i(vt1) in the
  post's command line. Fix: vt1#branch.
- **The clockstop bench stopped at slow_cold with "time reversal ... in Icarus Shim VPI"
  ("XSPICE time is behind vtime").** Cause: d_cosim's output delay (300 ps) was shorter than
  the analog step, so the digital side ran ahead of a step that ngspice then cut back. Fix: the
  d_cosim delay is 20 ns, at least the benches' largest step, so that a step is never cut
  behind an event (the gates' own delay is about 0.3 ns; 20 ns is 4 % of the 500 ns clock
  period), and the reset source holds RST_INT high for the first 25 ns. With that change clockstop
  ran through at slow_cold (1.359 us from the clock stop to READY low, 1.311 us from the forced
  loss, margin 23.5 us; `signoff sim ... clockstop --corner slow_cold`) and tests/seq passed.
- **The whole CI ran far over its 30 minutes once every bench simulated the extracted core with
  the RV-1 detectors** (after 45 min the corner samples, hd3, noise and wakeup were done, the
  rest not). Cause: each clock edge took about 80 time points with reltol 1e-4 and chgtol 1e-15
  (357 points a clock period), so a corner deck took about 500 s of one thread; the corner deck
  runs 47 times in CI (3 corners, 20 samples, tempco, and the fault runs). First fix: reltol
  1e-3 and the default chgtol for every bench (161 s, fc 99873.75 against 99871.23 Hz at tt);
  but in the CI run that followed mismatch samples 3 and 11 of the corner deck stopped on
  'timestep too small' at 1.6 us, the pdown deck's operating point failed at slow_cold and the
  supply deck stopped at 1.14 us at tt (node inp). Fix: the run's options stay reltol 1e-4 and
  chgtol 1e-15, and the corner deck alone sets reltol 1e-3: the three corners and the 20
  samples ran through their first 15 us (by hand, from that CI run's decks), and the tt deck
  took 198 s alone with fc 99872.24 Hz.
- **The project's CI run of 8a7ffea failed after 3445 s: SIGNOFF FAIL on tunella.toml's spec**
  (faults 3 of 3 caught). Only the tail of its output was shown, which holds no error line,
  so the failing item is not known. First suspect: a command bench's time-out (model had
  15 min and took 287 to 296 s in the CI run of e1c8ba8, where it started after most decks
  had ended; started while every core is busy, its corner deck takes two to four times
  longer). Fix: the command benches' time-outs are about three times their loaded wall time
  (model and tempco 45 min, seq_flow 30). The likelier cause came out of the next two runs.
- **The CI run of 1817dcd stopped the clockstop deck at tt ('Timestep too small; time =
  46.3161 us, cause unrecorded')**, 1.3 us after the clock stop, as the Y detector's output
  and BIAS_OK's NAND switched; the same deck had run through by signoff sim an hour before.
  The two runs had simulated different netlists of one layout: Magic wrote the core's 496
  capacitors in another order, with their nets in another order and one value different in
  its seventh digit (53.16147 against 53.16149 fF). Fix, first part: layout/extract.tcl writes
  the capacitors canonically (values to six digits, nets and capacitors sorted), so that every
  extraction of one layout gives the same netlist (four in a row, byte for byte). The CI run of
  that (0ee0613) then stopped corner sample 12 at 1.598 us, also 'cause unrecorded': the
  failure is not the extraction's but the decks'. The project's run of 8a7ffea likely met the
  same: its spur figures differed from the CI run here of e1c8ba8 (208.51 against 213.93 dBc at
  fast_hot) with no change to the deck, so its extraction differed too.
- **Cause: the first Newton step across a detector's regenerative edge.** Every stop read
  (samples 1, 4, 11 and 12, clockstop) came as okx (the X detector's Schmitt output) or oky
  started to move, after the time step had grown to 14 or 15 ns (2.6 ns with a 5 ns step
  limit); once that step failed, every smaller one failed too, down to 1e-20 s. Counted on
  the corner deck's first 2.2 us (the reference's start, where the X detector switches) over
  the 23 decks of a CI run with the supply moved by k x 1e-9 (each k another round-off): with
  reltol 1e-3 (the deck's own) 2 stops in 138 runs (sample 12 unmoved among them); reltol
  3e-4: 5 in 230; reltol 1e-4: 1 in 152; trtol 1: 2 in 138; a 5 ns step limit: 1 in 230;
  trap: 3 in 139; 2/1 PMOS gate capacitors on okx and oky: 1 in 111; 2.4 um MIM squares
  (about 10 fF): 1 in 231; ideal 20 fF capacitors from okx and oky to VSS: none in 563. (Moving the input tones'
  amplitude instead moved nothing in the core: sample 12 stopped in all ten such runs.)
  Fix: cko and cky, 2.6 x 6 um MIMs (about 25 fF) from okx and oky to VSS, the last two of
  the logic block's MIM row (layout/core.tcl; DRC and LVS clean, the core's area unchanged):
  none in 345 such runs on the extracted core with them. The detectors' edges take some ns,
  against their 1.3 us response.
- **The CI ran about 77 min (e1c8ba8) and 57 min (8a7ffea) against the plan's 30** (third
  attempt at RV-7, after reltol 1e-3 for every bench and then for the corner deck alone).
  Fix: hd3, spur, wakeup, clockstop, noise and stability set reltol 1e-3 as the corner deck
  does (chgtol stays 1e-15); the spur bench's window is 20 us (40 clock periods) of a 70 us
  record; the supply bench averages 10 us from 2 us after READY over a 50 us record. Run at
  tt by signoff sim, seven runs at once, with the tt figures of the CI run of e1c8ba8 beside:
  hd3 48.017 dBc (48.02) in 205 s, spur 203.07 dBc (213.9, numerical noise) in 212 s, wakeup
  33.401 us (33.40) in 208 s, clockstop 1.3407 / 1.2946 / 23.034 us (1.345 / 1.295 / 23.03)
  in 183 s, DR 44.139 dB (44.14) in 127 s, PM 60.162 deg (60.2) in 129 s, supply 5.0196 uA
  (5.02 by hand over the 20 us from 10 us after READY) in 1246 s. The first 15 us of hd3,
  spur, wakeup and clockstop at slow_cold and fast_hot and of the spur's five samples, and
  noise and stability whole at both, ran through by hand (their figures not read).
- **The CI of 45aaa6a and 92f2257 still took 47 and 44 min** (fourth attempt at RV-7). The
  supply deck started at 1119 s, when its row came up, and ran 1246 s to the end of the spec
  check; about 30 corner decks took 280 to 310 s each with 16 runs on 8 cores. ngspice's own
  account of the tt corner deck (reltol 1e-3, chgtol 1e-15, 20 ns step limit; five other runs
  on the machine, as for the trials below, up to eight in all): 187 s,
  35,579 time points, 167,636 Newton iterations, 166 s of it loading the devices; a clock
  edge took about 30 points. Tried on that deck: chgtol 1e-14, 141 s with a 10 ns step limit
  (25,922 points, fc 99874.16 against 99872.07 Hz); trap, 119 s (fc 99868.95 Hz) but 3 stops
  in 460 starts (the first 2.2 us of the 23 decks of that CI run, supply moved by k x 1e-9),
  all at 1.60 us; chgtol 1e-14 with the 20 ns limit stopped at 1.60 us at tt ('cause
  unrecorded', as okx starts to rise), and ran through with seq_wake's clock input tied low
  or with the 10 ns limit. Fix: benches/tran_options.spice (reltol 1e-3, chgtol 1e-14) for the
  eight decks that simulate the clocked reference, each with a step limit of 10 ns (spur keeps
  its 2 ns): 230 starts of the corner decks and 150 of hd3, spur (tt and its 5 samples),
  wakeup and clockstop at tt ran through. By signoff sim at tt, up to 13 runs on the machine:
  hd3 48.016 dBc, spur 200.61 dBc and 117.67 dBc (mismatch worst), wakeup 33.401 us,
  clockstop 1.3517 / 1.3044 / 23.034 us, DR 44.139 dB, PM 60.162 deg; startup (core.toml)
  1.000016. The CI run of that commit (fbbdf88) passed with SIGNOFF PASS on
  both configurations in 2259 s: corner decks 171 to 215 s, the supply deck (started at 721 s)
  ran 1279 s and ended the check at 2003 s; in the run of 9d59468 (same design and decks, 2224
  s) the check's other runs had ended by 1368 s, the supply deck ran 1260 s from 715 s. The supply deck was left as it was: with reltol 1e-3, 3e-4 or 2e-4, chgtol 1e-14
  or 1e-13, trap, gmin 1e-11, first-order gear, a 5 or 20 ns step limit, inp tied to VCM by a
  V source or a 1 uV input, it stopped between 1.14 and 2.24 us ('trouble with node inp', at
  a clock edge while VCM was still at 0.03 V); `option reltol=1e-3` after a `stop` at 4 us
  did not reach the running analysis (its option listing still read 1e-4); without its own
  options it took 1120 s against 1188 s (5.0217 and 5.0221 uA). Its cost is the routed logic
  as transistors: 53,161 points and 240,433 iterations for 50 us, 4.9 ms an iteration against
  the corner deck's 1 ms. Looking for the trigger (reltol 1e-3, first 3 us): seq_wake powered
  from the always-on supply instead of VDDA ran through (a diagnostic only: seq_wake must sit
  behind the header, RV-3); with it on VDDA the deck still stopped with its clock input tied
  low, with the clock gate's input tied low, with RST_INT driven ideally, with the tie cell
  replaced by a resistor, with four times the VDDA decoupling or the header's width, with an
  RC filter in seq_wake's supply (1.16 to 1.63 us), and with EN high from the start (13 ns). With its
  own options kept and chgtol 1e-14 or reltol 2e-4 added, it stopped at 2.24 and 3.24 us.
  Split, with the flip-flops alone on the always-on supply it stopped at 2.24 us, with every
  other cell there at 1.63 us: no single cell is the trigger.
- **The supply deck still held the CI over 30 min** (fifth attempt at RV-7). Looking for the
  trigger again (first 1.3 to 6 us of the deck at tt, reltol 1e-3 and chgtol 1e-14): it stopped
  at 1.14 us without the core and the filter too, and with every cell of seq_wake removed but one
  flip-flop; with seq_wake removed it ran through. With a preloaded hook on the kit's PSP model
  (its OSDI eval, checking each result for NaN; scratch only, not in the project) the first NaN
  of a stopped run came from a device whose Newton iterate had its drain at -37 MV and its gate
  at -2 kV, at a clock edge: ngspice limits no step of these devices in a transient (its node
  damping acts on operating points only), and a step that runs away gives NaN, after which
  every smaller step does too. Such stops follow the kit's cells at transistor level, not one
  cell or node: seq_wake's routed netlist alone on an ideal supply, its clock through a copy of
  the clock gate, stopped in its first 10 us in every one of 8 starts at reltol 1e-3 (the
  shunt alone, chgtol 1e-15 or 1e-14; supply moved by k x 1e-9); at reltol 1e-4 with this deck's options 5 of 8 stopped (7.5 to 26 us) and
  3 ran the 41.5 us through (0.53546 to 0.53548 uA); with gmin 1e-11 as well 3 had stopped by
  10 us when the trial was cut; with a smooth (tanh) clock all 8 stopped by 4.3 us; with the
  shunt alone (no abstol, vntol or maxord) 8 of 8 ran 12 us but the unmoved start stopped at
  20.5 us. A given netlist and deck stop or run through the same way every time; another
  round-off can change that. The whole-macro deck at
  tt (50 us, by hand from the CI run's deck of 52bd5d1, alone) took 1120 s: 53,161 points and
  17,967 rejected, 1021 s of 1119 s loading the devices; 5.0221 uA over its window. The current
  settles within 1 us of READY: read from that run's record, each 1 us from there to 15 us
  averaged 5.0183 to 5.0213 uA.
  Fix: the supply bench measures the current in two parts side by side (benches/supply.tcl): the
  macro with seq_wake in d_cosim, with the corner deck's options (benches/supply_macro.sp; a
  scratch copy took 48 s alone at tt), and seq_wake's routed netlist alone at transistor level
  on its own metered supply with this deck's options (benches/supply_logic.sp: the macro's clock
  through a copy of the clock gate, whose own current an unloaded copy takes off, EN, and
  BIAS_OK 0.5 us after EN; a scratch copy took 355 s alone at tt), each averaged over the 5 us
  (10 clock periods) from 1 us after its READY (the plan's window is the 20 us from 10 us
  after READY; the current is flat from 1 us after READY, above); the two READY times must
  agree within a quarter period. By signoff sim at tt: 4.4912 +
  0.52946 + 0.0060 (clock input) = 5.0267 uA in 392 s. The whole-macro deck stays as
  benches/supply_full.sp, which make supply-full runs after the bench: with the decks of
  e99642d, alone at tt, 25.5 min in all, idd_full_ua 5.02205 uA over the same window (5.02214
  over the old one), READY at 34.513 us (34.534 us in the macro's run, d_cosim's 20 ns output
  delay), and the two parts' sum 0.093 % above it (the logic's run is at VDD, 3.3 mV above
  VDDA). The CI run of e99642d passed (SIGNOFF PASS on both configurations) in 1622 s against
  2202 s for the commit before: the supply bench ran 554 s from 718 s (its macro run 81 s), and
  the spec check's last runs (clockstop) ended it at 1369 s; every other figure was that of the
  run before. The logic's run, as the whole-macro deck before it, runs through the same way
  every time, but a change to seq_wake or the flow can make it stop as the moved starts above
  did; the row then fails.

- **pdown's operating point at VDD ran at 0.5 V (a lost control vector).** The deck with the
  inputs at three levels (`signoff sim signoff/tunella.toml pdown --corner fast_hot`, first
  version) took VDD's level with `let vddv = v(vdd)` after the first `op` and used it in `alter`
  after the second: each `op` makes a new plot, so vddv was gone ('no such vector vddv') and
  the third operating point ran with the inputs still at 0.5 V. Fix: the level goes into a
  shell variable (`set vddval = "$&vddv"`), which outlives the plot; the run then printed all
  three operating points (13.181 nA each) and the transient's three segments.
- **seq_reset-2.6 failed on a checkout, not on a bug.** After the merge of branch seq its case
  tests/cases/seq_wake_badcell.v was older than rtl/seq_wake.sv, and seq_reset.tcl refuses a
  netlist older than the RTL before it compiles it, so the test's expected 'iverilog failed'
  never came (`tclsh tests/all.tcl`, 262 of 263). Fix: the test runs a copy made at the time
  of the run.

## Measurements

- The case generator's ASCII writer built its lines inside `expr`, which dropped the tabs
  and newlines. Fix: build the lines with plain `if`.
- The truncated-header case was cut inside "No. Variables:" instead of at "Variables:".
  Fix: search for the line that starts with it.
- The first corner cases put READY at 1 us, so READY plus settle fell after the window's
  start and the (correct) window rule failed them. Fix: READY at 0.8 us.
- One wake-up case settled 3 % of a band from a clock-period edge. Fix: another time
  constant, with a wide margin.

- **Schematic pictures lost their comment texts**: without X, xschem's SVG export fits the
  view to wires and symbols only. Fix: `xschem print svg FILE W H x1 y1 x2 y2` with the area
  taken from the file's wires, symbols and texts. ImageMagick's own SVG renderer then left
  most of the drawing out (xschem's per-layer CSS classes) and could not read the font. Fix:
  each class written into the elements as an inline style, the light colour scheme, and
  `-font DejaVu-Sans`.
- **A command bench printed stray figures**: signoff reads every `name=value` line of a
  command's output as a figure. Fix: seq_bench's check lines carry no '='.
- **seq_bench failed a correct run at the end of an episode**: READY's isolation follows EN
  at once, so a "READY stays high until the episode ends" window that reached the end saw
  READY fall. Fix: the window stops 100 ns short of the end.
- **Under the seq_short_count fault the event checks said "no event"** although the events
  were in the record: they first required READY to have risen correctly. Fix: events are
  found from EN, BIAS_OK and CLK alone, and each passes only if its own release and the next
  one check clean.
- **Two runs of one bench emptied each other's folder**: `signoff sim` writes into
  build/signoff/NAME.sim.BENCH, shared by every run of that bench under a configuration of
  the same file name. Fix: the plots' driver passes its own `--out` for each run.
- **A driver killed mid-run left an empty log**: Tcl's stdout to a file is fully buffered.
  Fix: `fconfigure stdout -buffering line`.

- **The log checks of the tempco and seq_bench command benches never matched an error line**:
  `(Error|ERROR|Fatal)\b` (in Tcl's regular expressions \b is a backspace). Only the exit status
  and the time-step messages guarded their runs. Fix: both benches use meas/lib/runs.tcl
  (flatten_deck for the deck, log_errors for the log, as the model bench does) instead of
  their own copies; their CI logs of e1c8ba8 hold no line that log_errors flags, and both
  benches ran again by hand with the same figures (tempco 78.283 ppm/C, seq_bench 0 failures).

## Layout and extraction (core)

- **Simulated on signoff's own extraction, a core transient ran 8 times slower than on the
  schematic** (15 us at tt: 112 s against 14 s). Cause: Magic extracts every finger as a device
  (368 against 92) with 387 parasitic capacitors. Magic's own merge (ext2spice merge
  conservative or aggressive) cut them to 108 but gave 0.186 uA tails against 0.274 uA in
  transient, though its operating point matched. Fix: layout/extract.tcl extracts unmerged and
  merges exact parallel devices itself (m = N, mean junction areas); signoff matches that
  netlist to the schematic (extracted = ...). Against the unmerged extraction at tt over 10 to
  15 us: tail current 0.2723 against 0.2715 uA, in 18.6 s against 70.4 s.
- **The planted start-up fault broke DRC (Metal3 area)**: a track with one connection was
  0.3 x 0.3 um. Fix: every track at least 0.6 um long.

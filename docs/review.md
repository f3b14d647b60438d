# Review table

One row for each finding of the design review of the plan (DR-1 to DR-9), with what covers it
in this project and its status. Status words: **covered** (the bench, test or run named
exists and was run, figure given), **partly** (some of the cover is built, the rest is on
signoff/pending), **open** (nothing built yet; on signoff/pending). Figures name the run
that made them (see the README's results table for the whole run).

| finding | what covers it | status |
|---|---|---|
| DR-1 Cp as a thin-oxide cap leaks the reference current away | Cp and Cs are cap_cmim (ref_scbeta); the tail-line cap is a MIM to VDDA (bias_dist); no MOS capacitor in the design. The startup bench prints i_m2_over_isc (M2's current over Cs f dV) at every corner; the corner rows run at every corner. | covered: the corner rows on the extracted core (the CI run of fbbdf88 (README, Results)) |
| DR-2 an output load up to 1 pF moves fc by -11 % | Every bench loads each output with 0.1 pF (benches/macro.spice, benches/noise.sp, benches/stability.sp); Cd2 is drawn less that load and the cells' parasitics (spice/biquad.spice). The datasheet's curve fc against load (docs/fc_load.png, on the model: -10.9 % at 1 pF per side); its operating conditions give 0.1 pF per output as the maximum, at which the corner-frequency rows are met. | covered |
| DR-3 power-down and supply benches could not see the always-on logic | pdown and supply simulate seq_wake as the synthesised netlist on the kit's cells; seq_wake is clocked by a plain sg13g2_and2_1 (CK1.EN); pdown takes an operating point with EN low and fails if ngspice fell back to a transient one (meas/opcheck.tcl, tcltest opcheck-1.*), then 20 us of transient; the header is driven from EN by one always-on inverter. The flow (flow/seq_flow.tcl) places fill cells only, no decaps; pdown simulates its routed netlist (build/seq_wake_routed.spice) in the whole macro; the supply bench (benches/supply.tcl) simulates it alone at transistor level from the macro's clock (through a copy of the clock gate, whose own current an unloaded copy takes off), EN and a stand-in BIAS_OK, and adds its supply current and its clock input's to the macro's with seq_wake in d_cosim; make supply-full runs the whole macro with the routed netlist in one transient beside it (docs/failures.md). | covered: pdown 13.5 nA at fast_hot; supply 5.027 uA at tt, of which seq_wake 0.529 uA and its clock input 0.006 uA (the CI run of e99642d (README, Results)); the whole-macro transient 5.022 uA (make supply-full, docs/failures.md) |
| DR-4 node 1's three CMFB loops measured one at a time are meaningless | The stability bench breaks each CMFB line as a current (gm_cell brings out CMO and CMG; biquad_core exposes them) and runs five loops: node 1 whole (cells 1, 3, 4 together), node 2 (cell 2), and cells 1, 3, 4 each with the other two open; meas/pm.tcl prints -180 for T(0) <= 1 or T(0) < 0, phase unwrapped from DC (tcltest pm-*). The planted fault cmfb_polarity (gm_cell's CMFB sense and reference inputs swapped) fails cmfb_stability. | covered: least PM 57.4 deg (fast_hot); the fault caught (the CI run of fbbdf88 (README, Results)) |
| DR-5 floating C double-counted | biquad draws Cd1 = 2 x 0.86 pF and Cd2 = 2 x 2.02 pF floating (C1 = 2 Cd1 + 0.83 pF, C2 = 2 Cd2 + 0.42 pF of cells and load); the corner rows check the result. The datasheet's area table (docs/datasheet.md). | covered |
| DR-6 mismatch budget too small against the kit | Sizes from the budget: M1 48 um2 (K array 1 + 24 units), M3/M4 and the bias copy 4 x (4/10) stacks, 160 um2 at gm/I ~10; tails 10/10 (100 um2, W 10 um). The row corner_frequency_mismatch runs 20 fixed-seed samples at tt (3 sigma). | covered by the row: 97.32 to 102.09 kHz at 3 sigma on the extracted core (the CI run of fbbdf88 (README, Results)) |
| DR-7 the sequencer had terminal power-up states, READY ignored the bias | rtl/seq_wake.sv: reset = !EN or !BIAS_OK (BIAS_OK isolated by an AND with EN), two-flop synchroniser, counter cleared while the synchroniser is low, N1 = 16, N2 = 56 (48 and 64 until the review of the signed-off macro; N2 is set by the supply-ramp rows, RV-10), BIAS_OK falling resets, its clock stopped half a period after READY (clk_en, the always-on AND3) and restarted by any reset; hand tests in tests/seq (both views). seq_reset (Icarus: EN low, and power-up with EN high from all-X flops, on the RTL and the gate netlist), seq_bench (seq_wake in d_cosim around the model filter: the counts, the output settled at READY, EN dropped mid-count, BIAS_OK lost, the clock stopped) and the fault seq_short_count; the clockstop bench on transistors. | covered (the CI run of fbbdf88 (README, Results)) |
| DR-8 two faults could not register; interpolated fc failed far from 100 kHz | meas/corner.tcl fits H0, f0, Q to the four tone gains and reports the exact -3 dB point; tcltest cases at 89 kHz (between tones), 74 kHz and Q = 1.2 recover fc within 10 ppm (corner-1.*). The five planted faults patch a copy (the drawn core's schematic and core.tcl alike). | covered: every fault caught (the CI run of fbbdf88 (README, Results)) |
| DR-9 CI time did not close | Whole-macro decks end at READY + settling + the window, 94 us or less (corner and hd3 94, spur 64, wakeup 62, supply's two runs 37.5; they were 100, 70, 100 and 41.5 before READY came at 28 us after the release); tempco runs its three corners side by side; the corner, hd3, spur, wakeup and clockstop decks, the noise and stability settling runs, the startup deck and the supply bench's macro run take reltol 1e-3 and chgtol 1e-14 with a 10 ns step limit (benches/tran_options.spice; docs/failures.md); the supply bench runs the macro and seq_wake's routed netlist side by side, the latter alone at reltol 1e-4 (6 min at tt), in place of a whole-macro transient with the routed netlist (19 to 21 min, make supply-full). The CI run of e99642d took 1622 s. With the extracted core the corner deck still takes longer than 2 min: 141 s at tt with other runs on the machine (ngspice's account before the last change: 166 s of 187 s loading the devices), 168 to 205 s in that CI run (signoff/pending, deck-time). | partly |

## Review of the first cut (RV-1 to RV-7)

One row for each finding of the review of the first cut (CI run of 94dbeab), with what
repairs it and the run that shows it. Figures: the CI run of e99642d (README of that commit),
whose figures but the active supply current are those of the CI run of fbbdf88 too; rows RV-1,
RV-3 and RV-5 give the CI run of 94bfc9f (README, Results), where this issue's changes moved
their figures.

| finding | what repairs and covers it | status |
|---|---|---|
| RV-1 (serious) loss of the reference invisible while EN is high | ref_scbeta: X's pump through PMOS switches (X reaches VDDA) with a 7.5 fF capacitor to VDDA, so X rises when the loop current falls; a second detector Y for the clock (a PMOS copy of M1, its gate a two-phase sample and hold of vbp, pulls Y up; a capacitor emptied each period pulls it down), BIAS_OK = okx AND oky (AND Z since RV-10) (docs/failures.md, Reference), okx and oky each loaded by a 25 fF MIM (cko, cky) so that the simulator's steps across their edges do not fail (docs/failures.md, Benches and simulation); the clockstop bench (benches/clockstop.sp, meas/clockstop.tcl with tcltest cases) stops the clock at 41 us, restarts it at 71 us, forces VBN_REF to VSS from 108 to 110 us (45 / 75 / 115 / 117 us with N2 = 64); project rows ready_low_clock_stop, ready_low_reference_loss (<= 5 us) and ready_after_recovery (margin >= 0) at every corner. | covered: READY low 1.205 / 1.291 / 1.232 us after the clock stop (tail at 94.6 / 93.1 / 94.6 % of settled) and 1.301 / 1.331 / 1.295 us after the forced loss (51.7 / 50.1 / 52.5 %) at tt / slow_cold / fast_hot; READY rose again 17.5 us or more after the tail settled within 1 % (ready_margin_us), in the CI run of 94bfc9f (README, Results), with the events at 41 / 71 / 108 / 110 us (N2 = 56) |
| RV-2 (serious) the start-up row could not tell a working start-up branch from none | benches/startup.sp adds a start from the zero-current state with VDDA up (loop held off, then released); iref_ratio is the ratio furthest from 1; a current not up within the wake-up budget prints no ratio (a failure). Planted fault startup_branch_open (the injector's drain open, schematic and core.tcl) against reference_startup in core.toml. | covered: iref_ratio 1.0000164 / 1.0000156 / 1.0000634 at tt / slow_cold / fast_hot in core.toml (the CI run of fbbdf88 (README, Results)); the fault startup_branch_open was caught (at tt and slow_cold the reference did not start from zero current within the wake-up budget). At fast_hot the loop started without its branch (iref_ratio 1.0000003 in the fault run of this session, signoff run signoff/core.toml --only faults): leakage at 70 C starts it there, so the branch is needed at tt and slow_cold only |
| RV-3 power-down margin | seq_wake behind the header (spice/tunella.spice: tunella_sup); always on: the EN buffer, the header's inverter, the clock AND and READY's isolation AND; the wakeup bench prints t_rst_high_us and powerup_glitches (project row clean_powerup, max 0). | covered: power-down 13.20 nA at fast_hot with seq_wake's routed netlist and the inputs at the worst of 0 V, 0.5 V and VDD (target 50 nA; 184.3 nA in the first cut); RST_INT high 8.1 / 11.4 / 6.2 ns after EN (tt / slow_cold / fast_hot) and powerup_glitches 0 at every corner, in the CI run of 94bfc9f (README, Results). A VDDA clamp (docs/failures.md) made the power-down operating point converge at slow_cold |
| RV-4 fc's supply sensitivity | cascoded NMOS stacks (M3/M4 and the bias copy, 40/1 cascodes) in ref_scbeta and bias_dist; the tails follow their drains in the benches. Target +-5 % on the extracted core. | covered: fc 99.87 / 96.60 / 103.51 kHz on the extracted core (-3.28 / +3.64 % about tt), within +-5 %, in the CI run of fbbdf88 (README, Results) |
| RV-5 VCM margin and size comments | the noise bench prints vcm_op_v at its operating point; the comments of gm_cell and bias_dist name no figure that a run does not give. | covered: VCM 0.410 / 0.455 / 0.371 V at tt / slow_cold / fast_hot against the 0.55 V bound (95 mV of margin at slow_cold), from the VCM follower of RV-9, in the CI run of 94bfc9f (README, Results) |
| RV-6 charge injection shown only with identical halves | the spur bench prints reset_step_mv (differential) and reset_step_cm_mv (common mode) at the release of RST_INT, for the nominal run and for each of the 5 fixed-seed mismatch samples of clock_spur_mismatch. | covered: release step 6.2e-9 mV differential and 0.014 mV common mode with identical halves (tt); 0.0021 to 0.301 mV differential and 0.012 to 0.016 mV common mode over the 5 mismatch samples, in the CI run of fbbdf88 (README, Results) |
| RV-7 CI time | benches/tempco.tcl runs its three corner simulations side by side (three processes, one thread each); make test runs core.toml and tunella.toml side by side; the spur record is 70 us; the decks that simulate the clocked reference take reltol 1e-3 and chgtol 1e-14; the supply bench measures the macro (with seq_wake in d_cosim) and seq_wake's routed netlist alone, side by side (five attempts, docs/failures.md). | covered: the CI run of e99642d took 1622 s (27 min; 52bd5d1 2202 s, fbbdf88 2259 s, 45aaa6a 2831 s, e1c8ba8 about 77 min): the spec check's runs ended by 1369 s, the supply bench ran 554 s from 718 s |

## Review of the signed-off macro (RV-8 to RV-18)

One row for each finding of the review of the signed-off macro (design 024b872) and of the
review of the plan for the work after the specification, with what repairs it and the run
that shows it. Figures: the CI run of 94bfc9f (README, Results) unless a row names another run.

| finding | what repairs and covers it | status |
|---|---|---|
| RV-8 (serious) fc drifts 78 ppm/C: the reference's slope factor does not track the pair's | nothing yet: the reference's inversion level, the slope-factor bench and tempco at every corner belong to the issue that draws the filter | open (the next issue); tempco 82.3 ppm/C at tt in this run (row fc_tempco, 150 ppm/C) |
| RV-9 (serious) input CM window about VCM -100 / +55 mV; VCM a high-impedance pin | the noise bench moves the input CM in 20 mV steps to +-240 mV (.ac on the held bias) and runs a .dc current into VCM; meas/noise.tcl prints cm_window_mv, vcm_rout_kohm, vcm_load_na_10mv (tcltest); project row input_cm_window (>= 100 mV, every corner); VCM from a follower at the loads' need (bias_dist: v, vr, vs, vf, vk), drawn in core.tcl; the datasheet states the window and VCM's load | covered: cm_window_mv 202.9 / 129.3 / 108.7 at tt / slow_cold / fast_hot (203.5 / 77.0 / 110.3 mV before, docs/failures.md), VCM 0.410 / 0.455 / 0.371 V, its output resistance 468 / 444 / 489 kohm (about 1.1 Mohm before) and 17.7 nA or more for a 10 mV shift; the datasheet's Input common mode and VCM. The supply current it adds was halved in a second attempt (docs/failures.md) |
| RV-10 (serious) with EN tied high BIAS_OK read 'good' at 0.38 V | detector Z in ref_scbeta (a copy of the loop current that passes only once VDDA > VBN_REF + VSG + VDS,sat), BIAS_OK = okx AND oky AND Z; benches/ramp.sp (EN tied to VDD, VDD from 0 in 50 us, seq_wake in d_cosim), meas/ramp.tcl (tcltest), rows ramp_rst_held, ramp_ready_held, ramp_ready_once, ramp_ready_after_bias at every corner; N2 = 56 so that READY comes after the tails have settled on that ramp (N2 = 32 failed it, docs/failures.md); make ramp-routed (routed seq_wake as transistors, slow_cold) and make ramp-slow (1 ms) recorded in docs/failures.md | covered in CI: the four ramp rows met at every corner (READY 10.53 / 20.53 / 3.03 us after the tails at tt / slow_cold / fast_hot, RST_INT and READY held, READY once; BIAS_OK last up at VDDA 0.808 / 0.945 / 0.688 V). Open (signoff/pending): make ramp-routed shows RST_INT at half of VDDA for VDDA 0.3 to 0.45 V with the real flops (0.299 V against 0.1), and make ramp-slow READY 95 us before the tails settle on a 1 ms ramp (both with N2 = 64) |
| RV-11 power-down switches that cannot act; power-down only with the inputs at 0 V | pd2, pd3 and their inverters dropped (bias_dist, ref_scbeta, core.tcl); pdown runs the inputs at 0 V, 0.5 V and VDD in one deck (three checked operating points, one transient in three segments), ipd_na the worst, iin_na the input pins' own current; the datasheet says what may be driven while EN is low | covered: ipd_na 0.466 / 0.0269 / 13.20 nA at tt / slow_cold / fast_hot, the worst of the three levels, which agree within 5 pA; the input pins' own current at most 3.67 / 2.08 / 5.72 nA (at VDD); every operating point converged by itself |
| RV-12 the alpha row is not centred | nothing yet | open (the next issue) |
| RV-13 duplicate instance names in the extraction | layout/extract.tcl numbers every instance once, the MIMs in the MOS devices' numbering | covered: build/core_ext.spice of the CI run of 94bfc9f, 113 instances, every X name once |
| RV-14 (serious) once the filter is drawn a circuit fault would patch the schematic | nothing yet (the filter is not drawn) | open (the next issue) |
| RV-15 (serious) a ramp bench that cannot fit CI or cannot see the flops | the 50 us ramp with the d_cosim view in CI at every corner, judged from VDDA = 0.3 V (the deck says what the view cannot show); the routed-netlist ramp at slow_cold and the 1 ms ramp are make targets, run once | covered: ramp in CI, 108 s for its three runs; make ramp-routed 2266 s and make ramp-slow 519 s, run once each (docs/failures.md) |
| RV-16 (serious) CI and area budgets spent | records end at READY + settling + the window (corner and hd3 94 us, spur 64, wakeup 62, supply 37.5; noise and stability settle the core over 35 us, not 50), the CM window inside the noise bench, power-down levels in one deck, the long ramps as make targets, a cost table in the README (meas/runcost.tcl) and make test's CPU time from bash's time; the area levers belong to the macro's layout | partly: CI 1510 s wall, 155.6 core-minutes of CPU (aim 150); 1397 s and 140.0 core-minutes in the CI run of 11c11d1; the cost table in the README; the area is the issue that draws the macro's |
| RV-17 (serious) the macro's LVS would name the wrong sequencer netlist and merge two supplies | nothing yet (the macro is not drawn) | open (the issue that draws the macro) |
| RV-18 (serious) a spur record on the extracted macro would measure the mismatch draw | nothing yet (the macro is not drawn) | open (the issue that draws the macro) |

# Review table

One row for each finding of the design review of the plan (DR-1 to DR-9), with what covers it
in this project and its status. Status words: **covered** (the bench, test or run named
exists and was run, figure given), **partly** (some of the cover is built, the rest is on
signoff/pending), **open** (nothing built yet; on signoff/pending). Figures name the run
that made them (see the README's results table for the whole run).

| finding | what covers it | status |
|---|---|---|
| DR-1 Cp as a thin-oxide cap leaks the reference current away | Cp and Cs are cap_cmim (ref_scbeta); the tail-line cap is a MIM to VDDA (bias_dist); no MOS capacitor in the design. The startup bench prints i_m2_over_isc (M2's current over Cs f dV) at every corner; the corner rows run at every corner. | covered: the corner rows on the extracted core (the CI run of fbbdf88 (README, Results)) |
| DR-2 an output load up to 1 pF moves fc by -11 % | Every bench loads each output with 0.1 pF (benches/macro.spice, benches/noise.sp, benches/stability.sp); Cd2 is drawn less that load and the cells' parasitics (spice/biquad.spice). The datasheet's curve fc against load (docs/fc_load.png, on the model: -10.9 % at 1 pF per side). | covered |
| DR-3 power-down and supply benches could not see the always-on logic | pdown and supply simulate seq_wake as the synthesised netlist on the kit's cells; seq_wake is clocked by a plain sg13g2_and2_1 (CK1.EN); pdown takes an operating point with EN low and fails if ngspice fell back to a transient one (meas/opcheck.tcl, tcltest opcheck-1.*), then 20 us of transient; the header is driven from EN by one always-on inverter. The flow (flow/seq_flow.tcl) places fill cells only, no decaps; pdown simulates its routed netlist (build/seq_wake_routed.spice) in the whole macro; the supply bench (benches/supply.tcl) simulates it alone at transistor level from the macro's clock (through a copy of the clock gate, whose own current an unloaded copy takes off), EN and a stand-in BIAS_OK, and adds its supply current and its clock input's to the macro's with seq_wake in d_cosim; make supply-full runs the whole macro with the routed netlist in one transient beside it (docs/failures.md). | covered: pdown 13.5 nA at fast_hot; supply 5.027 uA at tt, of which seq_wake 0.529 uA and its clock input 0.006 uA (the CI run of e99642d (README, Results)); the whole-macro transient 5.022 uA (make supply-full, docs/failures.md) |
| DR-4 node 1's three CMFB loops measured one at a time are meaningless | The stability bench breaks each CMFB line as a current (gm_cell brings out CMO and CMG; biquad_core exposes them) and runs five loops: node 1 whole (cells 1, 3, 4 together), node 2 (cell 2), and cells 1, 3, 4 each with the other two open; meas/pm.tcl prints -180 for T(0) <= 1 or T(0) < 0, phase unwrapped from DC (tcltest pm-*). The planted fault cmfb_polarity (gm_cell's CMFB sense and reference inputs swapped) fails cmfb_stability. | covered: least PM 57.4 deg (fast_hot); the fault caught (the CI run of fbbdf88 (README, Results)) |
| DR-5 floating C double-counted | biquad draws Cd1 = 2 x 0.86 pF and Cd2 = 2 x 2.02 pF floating (C1 = 2 Cd1 + 0.83 pF, C2 = 2 Cd2 + 0.42 pF of cells and load); the corner rows check the result. The datasheet's area table (docs/datasheet.md). | covered |
| DR-6 mismatch budget too small against the kit | Sizes from the budget: M1 48 um2 (K array 1 + 24 units), M3/M4 and the bias copy 4 x (4/10) stacks, 160 um2 at gm/I ~10; tails 10/10 (100 um2, W 10 um). The row corner_frequency_mismatch runs 20 fixed-seed samples at tt (3 sigma). | covered by the row: 97.32 to 102.09 kHz at 3 sigma on the extracted core (the CI run of fbbdf88 (README, Results)) |
| DR-7 the sequencer had terminal power-up states, READY ignored the bias | rtl/seq_wake.sv: reset = !EN or !BIAS_OK (BIAS_OK isolated by an AND with EN), two-flop synchroniser, counter cleared while the synchroniser is low, N1 = 48, N2 = 64, BIAS_OK falling resets; hand tests in tests/seq (both views). seq_reset (Icarus: EN low, and power-up with EN high from all-X flops, on the RTL and the gate netlist), seq_bench (seq_wake in d_cosim around the model filter: the counts, the output settled at READY, EN dropped mid-count, BIAS_OK lost, the clock stopped) and the fault seq_short_count; the clockstop bench on transistors. | covered (the CI run of fbbdf88 (README, Results)) |
| DR-8 two faults could not register; interpolated fc failed far from 100 kHz | meas/corner.tcl fits H0, f0, Q to the four tone gains and reports the exact -3 dB point; tcltest cases at 89 kHz (between tones), 74 kHz and Q = 1.2 recover fc within 10 ppm (corner-1.*). The five planted faults patch a copy (the drawn core's schematic and core.tcl alike). | covered: every fault caught (the CI run of fbbdf88 (README, Results)) |
| DR-9 CI time did not close | Whole-macro decks simulate 100 us or less (spur 70, supply's macro run 41.5); tempco runs its three corners side by side; the corner, hd3, spur, wakeup and clockstop decks, the noise and stability settling runs, the startup deck and the supply bench's macro run take reltol 1e-3 and chgtol 1e-14 with a 10 ns step limit (benches/tran_options.spice; docs/failures.md); the supply bench runs the macro and seq_wake's routed netlist side by side, the latter alone at reltol 1e-4 (6 min at tt), in place of a whole-macro transient with the routed netlist (19 to 21 min, make supply-full). The CI run of e99642d took 1622 s. With the extracted core the corner deck still takes longer than 2 min: 141 s at tt with other runs on the machine (ngspice's account before the last change: 166 s of 187 s loading the devices), 168 to 205 s in that CI run (signoff/pending, deck-time). | partly |

## Review of the first cut (RV-1 to RV-7)

One row for each finding of the review of the first cut (CI run of 94dbeab), with what
repairs it and the run that shows it. Figures: the CI run of e99642d (README, Results), whose
figures but the active supply current are those of the CI run of fbbdf88 too.

| finding | what repairs and covers it | status |
|---|---|---|
| RV-1 (serious) loss of the reference invisible while EN is high | ref_scbeta: X's pump through PMOS switches (X reaches VDDA) with a 7.5 fF capacitor to VDDA, so X rises when the loop current falls; a second detector Y for the clock (a PMOS copy of M1, its gate a two-phase sample and hold of vbp, pulls Y up; a capacitor emptied each period pulls it down), BIAS_OK = okx AND oky (docs/failures.md, Reference), okx and oky each loaded by a 25 fF MIM (cko, cky) so that the simulator's steps across their edges do not fail (docs/failures.md, Benches and simulation); the clockstop bench (benches/clockstop.sp, meas/clockstop.tcl with tcltest cases) stops the clock at 45 us, restarts it at 75 us, forces VBN_REF to VSS from 115 to 117 us; project rows ready_low_clock_stop, ready_low_reference_loss (<= 5 us) and ready_after_recovery (margin >= 0) at every corner. | covered: READY low 1.352 / 1.389 / 1.456 us after the clock stop (tail at 92.8 / 91.8 / 91.8 % of settled) and 1.304 / 1.355 / 1.297 us after the forced loss (51.9 / 49.7 / 52.8 %) at tt / slow_cold / fast_hot; READY rose again 21.5 us or more after the tail settled within 1 % (ready_margin_us), in the CI run of fbbdf88 (README, Results) |
| RV-2 (serious) the start-up row could not tell a working start-up branch from none | benches/startup.sp adds a start from the zero-current state with VDDA up (loop held off, then released); iref_ratio is the ratio furthest from 1; a current not up within the wake-up budget prints no ratio (a failure). Planted fault startup_branch_open (the injector's drain open, schematic and core.tcl) against reference_startup in core.toml. | covered: iref_ratio 1.0000164 / 1.0000156 / 1.0000634 at tt / slow_cold / fast_hot in core.toml (the CI run of fbbdf88 (README, Results)); the fault startup_branch_open was caught (at tt and slow_cold the reference did not start from zero current within the wake-up budget). At fast_hot the loop started without its branch (iref_ratio 1.0000003 in the fault run of this session, signoff run signoff/core.toml --only faults): leakage at 70 C starts it there, so the branch is needed at tt and slow_cold only |
| RV-3 power-down margin | seq_wake behind the header (spice/tunella.spice: tunella_sup); always on: the EN buffer, the header's inverter, the clock AND and READY's isolation AND; the wakeup bench prints t_rst_high_us and powerup_glitches (project row clean_powerup, max 0). | covered: power-down 13.5 nA at fast_hot with seq_wake's routed netlist (target 50 nA; 184.3 nA in the first cut); RST_INT high 8.1 / 11.4 / 6.2 ns after EN (tt / slow_cold / fast_hot) and powerup_glitches 0 at every corner, in the CI run of fbbdf88 (README, Results). A VDDA clamp (docs/failures.md) made the power-down operating point converge at slow_cold |
| RV-4 fc's supply sensitivity | cascoded NMOS stacks (M3/M4 and the bias copy, 40/1 cascodes) in ref_scbeta and bias_dist; the tails follow their drains in the benches. Target +-5 % on the extracted core. | covered: fc 99.87 / 96.60 / 103.51 kHz on the extracted core (-3.28 / +3.64 % about tt), within +-5 %, in the CI run of fbbdf88 (README, Results) |
| RV-5 VCM margin and size comments | the noise bench prints vcm_op_v at its operating point; the comments of gm_cell and bias_dist name no figure that a run does not give. | covered: VCM 0.459 / 0.511 / 0.415 V at tt / slow_cold / fast_hot against the 0.55 V bound (39 mV of margin at slow_cold), in the CI run of fbbdf88 (README, Results) |
| RV-6 charge injection shown only with identical halves | the spur bench prints reset_step_mv (differential) and reset_step_cm_mv (common mode) at the release of RST_INT, for the nominal run and for each of the 5 fixed-seed mismatch samples of clock_spur_mismatch. | covered: release step 6.2e-9 mV differential and 0.014 mV common mode with identical halves (tt); 0.0021 to 0.301 mV differential and 0.012 to 0.016 mV common mode over the 5 mismatch samples, in the CI run of fbbdf88 (README, Results) |
| RV-7 CI time | benches/tempco.tcl runs its three corner simulations side by side (three processes, one thread each); make test runs core.toml and tunella.toml side by side; the spur record is 70 us; the decks that simulate the clocked reference take reltol 1e-3 and chgtol 1e-14; the supply bench measures the macro (with seq_wake in d_cosim) and seq_wake's routed netlist alone, side by side (five attempts, docs/failures.md). | covered: the CI run of e99642d took 1622 s (27 min; 52bd5d1 2202 s, fbbdf88 2259 s, 45aaa6a 2831 s, e1c8ba8 about 77 min): the spec check's runs ended by 1369 s, the supply bench ran 554 s from 718 s |

# Review table

One row for each finding of the design review of the plan (DR-1 to DR-9), with what covers it
in this project and its status. Status words: **covered** (the bench, test or run named
exists and was run, figure given), **partly** (some of the cover is built, the rest is on
signoff/pending), **open** (nothing built yet; on signoff/pending). Figures name the run
that made them (see the README's results table for the whole run).

| finding | what covers it | status |
|---|---|---|
| DR-1 Cp as a thin-oxide cap leaks the reference current away | Cp and Cs are cap_cmim (ref_scbeta); the tail-line cap is a MIM to VDDA (bias_dist); no MOS capacitor in the design. The startup bench prints i_m2_over_isc (M2's current over Cs f dV) at every corner; the corner rows run at every corner. | covered for the schematic; the extracted core is on signoff/pending with the layout |
| DR-2 an output load up to 1 pF moves fc by -11 % | Every bench loads each output with 0.1 pF (benches/macro.spice, benches/noise.sp, benches/stability.sp); Cd2 is drawn less that load and the cells' parasitics (spice/biquad.spice). The datasheet curve fc against load comes with the datasheet. | partly: load in every deck; curve open |
| DR-3 power-down and supply benches could not see the always-on logic | pdown and supply simulate seq_wake as the synthesised netlist on the kit's cells (build/seq_wake_gates.spice); seq_wake is clocked by a plain sg13g2_and2_1 (CK1.EN); pdown takes an operating point with EN low and fails if ngspice fell back to a transient one (meas/opcheck.tcl, tcltest opcheck-1.*), then 20 us of transient; the header is driven from EN by one always-on inverter. The flow's fill list comes with the flow. | covered for the benches (pdown 184.3 nA at fast_hot in the README's run, inside 200 nA; the 100 nA target is missed by the flops' leakage, docs/failures.md); flow open |
| DR-4 node 1's three CMFB loops measured one at a time are meaningless | The stability bench breaks each CMFB line as a current (gm_cell brings out CMO and CMG; biquad_core exposes them) and runs five loops: node 1 whole (cells 1, 3, 4 together), node 2 (cell 2), and cells 1, 3, 4 each with the other two open; meas/pm.tcl prints -180 for T(0) <= 1 or T(0) < 0, phase unwrapped from DC (tcltest pm-*). The cmfb_polarity fault comes with the faults. | covered for the bench (least PM 57.4 deg, fast_hot, in the README's run); fault open |
| DR-5 floating C double-counted | biquad draws Cd1 = 2 x 0.86 pF and Cd2 = 2 x 2.02 pF floating (C1 = 2 Cd1 + 0.83 pF, C2 = 2 Cd2 + 0.42 pF of cells and load); the corner rows check the result. The datasheet's area table comes with the datasheet. | partly: corner rows met; area table open |
| DR-6 mismatch budget too small against the kit | Sizes from the budget: M1 48 um2 (K array 1 + 24 units), M3/M4 and the bias copy 4 x (4/10) stacks, 160 um2 at gm/I ~10; tails 10/10 (100 um2, W 10 um). The row corner_frequency_mismatch runs 20 fixed-seed samples at tt (3 sigma). | covered by the row: 96.5 to 102.1 kHz at 3 sigma in the README's run |
| DR-7 the sequencer had terminal power-up states, READY ignored the bias | rtl/seq_wake.sv: reset = !EN or !BIAS_OK (BIAS_OK isolated by an AND with EN), two-flop synchroniser, counter cleared while the synchroniser is low, N1 = 48, N2 = 64, BIAS_OK falling resets; hand tests in tests/seq (both views). The Icarus reset test, the self-checking bench and the clock-stop wakeup run come with seq_reset and seq_bench. | partly: logic built and hand-tested; seq_reset and seq_bench open |
| DR-8 two faults could not register; interpolated fc failed far from 100 kHz | meas/corner.tcl fits H0, f0, Q to the four tone gains and reports the exact -3 dB point; tcltest cases at 89 kHz (between tones), 74 kHz and Q = 1.2 recover fc within 10 ppm (corner-1.*). Faults patch the drawn core with the layout. | covered for the measurement; faults open |
| DR-9 CI time did not close | Whole-macro decks simulate 100 us (supply 65 us); the tt corner deck took 2 min 13 s alone at one thread once XSPICE's trtol reduction was undone (docs/failures.md); tempco runs at tt only (3 runs). In the README's CI run the whole CI took 1264 s; the decks took 154 to 217 s each and the supply deck 683 s with 8 runs at once, over the 2 min budget (signoff/pending, deck-time). | partly |

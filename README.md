# Tunella

Tunella is a power-gated, fully differential gm-C channel-select low-pass filter (second
order, Butterworth, 100 kHz) for the baseband of a duty-cycled narrowband receiver, as a hard
macro on IHP SG13G2 with sg13_lv devices, from a 1.08 to 1.32 V supply. Its corner needs no
trim: it is set by the 2 MHz clock, a capacitor ratio and two device ratios only. A
switched-capacitor beta-multiplier makes a PTAT current, n UT ln K Cs f; one alpha-th of it
biases each subthreshold PMOS pair, whose transconductance is I_tail / (2 n UT), so UT and n
cancel and fc = Cs f ln K / (4 pi alpha C).

```
            CK1,CK2                     EN (always-on domain, VDD: EN buffer, header driver,
               |                         |  clock AND, READY's isolation AND)
               |                         +--> EN buffer (en_a) / inverter --> header PMOS: VDD -> VDDA
       +-------|------------------------------------+
       |  core (drawn)                              | ITAIL1..4, ICM1..4, VCM  +------------------+
VDDA ->|  ref_scbeta --VBN_REF--> bias_dist         |------------------------->|      biquad       |
       |  K = 24, Cs, Cp          alpha = 2         |                  INP --->| 4 x gm_cell,      |---> OUTP
       |  X, Y, Z: loop lost, clock lost, supply low |                  INN --->| Cd1, Cd2 (MIM),   |---> OUTN
       +--------------------------------------------+                          | reset switches    |
             | BIAS_OK                                                         +------------------+
             v                                                                        ^ RST_INT
   seq_wake (SystemVerilog, behind the header, clocked by CK1.EN.clk_en) -------------+
             |
             +--> READY (isolated by EN); clk_en: stops its own clock while READY is high
```

Blocks: `cells/` (xschem leaf cells: `core`, which wires `ref_scbeta` and `bias_dist` as the
one drawn cell, and `gm_cell`), `layout/` (the core drawn by one Magic Tcl script with the
kit's device generators, and its extraction), `spice/` (biquad and the top level tunella,
hand-written SPICE), `rtl/seq_wake.sv` (the wake-up sequencer), `flow/` (its synthesis onto
sg13g2_stdcell, the stock OpenROAD flow and the netlists' SPICE), `model/` (the Verilog-A
transconductor, the model biquad and its long records), `benches/` (ngspice decks and the
command benches: supply, tempco, model, seq_reset, seq_bench; the plots' decks), `meas/` (the
measurements in Tcl), `tests/` (tcltest, its generated cases and the planted faults),
`signoff/` (the sign-off configurations, the locked limits and the open items), `docs/`
(datasheet, model records, review table, design failures, pictures). The plan is
architecture.md and the statement of work is specification.md, beside the project.

## Results

From the whole CI run of commit e99642d on 2026-12-26: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `make test` (tcltest 230 of 230 passed; signoff run signoff/core.toml:
SIGNOFF PASS, its faults 2 of 2 caught; signoff run signoff/tunella.toml: SIGNOFF PASS, spec 19
of 19 items met, its faults 3 of 3 caught). Every bench simulates the drawn core's extracted
netlist (layout/core.tcl, capacitance only) with the filter and the always-on gates as
schematics; pdown simulates seq_wake's routed netlist from the OpenROAD flow as the kit's
transistors in the whole macro, and supply adds the current of that netlist, simulated alone
at transistor level from the macro's clock and enable, to the macro's with seq_wake in d_cosim
(benches/supply.tcl; make supply-full's whole-macro transient reads 0.093 % less, docs/failures.md).
Corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives), fast_hot (ff, 1.32 V,
70 C, bcs passives). The margin is the least distance to the limit over the corners shown.

| row | limit | tt | slow_cold | fast_hot | margin | status |
|---|---|---|---|---|---|---|
| corner frequency, typical | 95 to 105 kHz | 99.87 kHz |  |  | 4.87 kHz | met |
| corner frequency, every corner (extracted core) | 88 to 112 kHz | 99.87 kHz | 96.60 kHz | 103.51 kHz | 8.49 kHz | met |
| corner frequency, mismatch, mean +- 3 sigma of 20 samples | 88 to 112 kHz | 97.32 to 102.09 kHz |  |  | 9.32 kHz | met |
| HD3, 20 mV pk at 20 kHz | >= 35 dBc | 48.02 | 46.48 | 50.30 | 11.48 | met |
| dynamic range, 1 to 200 kHz (.noise) | >= 38 dB | 44.14 | 44.85 | 43.21 | 5.21 | met |
| wake-up | <= 60 us | 33.40 | 34.40 | 32.90 | 25.60 | met |
| power-down current (routed seq_wake) | <= 200 nA | 0.456 | 0.0222 | 13.5 | 187 | met |
| active supply current | <= 10 uA | 5.027 |  |  | 4.973 | met |
| CMFB phase margin, least loop | >= 45 deg | 60.2 | 62.0 | 57.4 | 12.4 | met |
| model agreement, fc error | <= 3 % | 0.183 | 0.199 | 0.197 | 2.801 | met |
| clockstop: READY low after the clock stops (project row) | <= 5 us | 1.352 | 1.389 | 1.456 | 3.544 | met |
| clockstop: READY low after the reference is lost (project row) | <= 5 us | 1.304 | 1.355 | 1.297 | 3.645 | met |
| clockstop: READY after recovery, margin (project row) | >= 0 us | 23.03 | 23.53 | 21.53 | 21.53 | met |
| power-up glitches of RST_INT and READY (project row) | 0 | 0 | 0 | 0 | 0 | met |
| fc tempco, 0 / 27 / 70 C at tt (stretch) | <= 150 ppm/C | 78.0 |  |  | 72.0 | met |
| clock spur, zero input (stretch) | >= 55 dBc | 200.6 | 194.9 | 195.9 | 139.9 | met |
| clock spur, 5 mismatch samples, worst (project row, stretch) | >= 55 dBc | 117.7 dBc |  |  | 62.7 dB | met |
| sequencer reset test (Icarus), failures | 0 | 0 |  |  |  | met |
| sequencer bench around the model, failures | 0 | 0 |  |  |  | met |
| sequencer through OpenROAD, violations | 0 | 0 |  |  |  | met |
| sequencer worst slack, slow and fast, 5 % derate | >= 0 ns | 0.1394 |  |  |  | met |

Other figures of the same run: tail-current ripple at the clock 0.039 % peak to peak
(tt); VCM at the noise bench's operating point 0.459 / 0.511 / 0.415 V (tt / slow_cold /
fast_hot; gm_cell's bound 0.55 V at ss 0 C, RV-5); RST_INT high 0.0081 us after EN (tt);
the integrators' release step 6.17e-09 mV differential and 0.0143 mV common mode with
identical halves (tt), 0.00213 to 0.301 mV differential and 0.0118 to 0.0156 mV common mode over
the spur bench's mismatch samples (RV-6); the model's fc 100057 / 96789 / 103715 Hz against
the transistors' 99874 / 96597 / 103511 Hz. The drawn core: DRC 0 errors, LVS match,
38 920 um2 (core.toml). Every planted fault was caught: in tunella.toml ref_well_to_vdd (fc 85.61 kHz at tt),
cmfb_polarity (-180 deg at every corner) and seq_short_count (7 failures of seq_bench); in
core.toml layout_k_open (LVS) and startup_branch_open (reference_startup). The start-up
ratio iref_ratio in core.toml: 1.0000164 / 1.0000156 / 1.0000634 (tt / slow_cold / fast_hot).

Bench times in that run (wall; core.toml and tunella.toml side by side on 8 cores, up to 8
runs of the one and 3 of the other at once, the supply, tempco and model benches running two or
three ngspice processes each, one thread a process): corner 168 to 205 s, hd3 159 to 194 s, wakeup 154
to 190 s, spur 152 to 187 s, noise 116 to 146 s, stability 99 to 131 s, pdown 130 to 162 s,
startup 210 to 283 s, supply 554 s (its two runs side by side), clockstop 105 to 121 s, tempco
179 s, model 156 to 176 s, seq_flow 114 s. tunella.toml's spec check took 1369 s (the supply
bench ran from 718 to 1272 s; the clockstop runs ended it) and its faults 172 s; core.toml's
spec 352 s and faults 365 s. CI wall time: 1622 s (.ci/run's own count), within the plan's 30
minutes. Its 640 printed figures are those of the CI run of 52bd5d1, the commit before, but the
supply bench's (5.0267 uA against the whole-macro deck's 5.02214 uA over that deck's own window)
and the flow's own wall time; that run took 2202 s, the best before it 2178 s (4822de6) and
2259 s (fbbdf88, whose figures this README gave until now).

## Use

Two commands, from a fresh clone:

    make          # the main job: netlists, the drawn core and its extraction, the
                  # sequencer's views and its routed netlist (OpenROAD), the Verilog-A model,
                  # then the whole macro at the typical corner (corner, hd3, noise, supply)
    make test     # tcltest, then signoff run on each configuration in signoff/ (core.toml
                  # and tunella.toml, side by side), then the open items (signoff/pending)

Longer records, not in CI, with their results in docs/model.md, docs/failures.md and the
datasheet: `make model-linearity` and `make model-spectrum` (on the model), `make
supply-full` (the active supply current in one whole-macro transient with seq_wake's routed
netlist as transistors, beside the CI bench's two parts; about 25 min), `make plots` (the
datasheet's curves, about half an hour), `make layout-png` and `make flow-png` (layout
pictures), `make sch-png` (schematic pictures, with ImageMagick's convert).

Both install the Debian packages they call (make, tcl) when missing and check for the
rest. The project needs, on the path: ngspice 45 with its XSPICE code models and the
Icarus bridge ivlng, Icarus Verilog, Yosys, xschem, Magic, OpenVAF, OpenROAD and KLayout,
and `signoff`, the project's sign-off tool; the stock OpenROAD flow (ORFS) at `$FLOW_HOME`;
and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`. `make plots` installs gnuplot-nox. `bash .ci/run` is what CI
runs: it installs the packages and calls `make test`.

`signoff run` judges the design against the locked limits (signoff/tunella.limits.toml for
the whole macro and signoff/core.limits.toml for the drawn core, unchanged copies of the
specification's). Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which `make test` prints.

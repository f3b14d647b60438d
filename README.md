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

From the whole CI run of commit 94bfc9f on 2026-12-26: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `make test` (tcltest 263 of 263 passed; signoff run signoff/core.toml:
SIGNOFF PASS, its faults 2 of 2 caught; signoff run signoff/tunella.toml: SIGNOFF PASS, spec 24
of 24 items met, its faults 3 of 3 caught). Every bench simulates the drawn core's extracted
netlist (layout/core.tcl, capacitance only) with the filter and the always-on gates as
schematics; pdown simulates seq_wake's routed netlist from the OpenROAD flow as the kit's
transistors in the whole macro, and supply adds the current of that netlist, simulated alone
at transistor level from the macro's clock and enable, to the macro's with seq_wake in d_cosim
(benches/supply.tcl). Corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs
passives), fast_hot (ff, 1.32 V, 70 C, bcs passives). The margin is the least distance to the
limit over the corners shown.

| row | limit | tt | slow_cold | fast_hot | margin | status |
|---|---|---|---|---|---|---|
| corner frequency, typical (extracted core, 0.1 pF per output) | 95 to 105 kHz | 100.03 kHz |  |  | 4.97 kHz | met |
| corner frequency, every corner (extracted core, 0.1 pF per output) | 88 to 112 kHz | 100.03 kHz | 96.91 kHz | 104.01 kHz | 7.99 kHz | met |
| corner frequency, mismatch, mean +- 3 sigma of 20 samples | 88 to 112 kHz | 97.24 to 101.86 kHz |  |  | 9.24 kHz | met |
| HD3, 20 mV pk at 20 kHz | >= 35 dBc | 48.03 | 46.51 | 50.35 | 11.51 | met |
| dynamic range, 1 to 200 kHz (.noise) | >= 38 dB | 44.15 | 44.86 | 43.22 | 5.22 | met |
| wake-up | <= 60 us | 30.40 | 30.40 | 29.40 | 29.60 | met |
| power-down current, inputs at 0 V, 0.5 V and VDD, worst (routed seq_wake) | <= 200 nA | 0.466 | 0.0269 | 13.20 | 186.8 | met |
| active supply current | <= 10 uA | 4.533 |  |  | 5.467 | met |
| CMFB phase margin, least loop | >= 45 deg | 59.4 | 61.3 | 56.4 | 11.4 | met |
| model agreement, fc error | <= 3 % | 0.176 | 0.188 | 0.216 | 2.784 | met |
| input common-mode window (project row) | >= 100 mV | 202.9 | 129.3 | 108.7 | 8.7 | met |
| READY after the tails and the output CM have settled, margin (project row) | >= 0 us | 20.53 | 20.03 | 20.03 | 20.03 | met |
| power-up glitches of RST_INT and READY (project row) | 0 | 0 | 0 | 0 | 0 | met |
| supply ramp, EN high: RST_INT below VDDA from 0.3 V, most (project row) | <= 0.1 V | 0 | 0 | 0 | 0.1 | met |
| supply ramp, EN high: READY above VSS from 0.3 V, most (project row) | <= 0.1 V | 3.1e-5 | 3.0e-5 | 1.9e-4 | 0.0998 | met |
| supply ramp, EN high: READY's rises (project row) | 1 | 1 | 1 | 1 | 0 | met |
| supply ramp, EN high: READY after the tails, margin (project row) | >= 0 us | 10.53 | 20.53 | 3.03 | 3.03 | met |
| clockstop: READY low after the clock stops (project row) | <= 5 us | 1.205 | 1.291 | 1.232 | 3.709 | met |
| clockstop: READY low after the reference is lost (project row) | <= 5 us | 1.301 | 1.331 | 1.295 | 3.669 | met |
| clockstop: READY after recovery, margin (project row) | >= 0 us | 19.53 | 20.03 | 17.53 | 17.53 | met |
| fc tempco, 0 / 27 / 70 C at tt (stretch) | <= 150 ppm/C | 82.3 |  |  | 67.7 | met |
| clock spur, zero input (stretch) | >= 55 dBc | 199.1 | 211.0 | 201.9 | 144.1 | met |
| clock spur, 5 mismatch samples, worst (project row, stretch) | >= 55 dBc | 93.8 dBc |  |  | 38.8 dB | met |
| sequencer reset test (Icarus), failures | 0 | 0 |  |  |  | met |
| sequencer bench around the model, failures | 0 | 0 |  |  |  | met |
| sequencer through OpenROAD, violations | 0 | 0 |  |  |  | met |
| sequencer worst slack, slow and fast, 5 % derate | >= 0 ns | 0.1509 |  |  |  | met |

Other figures of the same run: the input common-mode window's sides (below / above VCM) 202.9
/ over 240, over 240 / 129.3, 108.7 / over 240 mV (tt / slow_cold / fast_hot; the sweep ends at
240 mV); VCM 0.410 / 0.455 / 0.371 V at the noise bench's operating point, its output
resistance 468 / 444 / 489 kohm and the DC load for a 10 mV shift 18.1 / 18.8 / 17.7 nA;
power-down with the inputs at 0 V / 0.5 V / VDD 0.465 / 0.466 / 0.461 nA at tt and 13.196 /
13.195 / 13.194 nA at fast_hot, the input pins' own current at most 3.67 / 2.08 / 5.72 nA
(at VDD; tt / slow_cold / fast_hot); the active supply current 4.533 uA at tt, of which the
macro 4.523 uA and seq_wake, its clock stopped after READY, 0.0097 uA (5.027 and 0.530 before
the clock stop); wake-up: the tails within 1 % at 9.87 / 10.37 / 9.37 us and the output common
mode within 10 mV at 7.87 / 9.87 / 3.37 us after EN, READY at 30.40 / 30.40 / 29.40 us; on the
50 us supply ramp with EN tied high BIAS_OK rose last at VDDA 0.808 / 0.945 / 0.688 V and READY
at 62.5 / 72.5 / 55.5 us against the tails' 52.0 / 52.0 / 52.5 us; tail-current ripple at
the clock 0.143 % (tt); RST_INT high 0.0081 us after EN (tt); the integrators' release step
6.3e-09 mV differential and 1.53 mV common mode with identical halves (tt), 0.052 to 0.478 mV
differential over the spur bench's mismatch samples (RV-6; the common-mode step, 1.5 to 3.4
mV over the corners, was 0.014 mV at tt with N1 = 48: not a row, its cause not yet read); the model's fc 100209 / 97095 / 104235 Hz against the transistors'
100034 / 96913 / 104011 Hz; tempco 99835 / 100034 / 100412 Hz at 0 / 27 / 70 C. The drawn
core: DRC 0 errors, LVS match, 38 920 um2 (core.toml). Every planted fault was caught: in
tunella.toml ref_well_to_vdd (fc 85.77 kHz at tt), cmfb_polarity (-180 deg at every corner)
and seq_short_count (12 failures of seq_bench); in core.toml layout_k_open (LVS) and
startup_branch_open (reference_startup). The start-up ratio iref_ratio in core.toml: 0.99999
/ 0.99998 / 1.00008 (tt / slow_cold / fast_hot). seq_wake through the flow: 50 cells, 884 um2
of cells, a 97.89 um square die.

### What CI costs

CI wall time of that run: 1510 s (.ci/run's own count; make test 1509.7 s by bash's `time`),
within the plan's 30 minutes; the CPU time of make test, bash's `time` user + sys, 9256.5 +
79.2 s = 9335.7 s, 155.6 core-minutes (aim 150 or less, not met; issue 12 put it at about 160 before). Each
bench's runs and their wall time in that run, from meas/runcost.tcl on its signoff folders
(a run's command file is written when it starts and its log until it ends; core.toml and
tunella.toml ran side by side on 8 cores, so a run's wall time is more
than its CPU time when the machine is full; supply runs two ngspice processes side by side,
tempco three and model two, one thread each):

| configuration: runs of | runs | wall, sum (s) | wall, longest (s) |
|---|---|---|---|
| tunella: corner (3 corners and 20 mismatch samples at tt) | 23 | 4189 | 234 |
| tunella: spur (3 corners and 5 mismatch samples at tt) | 8 | 1012 | 143 |
| tunella: supply (the macro and seq_wake's routed netlist, side by side) | 1 | 664 | 664 |
| tunella: pdown | 3 | 568 | 207 |
| tunella: model | 3 | 499 | 185 |
| tunella: hd3 | 3 | 458 | 169 |
| tunella: noise (with the CM window and VCM's load) | 3 | 371 | 132 |
| tunella: wakeup | 3 | 287 | 105 |
| tunella: stability | 3 | 267 | 104 |
| tunella: clockstop | 3 | 263 | 92 |
| tunella: faults (3, each at the failing row's corners) | 3 | 181 | 91 |
| tunella: tempco | 1 | 147 | 147 |
| tunella: seq_flow | 1 | 111 | 111 |
| tunella: ramp | 3 | 108 | 40 |
| tunella: seq_reset, seq_bench | 2 | 2 | 1 |
| core: startup | 3 | 1085 | 397 |
| core: faults (2) | 2 | 375 | 371 |
| all | 68 | 10587 | 664 |

tunella.toml's spec check took 1326 s and its faults 93 s; core.toml's spec 401 s and faults
378 s. The 20 mismatch samples of the corner row are 40 % of the runs' time: a new block's
benches are paid for from what the corner row's samples and the whole-macro records cost.
Long records stay make targets: `make ramp-routed` (2266 s at one thread) and `make
ramp-slow` (519 s), docs/failures.md.

The CI run of 11c11d1 (the same design and decks, with this README's tables, pending's new rows
and meas/runcost.tcl's reading of command benches): SIGNOFF PASS on both configurations, spec
24 of 24 and faults 3 of 3 (tunella.toml), spec 2 of 2 and faults 2 of 2 (core.toml), the same
results table to the last digit; CI wall time 1397 s, make test's CPU time 8332.0 + 66.0 s =
8398.0 s, 140.0 core-minutes; the runs' wall time 8221 s (tunella.toml) and 1172 s
(core.toml), the corner row's 23 runs 3372 s of them. The two runs' CPU times (155.6 and
140.0 core-minutes for the same work) show how much the machine's load moves the figure.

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
pictures), `make sch-png` (schematic pictures, with ImageMagick's convert), `make ramp-routed`
(the 50 us supply ramp with seq_wake's routed netlist as transistors at slow_cold, about 40
min) and `make ramp-slow` (a 1 ms supply ramp, about 9 min).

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

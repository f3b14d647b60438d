# Tunella: power-gated gm-C channel-select low-pass, IHP SG13G2

Tunella is a fully differential, second-order Butterworth low-pass of 100 kHz for the
baseband of a duty-cycled narrowband receiver, as a hard macro on IHP SG13G2 (sg13_lv
devices, MIM capacitors), from one 1.08 to 1.32 V supply. Its corner needs no trim: a
switched-capacitor beta-multiplier clocked at 2 MHz makes a PTAT current n UT ln K Cs f, and
one alpha-th of it biases each subthreshold PMOS pair (gm = I_tail / (2 n UT)), so UT and n
cancel:

    fc = Cs f ln K / (4 pi alpha C),   K = 24, alpha = 2, C = 6 pF per side

A header switches the analog domain off when EN is low; a sequencer holds the integrators
in reset and raises READY once the bias has settled, and drops READY whenever the clock
stops or the reference is lost.

Every figure below names the run that made it. The results table is from the CI run of commit
94bfc9f (README, Results, where the run is described). The curves are older: see the runs
behind them, under Curves.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | | 1.08 to 1.32 V; the always-on gates and, through the header, VDDA |
| VSS | ground | | |
| CK1, CK2 | input | VDD | two-phase non-overlapping clock, 2 MHz (about 20 ns of non-overlap; CK1 also clocks the sequencer, through an AND with EN) |
| EN | input | VDD | 1: on; 0: power-down (header off, VDDA clamped to VSS, READY low) |
| INP, INN | input | VDDA | differential input, common mode at VCM; 20 mV peak differential for the HD3 row |
| OUTP, OUTN | output | VDDA | differential output, common mode held at VCM; each side drives at most 0.1 pF (see fc against load) |
| VCM | output | VDDA | the common-mode voltage for the driving stage: 0.37 to 0.46 V over the corners (0.41 V at tt), about 0.47 Mohm; see Input common mode and VCM |
| READY | output | VDD | 1: the filter is settled and usable; low whenever EN is low (isolated by an AND with EN) |

## Input common mode and VCM

The driving stage takes its common mode from VCM. The input common mode may move from VCM
within the window below, in which fc stays within 2 % and H0 within 0.2 dB of their values at
VCM; VCM carries a DC load of the current shown, either way, for a 10 mV shift. Figures from
the noise bench (held bias, .ac with the input common mode moved in 20 mV steps to +-240 mV, a
.dc current into VCM; the CI run of 94bfc9f, extracted core):

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| VCM | 0.410 V | 0.455 V | 0.371 V |
| input CM window below / above VCM | 202.9 / over 240 mV | over 240 / 129.3 mV | 108.7 / over 240 mV |
| VCM output resistance | 468 kohm | 444 kohm | 489 kohm |
| DC load on VCM for 10 mV | 18.1 nA | 18.8 nA | 17.7 nA |

The window's upper edge is the tail sources' VSD (least at slow_cold, 1.08 V), its lower edge
the input pair's own VSD (least at fast_hot). While EN is low VCM is not driven (VDDA is
clamped to VSS).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| clock | | 2 MHz | |
| load per output | | 0.1 pF | 0.1 pF |

The corner-frequency rows are met at 0.1 pF per output. A larger load lowers fc (the curve fc
against load), and at 1 pF per output the every-corner row fails at slow_cold.

The corners of sign-off: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives),
fast_hot (ff, 1.32 V, 70 C, bcs passives).

| | what the macro takes |
|---|---|
| input common mode | VCM - 100 mV to VCM + 100 mV at every corner (row input_cm_window; the window at each corner is under Input common mode and VCM) |
| DC load on VCM | 17.7 nA either way for a 10 mV shift, the least over the corners (noise bench) |
| supply ramp with EN high | VDD from 0 to its level in 50 us, EN tied to VDD: RST_INT and READY held, READY once and after the bias has settled (ramp bench, every corner); slower ramps: see Supply ramps |
| pins while EN is low | see Pins in power-down |

### Pins in power-down

While EN is low VDDA is clamped to VSS and only the always-on gates are supplied. VDD stays at
its level; CK1 and CK2 may run or stop (seq_wake's clock AND is held low by EN; the core's
switch gates on CK1 and CK2 are charged from the clock's own driver); READY is low. INP and INN
may be held anywhere from VSS to VDD: the pdown bench holds both at 0 V, at 0.5 V and at VDD in
one deck, and the supply current is the same at each level to within 5 pA (13.196 / 13.195 / 13.194 nA at
fast_hot, the worst corner, for 0 V / 0.5 V / VDD; 0.465 / 0.466 / 0.461 nA at tt); the input pins themselves take up to 5.72 nA (both together, at
VDD, fast_hot): the gate current of the first cell's input pair, the pins' only load. VCM,
OUTP and OUTN are outputs of the unpowered domain: they must not be driven while EN is low
(their drains and wells are at VSS); no bench tries them driven.

### Supply ramps

With EN tied high, BIAS_OK stays low until VDDA is in range and the loop current is up
(detector Z), so seq_wake is held in reset while its supply rises; on a 50 us ramp READY rises
once, after the tails have settled (ramp bench, every corner, in the results table). seq_wake's
own flops at low supply are shown by `make ramp-routed` (its routed netlist as transistors,
slow_cold) and a 1 ms ramp by `make ramp-slow` (docs/failures.md). The tail currents follow
VDDA by about 1 % per 0.1 V, so on a ramp much slower than the wake-up count READY can rise
before the supply has reached its level: the bias is then settled at the supply of that
moment, not at the final one (make ramp-slow at tt, with N2 = 64: READY 95 us before the tails were
within 1 % of their final values; open, signoff/pending).

## Modes

- **Power-down (EN low).** The header PMOS is off and a clamp holds VDDA at VSS; the core,
  the filter and the sequencer are unpowered. Only the EN buffer, the header's driver, the
  sequencer's clock AND and READY's isolation AND stay on VDD. READY is low.
- **Wake-up (EN rises).** VDDA comes up through the header; the start-up branch kicks the
  reference; BIAS_OK rises once the loop current is up and the clock is seen; the sequencer
  (a two-flop synchroniser, then a cycle counter) releases the integrators 16 clock cycles
  after the synchroniser's release (two cycles after BIAS_OK) and raises READY after 56
  (28 us; READY near 30.5 us after EN at tt). Wake-up time (tails within 1 %, output common mode within 10 mV, READY high) is
  in the table.
- **Active (READY high).** The sequencer stops its own clock half a period after READY
  rises (its clk_en, the third input of the always-on clock AND, falls while the clock is
  low) and holds its state; any reset (EN or BIAS_OK low) restarts it.
- **Supply ramp with EN tied high.** BIAS_OK stays low from VDDA = 0 until VDDA is in range
  and the loop current is up (detector Z, whose 'good' needs a copy of the loop current that
  passes only with enough supply), so the sequencer is held in reset while its supply rises:
  BIAS_OK rose at VDDA 0.69 / 0.81 / 0.95 V (fast_hot / tt / slow_cold) on a 50 us ramp, and
  READY 3.0 / 10.5 / 20.5 us after the tails had settled (ramp bench, extracted core, seq_wake
  in d_cosim, N2 = 56: the CI run of 94bfc9f; docs/failures.md). The tails follow VDDA until the ramp ends, so the
  count to READY (28 us) is set by the ramp rather than by the settling from a steady supply.
- **Loss of clock or bias (EN high).** The clock-loss detector (Y) and the loop-current
  detector (X) pull BIAS_OK low; the sequencer returns to reset at once (RST_INT high, READY
  low) and counts again from the start once both are back.

## Results

Extracted core; seq_wake's routed netlist as transistors in pdown (in the whole macro) and in
the active supply current (simulated alone from the macro's clock and enable, its current added
to the macro's with seq_wake in d_cosim; the whole macro in one transient, make supply-full,
read 5.022 uA at tt, 0.093 % less, on the design of e99642d, before seq_wake's clock stop);
margin = least distance to the limit over the corners shown.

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

## Curves

Magnitude response at the three corners (the Verilog-A model's .ac as lines, the
transistors' tone gains as points):

![magnitude response](response.png)

fc against temperature at tt, and against the output load (model):

![fc against temperature](fc_temperature.png) ![fc against load](fc_load.png)

Output noise spectrum at tt, and HD3 against input amplitude (model, 1 ms records):

![output noise](noise.png) ![HD3 against amplitude](hd3_amplitude.png)

Wake-up at tt (EN, the tail currents, the output common mode, RST_INT, READY):

![wake-up](wakeup.png)

The drawn core (reference and bias distribution) and the sequencer through the OpenROAD
flow:

![core layout](core_layout.png) ![seq_wake routed](seq_wake_layout.png)

Schematics: [core](core.png), [ref_scbeta](ref_scbeta.png), [bias_dist](bias_dist.png),
[gm_cell](gm_cell.png).

These curves were drawn before the changes for the operating cases (N2 = 56, the clock stop,
the VCM follower, detector Z): the wake-up curve shows READY at 33.4 us where the results
table has 30.4, and fc at the corners moved by under 0.5 %; `make plots` (about half an hour)
was not run again. The runs behind the curves: one whole `make plots` (benches/plots/plots.tcl; each gnuplot script
names its run) on 2026-12-26 at commit f95afc3 (the decks and design of fbbdf88), one run at a
time: the response from the model bench at each corner (its transistor tone gains as points:
fc 99.87 / 96.60 / 103.51 kHz against the model's 100.09 / 96.77 / 103.73 kHz); fc against
temperature from the corner deck at 0, 27 and 70 C (99.684 / 99.874 / 100.229 kHz, 78.0 ppm/C);
fc against load on the model at tt (101.24 kHz at 0 pF, 100.09 at 0.1 pF, 90.23 at 1 pF:
-10.9 %, design review DR-2); the noise bench at tt (87.745 uV rms, DR 44.139 dB) with the
model's .noise beside it; the wakeup deck at tt (tails within 1 % at 9.37 us, output common
mode within 10 mV at 12.37 us, READY at 33.40 us). HD3 against amplitude is from the model's
1 ms records (`make model-linearity`: 70.6 / 58.6 / 46.5 / 30.8 / 20.5 dBc at 5 / 10 / 20 / 50
/ 100 mV peak); that whole `make plots` found no hd3 bench figures in build/signoff/tunella and
drew the model's curve alone, so the figure was drawn again (plots.tcl only=hd3) with the
transistors' points at 20 mV from the CI run of 9d59468 (48.02 / 46.49 / 50.30 dBc at tt /
slow_cold / fast_hot).

## Area

| part | area | how it is known |
|---|---|---|
| core (ref_scbeta, bias_dist: K and alpha arrays, mirrors, Cs, Cp, Ct, VCM cap, detectors) | 38 920 um2 | drawn: signoff's area figure core.area_um2 (the CI runs of fbbdf88, e99642d and 94bfc9f) |
| biquad (4 gm_cell, Cd1 2 x 23.9 um squares, Cd2 2 x 36.7 um squares, reset switches) | about 11 100 um2 | estimated: 2.05 x (5 420 um2 of gate and MIM plate area) |
| header PMOS and VDDA decoupling (5 pF MIM, 57.7 um square) | about 6 800 um2 | estimated: 2.05 x 3 334 um2 |
| seq_wake through the OpenROAD flow (50 cells, 884 um2 of cells, fill) | 9 582 um2 | the flow's die, 97.89 x 97.89 um (seq_flow in the CI run of 94bfc9f: N2 = 56 and the clock stop) |
| always-on gates (EN buffer, header inverter, clock AND3, READY AND) | 34 um2 | the kit's Liberty areas (7.26 + 5.44 + 12.70 + 9.07 um2) |
| **macro** | **about 66 400 um2 (0.066 mm2)** | sum; the plan's target was 0.06 mm2 |

The rule of the estimates: the drawn core takes 2.05 times its gate (W x L) and MIM plate
area (38 920 um2 against 2 856 um2 of gates and 16 086 um2 of MIM in its schematic), and the
same ratio is applied to the blocks not yet drawn. No top-level layout is drawn: the area of
routing between the blocks is not counted.

## Model

model/gm_va.va is the transconductor in Verilog-A (I_out = I_tail tanh(V_d / (2 n U_T)),
one pole of excess phase, output conductance, input and output capacitance, the CMFB as a
common-mode hold, white and flicker current noise), built by OpenVAF (`make model`);
model/biquad_model.spice is the biquad with four of them and the same MIM capacitors. The
`model` bench takes its parameters from block simulations at the corner it runs at (the
core for I_tail, one gm_cell for n, go and the capacitances) and compares its fc with the
transistors'. Long records on the model (`make model-linearity`, `make model-spectrum`)
are in [model.md](model.md).

# The Verilog-A model

Tunella's behavioural model is the biquad of spice/biquad.spice with its four gm_cell
replaced by one Verilog-A transconductor, gm_va, whose parameters come from block
simulations of the transistors at the corner in question. It serves the long records that
CI cannot afford (linearity, spectra) and the sequencer's bench, and the model bench holds
it to the transistors' corner frequency at each corner (row model_agreement, at most 3 %).

## The transconductor (model/gm_va.va)

    I1 - I2 = itail tanh(Vd / (2 n UT)) / (1 + s / (2 pi fp)),   UT = k T / q at $temperature

Each side gets half of I1 - I2 (into OUTP, out of OUTN), as the PMOS pair drives its
outputs. Beside it: an output conductance go per side (go/2 across the outputs, so that it
loads the differential path only), a capacitance cin per input and cout per output to VSS,
the CMFB as a common-mode hold (equal currents gcm ((Voutp + Voutn)/2 - VCM) out of both
outputs, 1 mS: the differential path is untouched), and the noise of I1 - I2 as the cell's
.noise gives it, white sid with a flicker corner fnc: S(f) = sid (1 + fnc / f). fp places
the cell's excess phase as one pole; it is an inner node whose voltage is I1 - I2 in
microamperes. OpenVAF builds it (`make model`, into build/gm_va.osdi); it uses no event
(OpenVAF is continuous-time only), and the configuration loads it by [spice] osdi.

model/biquad_model.spice is `biquad_model VDDA VSS INP INN OUTP OUTN VCM RST` with the
parameters itail, n, go, cin, cout, gcm, sid, fnc and fp (their defaults are the tt figures
below): the four cells wired as in the transistor biquad, the same Cd1 and Cd2 (the kit's
cap_cmim, so that the corner's capacitance applies alike), and ideal reset switches that
short both capacitors while RST is above VDDA/2. The decks keep the 0.1 pF output loads.

## Where the parameters come from (the model bench)

`tclsh benches/model.tcl`, a command bench of signoff (`signoff sim signoff/tunella.toml
model --corner NAME`), at the corner's models, supply and temperature:

1. the transistor corner deck (benches/corner.sp, as the corner bench runs it) in the
   background: fc_transistor_hz by meas/corner.tcl;
2. the core alone (benches/model_core.sp: the extracted core, clock running, one gm_cell on
   ITAIL1 and ICM1 with its inputs at VCM and its outputs held at VCM, the other tails on
   copies of its TAIL and ICM voltages): itail and VCM, the means over the last 10 us of
   40 us, which must be within 0.2 % of the 10 us before (meas/itail.tcl);
3. one gm_cell at that tail current and VCM (benches/model_gm.sp): a DC sweep of Vd gives
   gm at zero (a cubic fit over +-10 mV) and n = itail / (2 UT gm); a sweep of the outputs,
   go; one AC point at 100 kHz, cin, cout and the transconductance's lag, taken as the pole
   fp = f / tan(lag); .noise of the short-circuit I1 - I2, sid and fnc fitted over 1 to
   200 kHz (meas/gmcell.tcl);
4. the model biquad with those parameters under the corner bench's four 2 mV tones, the same
   last 50 us window (benches/model_biquad.sp): fc_model_hz by meas/corner.tcl.

It prints fc_error_pct = 100 |fc_model / fc_transistor - 1| and the figures it used. Each
run is one ngspice thread; the transistor deck runs beside the block simulations (two at
once), 3.5 to 4.7 min wall in all.

### At the three corners

From `signoff sim signoff/tunella.toml model --corner NAME` (the model bench and [spice]
osdi = ["build/gm_va.osdi"] in the configuration), core extracted, on 2026-12-25:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| itail (uA) | 0.28072 | 0.27369 | 0.29867 |
| VCM (V) | 0.45922 | 0.51143 | 0.41469 |
| gm at zero (uS) | 3.7690 | 3.9978 | 3.5340 |
| n | 1.4398 | 1.4542 | 1.4290 |
| largest departure from tanh over +-75 mV (% of itail) | 1.71 | 2.00 | 1.33 |
| go per side (nS) | 2.914 | 2.594 | 4.650 |
| cin per side (fF) | 122.4 | 121.8 | 123.4 |
| cout per side (fF) | 195.7 | 210.4 | 181.3 |
| lag of gm at 100 kHz (deg) and fp (MHz) | 0.307, 18.68 | 0.293, 19.53 | 0.320, 17.91 |
| noise of I1 - I2, white (pA/sqrt(Hz)) | 0.4565 | 0.4473 | 0.4751 |
| flicker corner (Hz) | 3715 | 4177 | 3274 |
| fc_model (Hz), Q | 100057, 0.7152 | 96789, 0.7130 | 103720, 0.7170 |
| fc_transistor (Hz), Q | 99872, 0.7126 | 96596, 0.7107 | 103510, 0.7142 |
| **fc_error_pct** | **0.185** | **0.200** | **0.198** |

The tail current of the transistor deck's own window (i(v.xdut.vitail1), 50 to 100 us) was
0.298659 uA at fast_hot against the core-alone 0.29867 uA: the core alone stands for the
macro's tails to 0.004 %.

### The planted fault ref_well_to_vdd

The fault's patch (tests/faults/ref_well_to_vdd.patch: M2's n-well on VDDA) applied to a
copy of the project (`patch -p1`, then `make netlist layout seq model`), and the model bench
run there at tt (`signoff sim signoff/tunella.toml model --corner tt` in the copy): itail 0.23454 uA
(0.28072 clean), n 1.4059, fc_model 85786 Hz (100057 Hz clean, 14.3 % lower), fc_transistor
85603 Hz, fc_error_pct 0.214. The model's corner falls with the transistors', as its
parameters come from the faulty core.

## Long records (make targets, not in CI)

Both run model/records.tcl, which first runs the model bench at tt through signoff (its
parameters, its header's models and its start-up file), then the long decks on the model
biquad at those parameters, one ngspice thread each; tables go to build/model_records/, the
plots to docs/. gnuplot (Debian's gnuplot-nox) draws them; the targets install it.

### Linearity: `make model-linearity`

HD3 of one 20 kHz tone (meas/hd3.tcl) and IM3 of two tones at 40 and 50 kHz, each at half
the amplitude so that the pair peaks at it (products at 30 and 60 kHz, the larger taken;
meas/im3.tcl), each over the last 1 ms of a 1.05 ms record (model/tones.sp, 20 ns steps),
tt, 2026-12-25 (13 min wall, the model and hd3 benches included):

| input, mV peak differential | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| HD3, model (dBc) | 70.61 | 58.56 | 46.52 | 30.79 | 20.51 |
| IM3, model (dBc) | 72.13 | 60.11 | 48.14 | 32.69 | 21.95 |
| fundamental out, HD3 run (mV peak) | 4.993 | 9.985 | 19.956 | 49.51 | 93.38 |

Both fall 12 dB an octave of amplitude, as a cubic term does, up to 50 mV. At 20 mV the
transistors' hd3 bench reads 48.02 dBc (`signoff sim signoff/tunella.toml hd3 --corner tt`,
the same run): the model is 1.5 dB pessimistic there. The pairs work in moderate inversion,
which compresses less than tanh: the cell's swept I1 - I2 runs above itail tanh(Vd / (2 n UT))
with the n of gm at zero, by 1.6 % at 50 mV and 2.2 % at 75 mV (tt). The model's HD3 meets the row's 35 dBc up to about
39 mV; at 100 mV peak the output is 0.6 dB compressed.

![HD3 and IM3 of the model against amplitude](model_linearity.png)

### Spectrum: `make model-spectrum`

The model biquad with zero input: gm_va's own .noise, and a 16.5 ms transient whose last
2^16 points (0.25 us apart, 61 Hz bins) make the spectrum (meas/spectrum.tcl: FFT, no
window, bins summed over 1 to 200 kHz). Its noise is two seeded PWL currents at 0.25 us
steps, one across node 1 (three cells' share) and one across the output (one cell's), each a
sequence of meas/lib/model.tcl's shaped_noise (gaussian, seeds 1 and 2, the cell's white
density and flicker corner): trnoise cannot be seeded. DR = 20 log10(14.1 mV |H(1 kHz)| /
vn), as the noise bench takes it. tt, 2026-12-25 (12 min wall, the model and noise benches
included; the transient alone 2.5 min):

| | vn, 1 to 200 kHz (uV rms) | DR (dB) |
|---|---|---|
| model, seeded transient, 65536-point spectrum | 86.68 | 44.25 |
| model, .noise | 87.68 | 44.15 |
| transistors, .noise (noise bench: biquad and bias distribution, the reference held) | 87.75 | 44.14 |

The model's .noise is the transistors' to 0.1 %: the cells make the noise, and the bias
distribution's adds little that is differential. The seeded spectrum reads 1.1 % below its
own .noise, within the scatter of about 3300 bins (1.7 % of power for one sigma) and the
PWL's linear interpolation (its density falls as sinc^4, 0.4 % at 100 kHz).

![Output noise density of the model and the transistors](model_spectrum.png)

### Failures of the records

- The first linearity run stopped after its ten records, at reading the transistors' HD3
  from signoff sim's summary: the figure is printed with a comma after it ("hd3_dbc=48.017,"),
  which the pattern took into the number. Fix: summary_figure (meas/lib/runs.tcl, tested),
  which stops at the comma.

## What the model leaves out

- The clock: the tail current is its mean; the ripple and the switches' charge injection
  are the transistors' (corner, spur benches).
- Common-mode dynamics: the CMFB is an ideal hold (the stability bench judges the loops).
- Mismatch: one set of parameters serves the four cells.
- Large signals: tanh with the n of gm at zero. The pairs work in moderate inversion, where
  the DC sweep departs from tanh by up to 2 % of itail within +-75 mV, so the model's
  distortion is an estimate of the transistors', on the pessimistic side (the linearity
  record).
- The excess phase as one pole, measured with the cell's outputs held: in the biquad the
  model's Q comes out 0.3 to 0.4 % above the transistors' (without fp the model's fc was
  0.61 to 0.66 % low at the three corners, its Q 0.9 % low).
- The noise of the bias distribution and of the reference: the model's noise is the four
  cells' only.

## Failures met

- **The first model read fc 0.61 to 0.66 % low at all three corners** (tt 99222 against
  99872 Hz), its Q 0.706 against 0.713. Cause: the cells' transconductance lags 0.29 to 0.32
  deg at 100 kHz (inner nodes), which raises the loop's Q; the tail current was not it (the
  macro's equals the core-alone figure). Fix: fp, one pole, measured from the same AC point:
  0.19 to 0.20 %.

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
       |  X (loop lost) and Y (clock lost) detectors |                  INN --->| Cd1, Cd2 (MIM),   |---> OUTN
       +--------------------------------------------+                          | reset switches    |
             | BIAS_OK                                                         +------------------+
             v                                                                        ^ RST_INT
   seq_wake (SystemVerilog, behind the header, clocked by CK1.EN) ---------------------+
             |
             +--> READY (isolated by EN)
```

Blocks: `cells/` (xschem leaf cells: `core`, which wires `ref_scbeta` and `bias_dist` as the
one drawn cell, and `gm_cell`), `layout/` (the core drawn by one Magic Tcl script with the
kit's device generators, and its extraction), `spice/` (biquad and the top level tunella,
hand-written SPICE), `rtl/seq_wake.sv` (the wake-up sequencer), `flow/` (its synthesis onto
sg13g2_stdcell and the netlist's SPICE), `benches/` (ngspice decks and the tempco command),
`meas/` (the measurements in Tcl), `tests/` (tcltest, its generated cases and the planted
faults), `signoff/` (the sign-off configurations, the locked limits and the open items),
`docs/` (review table, design failures, the layout's picture). The plan is architecture.md
and the statement of work is specification.md, beside the project.

## Results

From the whole CI run of commit 94dbeab on 2026-12-25: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `make test` (tcltest 131 of 131 passed; `signoff run
signoff/tunella.toml`: SIGNOFF OPEN, every failed item on signoff/pending). Everything is
simulated from the schematics (xschem netlists and hand-written SPICE); no layout is
extracted yet. Corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives),
fast_hot (ff, 1.32 V, 70 C, bcs passives).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| corner frequency, typical | 95 to 105 kHz | 99.64 kHz | | | met |
| corner frequency, every corner | 88 to 112 kHz | 99.64 kHz | 95.17 kHz | 103.84 kHz | met (schematic; the extracted core is open) |
| corner frequency, mismatch, mean +- 3 sigma of 20 samples | 88 to 112 kHz | 96.50 to 102.09 kHz | | | met |
| HD3, 20 mV pk at 20 kHz | >= 35 dBc | 47.99 dBc | 46.34 dBc | 50.33 dBc | met |
| dynamic range, 1 to 200 kHz (.noise, reference's own noise excluded) | >= 38 dB | 44.14 dB (87.8 uV rms) | 44.84 dB (80.9 uV) | 43.21 dB (97.6 uV) | met |
| wake-up | <= 60 us | 33.38 us | 33.38 us | 32.88 us | met (READY sets it; tails within 1 % at 10.4 / 12.4 / 7.9 us) |
| power-down current | <= 200 nA | 6.2 nA | 0.46 nA | 184.3 nA | met (the gate-level sequencer leaks most of it) |
| active supply current | <= 10 uA | 4.56 uA | | | met |
| CMFB phase margin, least loop | >= 45 deg | 60.2 deg | 62.1 deg | 57.4 deg | met |
| reference start-up, slow ramp / fast enable | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | met |
| fc tempco, 0 / 27 / 70 C at tt (stretch) | <= 150 ppm/C | 28.0 ppm/C (99.57 / 99.64 / 99.76 kHz) | | | met |
| clock spur, zero input (stretch) | >= 55 dBc | 209 dBc | 196 dBc | 199 dBc | met (identical halves: numerical noise) |
| clock spur, 5 mismatch samples (project row, stretch) | >= 55 dBc | 140.7 dBc worst | | | met |
| model agreement; sequencer reset test, bench, flow, slack | | | | | open: their benches come later (signoff/pending) |

Other figures of the same run: tail-current ripple at the clock 0.038 % peak to peak (tt)
and 0.11 % at twice the clock; M2's current over Cs f dV 1.026 (tt); tail current at the
noise bench's operating point 0.280 uA (tt); Q of the fitted response 0.713 (tt).

Bench times in that run (8 runs at once on 8 cores, one thread each): corner 154 s
(mean of 23 runs), hd3 161 s, wakeup 159 s, spur 217 s (2 ns steps), noise 65 s,
stability 68 s, pdown 47 s, startup 211 s, supply 683 s (the sequencer as 35 kit cells of
transistors), tempco 516 s (three corner runs in a row). CI wall time: 1264 s.

## Use

Two commands, from a fresh clone:

    make          # the main job: netlists, the drawn core and its extraction, the
                  # sequencer's views, then the whole macro at the typical corner (corner,
                  # hd3, noise, supply) with its figures
    make test     # tcltest, then signoff run on each configuration in signoff/ (core.toml
                  # and tunella.toml, side by side), then the open items (signoff/pending)

Both install the Debian packages they call (make, tcl) when missing and check for the
rest. The project needs, on the path: ngspice 45 with its XSPICE code models and the
Icarus bridge ivlng, Icarus Verilog, Yosys, xschem, Magic, and `signoff`, the project's
sign-off tool; and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`. `bash .ci/run` is what CI
runs: it installs the packages and calls `make test`.

`signoff run` judges the design against the locked limits (signoff/tunella.limits.toml for
the whole macro and signoff/core.limits.toml for the drawn core, unchanged copies of the
specification's). Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which `make test` prints.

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
sg13g2_stdcell, the stock OpenROAD flow and the netlists' SPICE), `model/` (the Verilog-A
transconductor, the model biquad and its long records), `benches/` (ngspice decks and the
command benches: tempco, model, seq_reset, seq_bench; the plots' decks), `meas/` (the
measurements in Tcl), `tests/` (tcltest, its generated cases and the planted faults),
`signoff/` (the sign-off configurations, the locked limits and the open items), `docs/`
(datasheet, model records, review table, design failures, pictures). The plan is
architecture.md and the statement of work is specification.md, beside the project.

## Results

@RESULTS@

## Use

Two commands, from a fresh clone:

    make          # the main job: netlists, the drawn core and its extraction, the
                  # sequencer's views and its routed netlist (OpenROAD), the Verilog-A model,
                  # then the whole macro at the typical corner (corner, hd3, noise, supply)
    make test     # tcltest, then signoff run on each configuration in signoff/ (core.toml
                  # and tunella.toml, side by side), then the open items (signoff/pending)

Longer records, not in CI, with their results in docs/model.md and the datasheet:
`make model-linearity` and `make model-spectrum` (on the model), `make plots` (the
datasheet's curves, about half an hour), `make layout-png` and `make flow-png` (layout
pictures).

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

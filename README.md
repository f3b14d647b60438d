# Tunella

Tunella is a power-gated, fully differential gm-C channel-select low-pass filter (second
order, Butterworth, 100 kHz) for the baseband of a duty-cycled narrowband receiver, as a hard
macro on IHP SG13G2 with sg13_lv devices, from a 1.08 to 1.32 V supply. Its corner needs no
trim: it is set by the 2 MHz clock, a capacitor ratio and two device ratios only. A
switched-capacitor beta-multiplier makes a PTAT current, n UT ln K Cs f; one alpha-th of it
biases each subthreshold PMOS pair, whose transconductance is I_tail / (2 n UT), so UT and n
cancel and fc = Cs f ln K / (4 pi alpha C).

```
            CK1,CK2                     EN (always-on domain, VDD)
               |                         |
               v                         +--> EN buffer --> header PMOS: VDD -> VDDA
       +--------------+  VBN_REF  +-----------+ ITAIL1..4, ICM1..4, VCM  +------------------+
VDDA ->|  ref_scbeta  |---------->| bias_dist |------------------------->|      biquad       |
       | K = 24, Cs,Cp|           | alpha = 2 |                          | 4 x gm_cell,      |
       +--------------+           +-----------+                  INP --->| Cd1, Cd2 (MIM),   |---> OUTP
             | BIAS_OK                                           INN --->| reset switches    |---> OUTN
             v                                                           +------------------+
   AND(EN) --+--> seq_wake (SystemVerilog, CK1.EN through a plain AND) --RST_INT--^
                     |
                     +--> READY
```

Blocks: `cells/` (xschem leaf cells ref_scbeta, bias_dist, gm_cell), `spice/` (biquad and
the top level tunella, hand-written SPICE), `rtl/seq_wake.sv` (the wake-up sequencer),
`flow/` (its synthesis onto sg13g2_stdcell and the netlist's SPICE), `benches/` (ngspice
decks and the tempco command), `meas/` (the measurements in Tcl), `tests/` (tcltest and its
generated cases), `signoff/` (the sign-off configuration, the locked limits and the open
items), `docs/` (review table, design failures). The plan is architecture.md and the
statement of work is specification.md, beside the project.

## Results

RESULTS_TABLE

## Use

Two commands, from a fresh clone:

    make          # the main job: netlists, the sequencer's views, then the whole macro at
                  # the typical corner (corner, hd3, noise, supply) with its figures
    make test     # tcltest, then signoff run on each configuration in signoff/, then the
                  # open items (signoff/pending)

Both install the Debian packages they call (make, tcl) when missing and check for the
rest. The project needs, on the path: ngspice 45 with its XSPICE code models and the
Icarus bridge ivlng, Icarus Verilog, Yosys, xschem, and `signoff`, the project's sign-off
tool; and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`. `bash .ci/run` is what CI runs: it
installs the packages and calls `make test`.

`signoff run` judges the design against the locked limits (signoff/tunella.limits.toml, an
unchanged copy of the specification's). Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which `make test` prints.

* biquad_model: Tunella's biquad (spice/biquad.spice) with its four gm_cell replaced by the
* Verilog-A transconductor gm_va (model/gm_va.va, built by `make model` into build/gm_va.osdi
* and loaded by the configuration's [spice] osdi).
*
*   node 1:  C1 dV1/dt = gm1 Vin - gm3 Vout - gm4 V1
*   output:  C2 dVout/dt = gm2 V1
*
* Same Cd1 and Cd2 as the transistor biquad: the kit's cap_cmim instances, so that the
* corner's capacitance applies alike. The reset switches are ideal: RST above half of VDDA
* shorts both capacitors (1 = integrators held at zero differential). The 0.1 pF output
* loads stay in the decks. VDDA sets only the switches' threshold; the cells hold their
* outputs' common mode at VCM (an input here) and draw no supply.
*
* Parameters, one set for the four cells (the model bench takes them from block
* simulations at the corner it runs at, docs/model.md; the defaults are its figures at tt):
*   itail  tail current (A)               n     slope factor, from gm at zero
*   go     output conductance per side    cin, cout  input and output capacitance per side
*   gcm    common-mode hold conductance   sid, fnc   white density of I1 - I2 (A^2/Hz), flicker corner
*   fp     the pole of the cells' excess phase (Hz)
* sid and fnc act in .noise only; a transient with noise adds seeded sources at the nodes
* (model/spectrum.sp names node 1 as XNAME.n1p, XNAME.n1n).

.subckt biquad_model VDDA VSS INP INN OUTP OUTN VCM RST itail=0.2807u n=1.44 go=2.91n
+ cin=0.122p cout=0.196p gcm=1m sid=2.08e-25 fnc=3.7k fp=18.7meg
.model gmm gm_va itail={itail} n={n} go={go} cin={cin} cout={cout} gcm={gcm} sid={sid} fnc={fnc}
+ fp={fp}
* gm1: input to node 1
n1 INP INN N1P N1N VCM VSS gmm
* gm2: node 1 to the output
n2 N1P N1N OUTP OUTN VCM VSS gmm
* gm3: output fed back to node 1, inputs crossed (-Vout)
n3 OUTN OUTP N1P N1N VCM VSS gmm
* gm4: node 1 onto itself, inputs crossed (-V1): the damping resistor
n4 N1N N1P N1P N1N VCM VSS gmm
* Cd1 and Cd2 as in spice/biquad.spice (anti-parallel cap_cmim halves)
xc1a N1P N1N cap_cmim w=23.9u l=23.9u m=1
xc1b N1N N1P cap_cmim w=23.9u l=23.9u m=1
xc2a OUTP OUTN cap_cmim w=36.7u l=36.7u m=1
xc2b OUTN OUTP cap_cmim w=36.7u l=36.7u m=1
* reset: ideal switches, closed while RST is above VDDA/2
brst rc VSS V = V(RST, VSS) - 0.5 * V(VDDA, VSS)
.model swr sw vt=0 vh=0 ron=1 roff=1e15
s1 N1P N1N rc VSS swr
s2 OUTP OUTN rc VSS swr
.ends biquad_model

* tunella: the power-gated gm-C channel-select low-pass macro, top level.
*
* Always on (VDD): the EN buffer and inverter, the clock gate of seq_wake (a plain AND,
* CK1.EN), the isolation of bias_ok (AND with EN) and seq_wake itself.
* Switched (VDDA, behind the header PMOS): ref_scbeta, bias_dist and the biquad.
* Zero-volt sources: vidd in VDD, vitail1..4 in the tail lines, for the benches.
*
* seq_wake is not defined here: a bench includes spice/seq_wake_cosim.spice (the RTL in
* Icarus through d_cosim) or build/seq_wake_gates.spice (the synthesised netlist on the
* kit's cells) beside this file.

.include biquad.spice

.subckt tunella VDD VSS CK1 CK2 EN INP INN OUTP OUTN VCM READY
vidd VDD vddi 0
* EN buffer: en_a drives the analog blocks' enables; enb turns the header on
xenbuf en_a EN vddi VSS sg13g2_buf_1
xeninv enb EN vddi VSS sg13g2_inv_1
* header: W/L = 20 gives about 0.6 kohm at 1.08 V, 0 C (under 5 mV at 5 uA); L = 0.5 um
* keeps its off-state leakage at ff 70 C in the nA range
xhdr VDDA enb vddi vddi sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* VDDA decoupling, MIM (no gate leakage): 5 pF holds a 0.13 pC phase packet to 26 mV
* peak, recovered through the header in a few ns
xdec VDDA VSS cap_cmim w=57.7u l=57.7u m=1
* clock of seq_wake: CK1.EN (no ICG; the flops are in reset whenever EN changes)
xckg clk_seq CK1 EN vddi VSS sg13g2_and2_1
* isolation: bias_ok comes from the switched domain
xiso bias_ok_i bias_ok EN vddi VSS sg13g2_and2_1
xseq vddi VSS clk_seq EN bias_ok_i rst_int READY seq_wake
* analog
xref VDDA VSS CK1 CK2 en_a vbn_ref bias_ok ref_scbeta
xbias VDDA VSS en_a vbn_ref it1 it2 it3 it4 icm1 icm2 icm3 icm4 VCM bias_dist
vitail1 it1 itq1 0
vitail2 it2 itq2 0
vitail3 it3 itq3 0
vitail4 it4 itq4 0
xbq VDDA VSS INP INN OUTP OUTN itq1 itq2 itq3 itq4 icm1 icm2 icm3 icm4 VCM rst_int biquad
.ends tunella

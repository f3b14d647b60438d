* tunella: the power-gated gm-C channel-select low-pass macro, top level.
*
* Always on (VDD): the EN buffer (en_a, the switched blocks' enable), the header's driver
* (an inverter), the clock gate of seq_wake (a plain AND, CK1.EN.clk_en: seq_wake stops its
* own clock once READY is high) and READY's isolation (an AND with EN). Switched (VDDA,
* behind the header PMOS): the core (reference and bias distribution), the biquad and
* seq_wake, whose state is reset whenever EN is low, so it needs no supply then (review of
* the first cut, RV-3).
* tunella_sup holds the supply, the supervision and the bias (header, always-on gates,
* seq_wake, core); tunella adds the filter. The clockstop bench runs tunella_sup alone.
* Zero-volt sources: vidd in VDD, vitail1..4 in the tail lines, for the benches.
*
* seq_wake is not defined here: a bench includes spice/seq_wake_cosim.spice (the RTL in
* Icarus through d_cosim) or build/seq_wake_gates.spice (the synthesised netlist on the
* kit's cells) beside this file. The core is the cell `core` (cells/core.sch), which
* signoff supplies as its schematic or its extracted layout.

.include biquad.spice

.subckt tunella_sup VDD VSS CK1 CK2 EN VDDA VBN_REF RST_INT READY ITAIL1 ITAIL2 ITAIL3 ITAIL4
+ ICM1 ICM2 ICM3 ICM4 VCM
vidd VDD vddi 0
* EN buffer: en_a drives the switched blocks' enables; enb turns the header on
xenbuf en_a EN vddi VSS sg13g2_buf_1
xeninv enb EN vddi VSS sg13g2_inv_1
* header: W/L = 20 gives about 0.6 kohm at 1.08 V, 0 C (under 5 mV at 5 uA); L = 0.5 um
* keeps its off-state leakage at ff 70 C in the nA range
xhdr VDDA enb vddi vddi sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* VDDA clamp: while EN is low it holds the switched domain at VSS, so that no node of it floats
* (unclamped, the power-down operating point at ss 0 C did not converge, docs/failures.md);
* 0.3/0.5: small against the header, its own leakage small while the domain runs; it is off
* (enb low) whenever the header is on
xclamp VDDA enb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
* VDDA decoupling, MIM (no gate leakage): 5 pF holds a 0.13 pC phase packet to 26 mV
* peak, recovered through the header in a few ns
xdec VDDA VSS cap_cmim w=57.7u l=57.7u m=1
* clock of seq_wake: CK1.EN.clk_en (no ICG; the flops are in reset whenever EN changes).
* seq_wake drops clk_en on a falling edge of its clock, half a period after READY rises, and
* raises it only in reset (EN or BIAS_OK low), so that it changes only while CK1 is low or
* while the flops are held in reset: no runt pulse reaches a running flop. Stopped, its 50
* cells draw no clock current while READY is high; any reset restarts the clock. clk_en
* comes from the switched domain into this always-on gate: while VDDA is off it sits near
* VSS (VDDA clamped), and EN is low then, so the AND's output is low whatever clk_en reads.
* CK1 on A, the top of the NAND stack (the input that switches, nearest the output node).
xckg clk_seq CK1 EN clk_en vddi VSS sg13g2_and3_1
* seq_wake behind the header: reset by en_a low or bias_ok low (both in its own domain)
xseq VDDA VSS clk_seq en_a bias_ok RST_INT ready_a clk_en seq_wake
* isolation: READY is low whenever EN is, whatever the switched domain holds
xiso READY ready_a EN vddi VSS sg13g2_and2_1
* the core: reference and bias distribution
xcore VDDA VSS CK1 CK2 en_a VBN_REF bias_ok ITAIL1 ITAIL2 ITAIL3 ITAIL4 ICM1 ICM2 ICM3 ICM4 VCM
+ core
.ends tunella_sup

.subckt tunella VDD VSS CK1 CK2 EN INP INN OUTP OUTN VCM READY
xsup VDD VSS CK1 CK2 EN VDDA vbn_ref rst_int READY it1 it2 it3 it4 icm1 icm2 icm3 icm4 VCM
+ tunella_sup
vitail1 it1 itq1 0
vitail2 it2 itq2 0
vitail3 it3 itq3 0
vitail4 it4 itq4 0
xbq VDDA VSS INP INN OUTP OUTN itq1 itq2 itq3 itq4 icm1 icm2 icm3 icm4 VCM rst_int biquad
.ends tunella

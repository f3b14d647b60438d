* biquad: the second-order gm-C low-pass of Tunella, four equal gm_cell and two
* floating MIM capacitors, with transmission-gate reset switches across them.
*
*   node 1:  C1 dV1/dt = gm1 Vin - gm3 Vout - gm4 V1
*   output:  C2 dVout/dt = gm2 V1
*   H(0) = gm1/gm3 = 1,  w0 = gm/sqrt(C1 C2),  Q = sqrt(C1/C2) = 1/sqrt(2) for C2 = 2 C1
*
* A floating Cd counts as C = 2 Cd per side. Cd1 = 2.12 pF and Cd2 = 4.24 pF give C1 = 4.24 pF
* and C2 = 8.49 pF per side (C = 6 pF), less the 0.1 pF output load and the cells' parasitics
* (architecture, design point; design review DR-2 and DR-5). Each Cd is two anti-parallel
* cap_cmim halves, so that each side sees one top and one bottom plate.
*
* biquad_core brings each cell's CMFB line out as two nets (CMOk, the CMFB's output, and
* CMGk, the load gates) so that the stability bench can break every common-mode loop;
* biquad joins them.

.subckt biquad_core VDDA VSS INP INN OUTP OUTN ITAIL1 ITAIL2 ITAIL3 ITAIL4 ICM1 ICM2 ICM3 ICM4
+ VCM RST CMO1 CMG1 CMO2 CMG2 CMO3 CMG3 CMO4 CMG4
* gm1: input to node 1
x1 VDDA VSS INP INN N1P N1N ITAIL1 ICM1 VCM CMO1 CMG1 gm_cell
* gm2: node 1 to the output (the only cell on the output node)
x2 VDDA VSS N1P N1N OUTP OUTN ITAIL2 ICM2 VCM CMO2 CMG2 gm_cell
* gm3: output fed back to node 1, inputs crossed (-Vout)
x3 VDDA VSS OUTN OUTP N1P N1N ITAIL3 ICM3 VCM CMO3 CMG3 gm_cell
* gm4: node 1 onto itself, inputs crossed (-V1): the damping resistor
x4 VDDA VSS N1N N1P N1P N1N ITAIL4 ICM4 VCM CMO4 CMG4 gm_cell
* Cd1 = 2 x 0.86 pF (23.9 um squares at 1.5 fF/um2), anti-parallel: C1 = 2 Cd1 + 0.83 pF of cells
xc1a N1P N1N cap_cmim w=23.9u l=23.9u m=1
xc1b N1N N1P cap_cmim w=23.9u l=23.9u m=1
* Cd2 = 2 x 2.02 pF (36.7 um squares), anti-parallel: C2 = 2 Cd2 + 0.42 pF of cell and load
xc2a OUTP OUTN cap_cmim w=36.7u l=36.7u m=1
xc2b OUTN OUTP cap_cmim w=36.7u l=36.7u m=1
* reset: RST high shorts both capacitors (integrators held at zero differential)
xri1 RSTB RST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xri2 RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* small switches: their charge injection sets the step at release (wakeup: reset_step_mv)
xs1n N1P RST N1N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs1p N1P RSTB N1N VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2n OUTP RST OUTN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs2p OUTP RSTB OUTN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends biquad_core

.subckt biquad VDDA VSS INP INN OUTP OUTN ITAIL1 ITAIL2 ITAIL3 ITAIL4 ICM1 ICM2 ICM3 ICM4 VCM RST
xc VDDA VSS INP INN OUTP OUTN ITAIL1 ITAIL2 ITAIL3 ITAIL4 ICM1 ICM2 ICM3 ICM4 VCM RST
+ CM1 CM1 CM2 CM2 CM3 CM3 CM4 CM4 biquad_core
.ends biquad

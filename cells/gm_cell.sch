v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 0 200 0 {}
N 200 0 230 0 {}
N 230 0 530 0 {}
N 530 0 560 0 {}
N 200 0 200 50 {}
N 200 80 230 80 {}
N 200 110 200 150 {}
N 200 180 230 180 {}
N 230 0 230 80 {}
N 230 80 230 180 {}
N 160 80 120 80 {}
N 160 180 120 180 {}
N 120 80 120 130 {}
N 120 130 120 180 {}
N 60 130 120 130 {}
N 200 210 200 260 {}
N 200 260 200 310 {}
N 100 260 200 260 {}
N 200 260 320 260 {}
N 240 340 260 340 {}
N 200 340 170 340 {}
N 200 370 200 410 {}
N 200 440 170 440 {}
N 200 470 200 540 {}
N 170 340 170 440 {}
N 170 440 170 540 {}
N 240 440 320 440 {}
N 320 440 380 440 {}
N 380 440 440 440 {}
N 440 440 520 440 {}
N 380 440 380 480 {}
N 320 260 320 320 {}
N 320 380 320 440 {}
N 560 0 560 50 {}
N 560 80 530 80 {}
N 560 110 560 150 {}
N 560 180 530 180 {}
N 530 0 530 80 {}
N 530 80 530 180 {}
N 600 80 640 80 {}
N 600 180 640 180 {}
N 640 80 640 130 {}
N 640 130 640 180 {}
N 640 130 700 130 {}
N 560 210 560 260 {}
N 560 260 560 310 {}
N 560 260 660 260 {}
N 440 260 560 260 {}
N 520 340 500 340 {}
N 560 340 590 340 {}
N 560 370 560 410 {}
N 560 440 590 440 {}
N 560 470 560 540 {}
N 590 340 590 440 {}
N 590 440 590 540 {}
N 440 260 440 320 {}
N 440 380 440 440 {}
N 100 540 170 540 {}
N 170 540 200 540 {}
N 200 540 560 540 {}
N 560 540 590 540 {}
N 590 540 900 540 {}
N 900 540 1040 540 {}
N 1040 540 1320 540 {}
N 900 0 1040 0 {}
N 1040 0 1180 0 {}
N 1180 0 1320 0 {}
N 1320 0 1360 0 {}
N 900 0 900 30 {}
N 900 30 900 50 {}
N 900 80 920 80 {}
N 920 80 920 30 {}
N 920 30 900 30 {}
N 860 80 840 80 {}
N 900 110 900 540 {}
N 1040 0 1040 30 {}
N 1040 30 1040 50 {}
N 1040 80 1060 80 {}
N 1060 80 1060 30 {}
N 1060 30 1040 30 {}
N 1000 80 980 80 {}
N 1040 110 1040 540 {}
N 1180 0 1180 30 {}
N 1180 30 1180 50 {}
N 1180 80 1200 80 {}
N 1200 80 1200 30 {}
N 1200 30 1180 30 {}
N 1120 80 1140 80 {}
N 1180 110 1180 160 {}
N 1320 0 1320 30 {}
N 1320 30 1320 50 {}
N 1320 80 1340 80 {}
N 1340 80 1340 30 {}
N 1340 30 1320 30 {}
N 1280 80 1260 80 {}
N 1320 110 1320 160 {}
N 1180 160 1320 160 {}
N 1320 160 1380 160 {}
N 1220 320 1260 320 {}
N 1260 320 1320 320 {}
N 1320 320 1320 370 {}
N 1280 400 1260 400 {}
N 1260 400 1260 320 {}
N 1320 400 1340 400 {}
N 1340 400 1340 430 {}
N 1340 430 1320 430 {}
N 1320 430 1320 540 {}
C {iopin.sym} 100 -80 0 1 {name=pVDDA lab=VDDA}
C {iopin.sym} 100 540 0 1 {name=pVSS lab=VSS}
C {iopin.sym} 100 0 0 1 {name=pTAIL lab=TAIL}
C {ipin.sym} 60 130 0 0 {name=pINP lab=INP}
C {ipin.sym} 700 130 0 1 {name=pINN lab=INN}
C {opin.sym} 100 260 0 1 {name=pOUTN lab=OUTN}
C {opin.sym} 660 260 0 0 {name=pOUTP lab=OUTP}
C {iopin.sym} 1360 0 0 0 {name=pICM lab=ICM}
C {ipin.sym} 1120 80 0 0 {name=pVCM lab=VCM}
C {opin.sym} 1380 160 0 0 {name=pCMO lab=CMO}
C {ipin.sym} 1220 320 0 0 {name=pCMG lab=CMG}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 80 0 0 {name=MP1S l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=MP1D l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 80 0 1 {name=MP2S l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 180 0 1 {name=MP2D l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 340 0 1 {name=MLC2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 1 {name=ML2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 340 0 0 {name=MLC1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 440 0 0 {name=ML1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 260 340 0 1 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 340 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 480 0 0 {name=l3 sig_type=std_logic lab=CMG}
C {sg13g2_pr/cap_cmim.sym} 320 350 2 0 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 440 350 2 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 80 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 80 0 0 {name=MC3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 0 {name=MC4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 840 80 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 80 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 80 0 0 {name=l6 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MD l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {gm_cell: fully differential subthreshold transconductor (PMOS pair, n-well on TAIL)} -420 -330 0 0 0.8 0.8 {}
T {I1-I2 = I_tail*tanh(Vd/(2 n UT)), gm = I_tail/(2 n UT); non-inverting: INP up -> more current into OUTP
TAIL and ICM each take one I_tail from a PMOS source in bias_dist; VCM biases the cascodes and the CMFB reference} -420 -260 0 0 0.4 0.4 {}
T {VDDA: no device here (the pair sits on TAIL, the CMFB on ICM);
kept for the interface and the layout's n-well ring} 130 -100 0 0 0.28 0.28 {}
T {MP1S, MP2S 8/2: source halves of the INP and INN
devices, work in triode: S/(W/L) 4 sets VSG (0.24 V
at ff 70 C) so VSD = VSG clears 4 UT at +-50 mV;
16 um2 for flicker (it controls the current);
own instances: own mismatch draws} -390 35 0 0 0.28 0.28 {}
T {MP1D, MP2D 16/1 ng=2: drain halves, 4x the source
half: output conductance / 5 with no bias and no
headroom (stack = one device, W/L 3.2, n = 1.43)} -390 150 0 0 0.28 0.28 {}
T {MLC1, MLC2 2/10: cascodes, gate on VCM: its VGS
(0.21-0.29 V) is its own VDS headroom at -50 mV;
L 10u for gain (NMOS gds ~0.5/V x I, halo)} -390 310 0 0 0.28 0.28 {}
T {ML1, ML2 2/10: loads, I_tail/2: W/L 0.2 keeps
CMG >= 0.17 V (ff 70 C); 20 um2: 12% of the
flicker at 1 kHz, sigma(VT) 0.9 mV} -390 410 0 0 0.28 0.28 {}
T {CFP, CFN 10 x 10 um MIM (150 fF),
OUTP and OUTN to CMG: CM Miller
feedback: CM loop PM 57 deg or more
for three cells on a node, 79 for
one (stability, CI run of e1c8ba8); differential: 150 fF per side
to ground (counts in C); bottom
plate (MINUS) on the output} 245 15 0 0 0.28 0.28 {}
T {MC1, MC2 4/2: CM sense of OUTP,
OUTN: I_tail/4 each, W/L 2: VSG
keeps ICM below VDDA-0.15 up to
VCM 0.55 V (ss 0 C); moderate
inversion widens its range; the
two drains join and go to VSS} 860 -130 0 0 0.28 0.28 {}
T {MC3, MC4 4/2: reference side (two
devices like MC1, MC2): I_tail/2 at
balance into MD; output CM up ->
more current here -> CMO, CMG up:
negative feedback} 1160 -130 0 0 0.28 0.28 {}
T {CMO and CMG are joined in the
biquad (biquad_core brings them
out apart, so that the stability
bench can break each common-
mode loop)} 1420 190 0 0 0.28 0.28 {}
T {MD 2/10: diode = copy of
ML1, ML2: loads carry I_tail/2
each at balance} 1370 370 0 0 0.28 0.28 {}
T {MP1S} 128 48 0 0 0.2 0.2 {}
T {MP1D} 128 148 0 0 0.2 0.2 {}
T {MP2S} 606 48 0 0 0.2 0.2 {}
T {MP2D} 606 148 0 0 0.2 0.2 {}
T {MLC2} 120 322 0 0 0.2 0.2 {}
T {ML2} 126 422 0 0 0.2 0.2 {}
T {MLC1} 600 322 0 0 0.2 0.2 {}
T {ML1} 600 422 0 0 0.2 0.2 {}
T {CFN} 330 336 0 0 0.2 0.2 {}
T {CFP} 406 336 0 0 0.2 0.2 {}
T {MC1} 906 108 0 0 0.2 0.2 {}
T {MC2} 1046 108 0 0 0.2 0.2 {}
T {MC3} 1186 108 0 0 0.2 0.2 {}
T {MC4} 1326 108 0 0 0.2 0.2 {}
T {MD} 1346 436 0 0 0.2 0.2 {}

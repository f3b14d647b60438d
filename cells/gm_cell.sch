v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -420 0 0 {name=pVDDA lab=VDDA}
C {iopin.sym} -700 -380 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -700 -340 0 0 {name=pINP lab=INP}
C {ipin.sym} -700 -300 0 0 {name=pINN lab=INN}
C {opin.sym} -700 -260 0 0 {name=pOUTP lab=OUTP}
C {opin.sym} -700 -220 0 0 {name=pOUTN lab=OUTN}
C {iopin.sym} -700 -180 0 0 {name=pTAIL lab=TAIL}
C {iopin.sym} -700 -140 0 0 {name=pICM lab=ICM}
C {ipin.sym} -700 -100 0 0 {name=pVCM lab=VCM}
C {opin.sym} -700 -60 0 0 {name=pCMO lab=CMO}
C {ipin.sym} -700 -20 0 0 {name=pCMG lab=CMG}
T {gm_cell: fully differential subthreshold transconductor (PMOS pair, n-well on TAIL)} -760 -700 0 0 0.4 0.4 {}
T {I1-I2 = I_tail*tanh(Vd/(2 n UT)), gm = I_tail/(2 n UT); non-inverting: INP up -> more current into OUTP} -760 -650 0 0 0.25 0.25 {}
T {TAIL and ICM each take one I_tail from a PMOS source in bias_dist; VCM biases the cascodes and the CMFB reference} -760 -620 0 0 0.25 0.25 {}
T {VDDA: no device here (the pair sits on TAIL, the CMFB on ICM); kept for the interface and the layout's n-well ring} -760 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MP1S l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -450 20 -470 {lab=TAIL}
C {lab_pin.sym} 20 -470 0 1 {name=l15 sig_type=std_logic lab=TAIL}
N 20 -390 20 -370 {lab=P1}
C {lab_pin.sym} 20 -370 0 1 {name=l17 sig_type=std_logic lab=P1}
N -20 -420 -60 -420 {lab=INP}
C {lab_pin.sym} -60 -420 0 0 {name=l19 sig_type=std_logic lab=INP}
N 20 -420 70 -420 {lab=TAIL}
C {lab_pin.sym} 70 -420 0 1 {name=l21 sig_type=std_logic lab=TAIL}
T {source half of the INP device, works in triode: S/(W/L) 4 sets VSG (0.24 V at ff 70 C) so VSD = VSG clears 4 UT at +-50 mV; 16 um2 for flicker (it controls the current)} 160 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MP1D l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -310 20 -330 {lab=P1}
C {lab_pin.sym} 20 -330 0 1 {name=l25 sig_type=std_logic lab=P1}
N 20 -250 20 -230 {lab=OUTN}
C {lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=OUTN}
N -20 -280 -60 -280 {lab=INP}
C {lab_pin.sym} -60 -280 0 0 {name=l29 sig_type=std_logic lab=INP}
N 20 -280 70 -280 {lab=TAIL}
C {lab_pin.sym} 70 -280 0 1 {name=l31 sig_type=std_logic lab=TAIL}
T {drain half, 4x the source half: output conductance / 5 with no bias and no headroom (stack = one device, W/L 3.2, n = 1.43)} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP2S l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -170 20 -190 {lab=TAIL}
C {lab_pin.sym} 20 -190 0 1 {name=l35 sig_type=std_logic lab=TAIL}
N 20 -110 20 -90 {lab=P2}
C {lab_pin.sym} 20 -90 0 1 {name=l37 sig_type=std_logic lab=P2}
N -20 -140 -60 -140 {lab=INN}
C {lab_pin.sym} -60 -140 0 0 {name=l39 sig_type=std_logic lab=INN}
N 20 -140 70 -140 {lab=TAIL}
C {lab_pin.sym} 70 -140 0 1 {name=l41 sig_type=std_logic lab=TAIL}
T {as MP1S (own instance: own mismatch draw)} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2D l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=P2}
C {lab_pin.sym} 20 -50 0 1 {name=l45 sig_type=std_logic lab=P2}
N 20 30 20 50 {lab=OUTP}
C {lab_pin.sym} 20 50 0 1 {name=l47 sig_type=std_logic lab=OUTP}
N -20 0 -60 0 {lab=INN}
C {lab_pin.sym} -60 0 0 0 {name=l49 sig_type=std_logic lab=INN}
N 20 0 70 0 {lab=TAIL}
C {lab_pin.sym} 70 0 0 1 {name=l51 sig_type=std_logic lab=TAIL}
T {as MP1D} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MLC1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 150 20 130 {lab=OUTP}
C {lab_pin.sym} 20 130 0 1 {name=l55 sig_type=std_logic lab=OUTP}
N 20 210 20 230 {lab=XP}
C {lab_pin.sym} 20 230 0 1 {name=l57 sig_type=std_logic lab=XP}
N -20 180 -60 180 {lab=VCM}
C {lab_pin.sym} -60 180 0 0 {name=l59 sig_type=std_logic lab=VCM}
N 20 180 70 180 {lab=VSS}
C {lab_pin.sym} 70 180 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {cascode, gate on VCM: its VGS (0.21-0.29 V) is its own VDS headroom at -50 mV; L 10u for gain (NMOS gds ~0.5/V x I, halo)} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=ML1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 290 20 270 {lab=XP}
C {lab_pin.sym} 20 270 0 1 {name=l65 sig_type=std_logic lab=XP}
N 20 350 20 370 {lab=VSS}
C {lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=VSS}
N -20 320 -60 320 {lab=CMG}
C {lab_pin.sym} -60 320 0 0 {name=l69 sig_type=std_logic lab=CMG}
N 20 320 70 320 {lab=VSS}
C {lab_pin.sym} 70 320 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {load, I_tail/2: W/L 0.2 keeps CMG >= 0.17 V (ff 70 C); 20 um2: 12% of the flicker at 1 kHz, sigma(VT) 0.9 mV} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MLC2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 20 410 {lab=OUTN}
C {lab_pin.sym} 20 410 0 1 {name=l75 sig_type=std_logic lab=OUTN}
N 20 490 20 510 {lab=XN}
C {lab_pin.sym} 20 510 0 1 {name=l77 sig_type=std_logic lab=XN}
N -20 460 -60 460 {lab=VCM}
C {lab_pin.sym} -60 460 0 0 {name=l79 sig_type=std_logic lab=VCM}
N 20 460 70 460 {lab=VSS}
C {lab_pin.sym} 70 460 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {as MLC1} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=ML2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 570 20 550 {lab=XN}
C {lab_pin.sym} 20 550 0 1 {name=l85 sig_type=std_logic lab=XN}
N 20 630 20 650 {lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l87 sig_type=std_logic lab=VSS}
N -20 600 -60 600 {lab=CMG}
C {lab_pin.sym} -60 600 0 0 {name=l89 sig_type=std_logic lab=CMG}
N 20 600 70 600 {lab=VSS}
C {lab_pin.sym} 70 600 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {as ML1} 160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -420 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -450 1520 -470 {lab=ICM}
C {lab_pin.sym} 1520 -470 0 1 {name=l95 sig_type=std_logic lab=ICM}
N 1520 -390 1520 -370 {lab=VSS}
C {lab_pin.sym} 1520 -370 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1480 -420 1440 -420 {lab=OUTP}
C {lab_pin.sym} 1440 -420 0 0 {name=l99 sig_type=std_logic lab=OUTP}
N 1520 -420 1570 -420 {lab=ICM}
C {lab_pin.sym} 1570 -420 0 1 {name=l101 sig_type=std_logic lab=ICM}
T {CM sense of OUTP: I_tail/4, W/L 2: VSG keeps ICM below VDDA-0.15 up to VCM 0.55 V (ss 0 C); moderate inversion widens its range} 1660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -310 1520 -330 {lab=ICM}
C {lab_pin.sym} 1520 -330 0 1 {name=l105 sig_type=std_logic lab=ICM}
N 1520 -250 1520 -230 {lab=VSS}
C {lab_pin.sym} 1520 -230 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 1480 -280 1440 -280 {lab=OUTN}
C {lab_pin.sym} 1440 -280 0 0 {name=l109 sig_type=std_logic lab=OUTN}
N 1520 -280 1570 -280 {lab=ICM}
C {lab_pin.sym} 1570 -280 0 1 {name=l111 sig_type=std_logic lab=ICM}
T {CM sense of OUTN; the two drains join and go to VSS} 1660 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=MC3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -170 1520 -190 {lab=ICM}
C {lab_pin.sym} 1520 -190 0 1 {name=l115 sig_type=std_logic lab=ICM}
N 1520 -110 1520 -90 {lab=CMO}
C {lab_pin.sym} 1520 -90 0 1 {name=l117 sig_type=std_logic lab=CMO}
N 1480 -140 1440 -140 {lab=VCM}
C {lab_pin.sym} 1440 -140 0 0 {name=l119 sig_type=std_logic lab=VCM}
N 1520 -140 1570 -140 {lab=ICM}
C {lab_pin.sym} 1570 -140 0 1 {name=l121 sig_type=std_logic lab=ICM}
T {reference side (two devices like MC1, MC2): I_tail/2 at balance into MD; output CM up -> more current here -> CMO, CMG up: negative feedback} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MC4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -30 1520 -50 {lab=ICM}
C {lab_pin.sym} 1520 -50 0 1 {name=l125 sig_type=std_logic lab=ICM}
N 1520 30 1520 50 {lab=CMO}
C {lab_pin.sym} 1520 50 0 1 {name=l127 sig_type=std_logic lab=CMO}
N 1480 0 1440 0 {lab=VCM}
C {lab_pin.sym} 1440 0 0 0 {name=l129 sig_type=std_logic lab=VCM}
N 1520 0 1570 0 {lab=ICM}
C {lab_pin.sym} 1570 0 0 1 {name=l131 sig_type=std_logic lab=ICM}
T {as MC3} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MD l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 150 1520 130 {lab=CMG}
C {lab_pin.sym} 1520 130 0 1 {name=l135 sig_type=std_logic lab=CMG}
N 1520 210 1520 230 {lab=VSS}
C {lab_pin.sym} 1520 230 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 1480 180 1440 180 {lab=CMG}
C {lab_pin.sym} 1440 180 0 0 {name=l139 sig_type=std_logic lab=CMG}
N 1520 180 1570 180 {lab=VSS}
C {lab_pin.sym} 1570 180 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {diode = copy of ML1, ML2: loads carry I_tail/2 each at balance} 1660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 320 0 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1500 290 1500 270 {lab=CMG}
C {lab_pin.sym} 1500 270 0 1 {name=l145 sig_type=std_logic lab=CMG}
N 1500 350 1500 370 {lab=OUTP}
C {lab_pin.sym} 1500 370 0 1 {name=l147 sig_type=std_logic lab=OUTP}
T {150 fF OUTP to CMG: CM Miller feedback: CM loop PM about 60 deg or more for one cell or three on a node; differential: 150 fF per side to ground (counts in C)} 1660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 460 0 0 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1500 430 1500 410 {lab=CMG}
C {lab_pin.sym} 1500 410 0 1 {name=l151 sig_type=std_logic lab=CMG}
N 1500 490 1500 510 {lab=OUTN}
C {lab_pin.sym} 1500 510 0 1 {name=l153 sig_type=std_logic lab=OUTN}
T {as CFP; bottom plate (MINUS) on the output} 1660 440 0 0 0.2 0.2 {}

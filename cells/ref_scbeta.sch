v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=m1 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {M1: W/L 48 puts it at IC ~0.05 at 0.6 uA (weak inversion, dV error ~3%); 48 um2 for the K-array mismatch budget; well on its source VDDA} 90 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=m2 l=1u w=48u ng=6 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VR}
T {M2: K = 24 units of M1, n-well on VR (VSB = 0); one instance: the kit draws its mismatch with sigma/sqrt(m W L), the 24 units' sum} 90 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=m3a l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=m3a}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M3 diode, 4 x (4/10) in series: W/L 0.1, gm/I ~10 (moderate inversion) and 160 um2 for matching; error divides by ln K} 90 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=m3b l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=m3a}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=m3c l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=m3b}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=m3c}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=m3d l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=m3c}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=m4a l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 990 0 0 {name=l27 sig_type=std_logic lab=m4a}
C {lab_pin.sym} 20 960 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M4 = M3 (1:1 mirror into M1)} 90 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=m4b l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=m4a}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 1150 0 0 {name=l31 sig_type=std_logic lab=m4b}
C {lab_pin.sym} 20 1120 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=m4c l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l33 sig_type=std_logic lab=m4b}
C {lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 1310 0 0 {name=l35 sig_type=std_logic lab=m4c}
C {lab_pin.sym} 20 1280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=m4d l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l37 sig_type=std_logic lab=m4c}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 1470 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=csa model=cap_cmim w=29.2u l=29.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l41 sig_type=std_logic lab=ta}
C {lab_pin.sym} 0 1630 0 0 {name=l42 sig_type=std_logic lab=VDDA}
T {Cs half A 1.28 pF: Cs = 2.56 pF centres fc (100 kHz at tt); switched plate on top (least parasitic)} 90 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=sa1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l43 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 1760 0 0 {name=l44 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1730 0 0 {name=l45 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 1760 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {phase 1: half A across VDDA-VR; Ron ~5 kohm: Ron Cs/2 ~6 ns << 35 ns} 90 1750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=sa2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l47 sig_type=std_logic lab=ta}
C {lab_pin.sym} 880 0 0 0 {name=l48 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 -30 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l50 sig_type=std_logic lab=VDDA}
T {phase 2: half A shorted} 990 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=csb model=cap_cmim w=29.2u l=29.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l51 sig_type=std_logic lab=tb}
C {lab_pin.sym} 900 190 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {Cs half B, on the other phase} 990 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=sb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 0 {name=l53 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 320 0 0 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 290 0 0 {name=l55 sig_type=std_logic lab=VR}
C {lab_pin.sym} 920 320 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=sb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l57 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 480 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 450 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 480 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 900 640 0 0 {name=cp model=cap_cmim w=103u l=103u m=1 spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l61 sig_type=std_logic lab=VR}
C {lab_pin.sym} 900 670 0 0 {name=l62 sig_type=std_logic lab=VDDA}
T {Cp 16 pF MIM VR-VDDA: VR ripple ~6 mV p-p (< 0.25 n UT); no gate leakage (DR-1)} 990 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=g1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 800 0 0 {name=l64 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 920 770 0 0 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 800 0 0 {name=l66 sig_type=std_logic lab=VDDA}
T {clock gate: n1 = NAND(CK1, EN_A), drives the phase-1 PMOS switches low-active} 990 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=g1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 0 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 960 0 0 {name=l68 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 930 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 960 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=g1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1090 0 0 {name=l71 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 1120 0 0 {name=l72 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 920 1150 0 0 {name=l73 sig_type=std_logic lab=g1m}
C {lab_pin.sym} 920 1120 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=g1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l75 sig_type=std_logic lab=g1m}
C {lab_pin.sym} 880 1280 0 0 {name=l76 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 1310 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1280 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1440 0 0 {name=g2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 1440 0 0 {name=l80 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 920 1410 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1440 0 0 {name=l82 sig_type=std_logic lab=VDDA}
T {n2 = NAND(CK2, EN_A)} 990 1430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=g2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 1600 0 0 {name=l84 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 1570 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1600 0 0 {name=l86 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=g2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l87 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 1760 0 0 {name=l88 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 920 1790 0 0 {name=l89 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 920 1760 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=g2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l91 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 1780 0 0 0 {name=l92 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 1820 30 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=p2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l95 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 160 0 0 {name=l96 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 130 0 0 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 160 0 0 {name=l98 sig_type=std_logic lab=VDDA}
T {p2 = CK2.EN_A, for the NMOS dump switch of the start-up capacitor} 1890 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=p2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l99 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 320 0 0 {name=l100 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 350 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 320 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=ien1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 480 0 0 {name=l104 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 1820 450 0 0 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 480 0 0 {name=l106 sig_type=std_logic lab=VDDA}
T {enb = not EN_A, for the NMOS power-down switch} 1890 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=ien2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 640 0 0 {name=l108 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 1820 670 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 640 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=pd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 800 0 0 {name=l112 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 1820 770 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 800 0 0 {name=l114 sig_type=std_logic lab=VDDA}
T {power-down: M1, M2 gates to VDDA} 1890 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=pd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l115 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 1780 960 0 0 {name=l116 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 990 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 960 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {power-down: mirror gates to VSS} 1890 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1120 0 0 {name=cx model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l119 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1800 1150 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {start-up: 2 fF (least MIM) charged to VDDA on phase 1 and dumped onto X on phase 2: ~4 nA (< 1% of I_PTAT)} 1890 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=sx1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 0 {name=l121 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1780 1280 0 0 {name=l122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 1250 0 0 {name=l123 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 1280 0 0 {name=l124 sig_type=std_logic lab=VDDA}
T {start-up switches 0.15/1: tens of kohm spread the 2 fF transfer over about 0.1 ns (0.3/0.13 switched it in picoseconds, where ngspice's steps collapsed)} 1890 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1440 0 0 {name=sx2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l125 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1780 1440 0 0 {name=l126 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 1470 0 0 {name=l127 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 1440 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=sd l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l129 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 1600 0 0 {name=l130 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 1820 1630 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {loop sense: sinks a copy of the loop current (W/L 1/7 of M3); holds X low above ~5% of I_PTAT} 1890 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1760 0 0 {name=cxk model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 0 {name=l133 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l134 sig_type=std_logic lab=VDDA}
T {40 fF to VDDA: X starts high at a fast power-up, so the reference is kicked at once} 1890 1750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=px l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l135 sig_type=std_logic lab=X}
C {lab_pin.sym} 2680 0 0 0 {name=l136 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 2720 -30 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 0 0 0 {name=l138 sig_type=std_logic lab=VDDA}
T {X high while disabled: BIAS_OK falls at once with EN_A} 2790 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=inj l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2680 160 0 0 {name=l140 sig_type=std_logic lab=X}
C {lab_pin.sym} 2720 190 0 0 {name=l141 sig_type=std_logic lab=inj}
C {lab_pin.sym} 2720 160 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {injection: pulls vbp low (M1, M2 on) while X is high; weak (W/L 1/27) to limit the overshoot} 2790 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=inje l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 0 {name=l143 sig_type=std_logic lab=inj}
C {lab_pin.sym} 2680 320 0 0 {name=l144 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 2720 350 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 320 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {no injection while disabled} 2790 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 480 0 0 {name=st1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 510 0 0 {name=l147 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2680 480 0 0 {name=l148 sig_type=std_logic lab=X}
C {lab_pin.sym} 2720 450 0 0 {name=l149 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 480 0 0 {name=l150 sig_type=std_logic lab=VDDA}
T {Schmitt inverter X -> BIAS_OK (hysteresis on a slow node)} 2790 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 640 0 0 {name=st2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l151 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2680 640 0 0 {name=l152 sig_type=std_logic lab=X}
C {lab_pin.sym} 2720 610 0 0 {name=l153 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2720 640 0 0 {name=l154 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=st3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l155 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2680 800 0 0 {name=l156 sig_type=std_logic lab=X}
C {lab_pin.sym} 2720 830 0 0 {name=l157 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2720 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 960 0 0 {name=st4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2680 960 0 0 {name=l160 sig_type=std_logic lab=X}
C {lab_pin.sym} 2720 990 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 960 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1120 0 0 {name=st5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1150 0 0 {name=l163 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2680 1120 0 0 {name=l164 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2720 1090 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1120 0 0 {name=l166 sig_type=std_logic lab=VDDA}
T {Schmitt feedback devices} 2790 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1280 0 0 {name=st6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1250 0 0 {name=l167 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2680 1280 0 0 {name=l168 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2720 1310 0 0 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 1280 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p2 lab=CK1}
C {ipin.sym} -400 90 0 0 {name=p3 lab=CK2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_A}
C {opin.sym} -400 150 0 0 {name=p5 lab=VBN_REF}
C {opin.sym} -400 180 0 0 {name=p6 lab=BIAS_OK}
T {ref_scbeta: switched-capacitor beta-multiplier. dV = VDDA - VR = n UT ln K (K = 24), I_PTAT = Cs f dV} -400 270 0 0 0.3 0.3 {}
T {M1 (1 unit, well on VDDA) and M2 (24 units, well on VR): both VSB = 0, so dV carries the same n as the filter's pairs} -400 300 0 0 0.3 0.3 {}
T {Cs: two ping-pong halves, each charged across VDDA-VR on its phase and shorted on the other; Cp (MIM) holds VR} -400 330 0 0 0.3 0.3 {}
T {start-up: X high pulls vbp low; a 2 fF switched capacitor lifts X, the loop's NMOS copy holds it low above ~1% of I_PTAT} -400 360 0 0 0.3 0.3 {}

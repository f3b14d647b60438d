v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=ca l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {NMOS copy of M3: same 4 x (4/10) stack and gm/I (~10), 160 um2: copy error 1.4% at 3 sigma, not divided by ln K} 90 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=cb l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=cc l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=cc}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=cd l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=cc}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=d1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l17 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 610 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {alpha diode, unit 1 of 2 (the tails' unit)} 90 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=d2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {alpha diode, unit 2 of 2} 90 790 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=ct model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l25 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 0 990 0 0 {name=l26 sig_type=std_logic lab=VDDA}
T {Ct 4 pF MIM to VDDA: with the diode's 1/gm and the line's gate capacitance a pole near 150 kHz against the 2 MHz ripple; returns to VDDA (DR-1 rule). No resistor: the kit's r3_cmc resistor met NaN at clock edges (docs/failures.md)} 90 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=t1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l27 sig_type=std_logic lab=ITAIL1}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1120 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {tail unit 10/10: 100 um2, W >= 2 um (DR-6), gm/I ~19, Vdsat ~0.1 V; I_PTAT/alpha = 0.26 uA (ITAIL1..4 into the pairs, ICM1..4 into the CMFB)} 90 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=t2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=ITAIL2}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1250 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1280 0 0 {name=l34 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=t3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l35 sig_type=std_logic lab=ITAIL3}
C {lab_pin.sym} -20 1440 0 0 {name=l36 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1410 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1440 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=t4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=ITAIL4}
C {lab_pin.sym} -20 1600 0 0 {name=l40 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1570 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1600 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=c1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l43 sig_type=std_logic lab=ICM1}
C {lab_pin.sym} -20 1760 0 0 {name=l44 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1730 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1760 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=c2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l47 sig_type=std_logic lab=ICM2}
C {lab_pin.sym} 880 0 0 0 {name=l48 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 920 -30 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=c3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l51 sig_type=std_logic lab=ICM3}
C {lab_pin.sym} 880 160 0 0 {name=l52 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 920 130 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 160 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=c4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 0 {name=l55 sig_type=std_logic lab=ICM4}
C {lab_pin.sym} 880 320 0 0 {name=l56 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 920 290 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 320 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=v l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 480 0 0 {name=l60 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 920 450 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 480 0 0 {name=l62 sig_type=std_logic lab=VDDA}
T {VCM source: 4/10, 0.4 of a tail unit, 0.1 uA} 990 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=vn1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 640 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 670 0 0 {name=l65 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 920 640 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {VCM diode 3 x (0.3/10), strong inversion near its zero-TC point: 0.45 / 0.49 / 0.41 V at tt / ss 0 C / ff 70 C (gm_cell allows 0.37-0.74 / 0.40-0.54 / 0.34-0.93)} 990 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=vn2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l67 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 880 800 0 0 {name=l68 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 830 0 0 {name=l69 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 920 800 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 960 0 0 {name=vn3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l71 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 880 960 0 0 {name=l72 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 990 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 960 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1120 0 0 {name=cv model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 900 1150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {1 pF keeps VCM quiet (it biases the cascodes and the CMFB)} 990 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=ien1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1310 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1280 0 0 {name=l78 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 1250 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1280 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {enb = not EN_A} 990 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1440 0 0 {name=ien2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l81 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1440 0 0 {name=l82 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 1470 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1440 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=pd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l85 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 880 1600 0 0 {name=l86 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 920 1570 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1600 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {power-down: diode and tail line to VDDA} 990 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=pd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l89 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 1760 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 1790 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1760 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {power-down: VCM to VSS} 990 1750 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p2 lab=EN_A}
C {ipin.sym} -400 90 0 0 {name=p3 lab=VBN_REF}
C {opin.sym} -400 120 0 0 {name=p4 lab=ITAIL1}
C {opin.sym} -400 150 0 0 {name=p5 lab=ITAIL2}
C {opin.sym} -400 180 0 0 {name=p6 lab=ITAIL3}
C {opin.sym} -400 210 0 0 {name=p7 lab=ITAIL4}
C {opin.sym} -400 240 0 0 {name=p8 lab=ICM1}
C {opin.sym} -400 270 0 0 {name=p9 lab=ICM2}
C {opin.sym} -400 300 0 0 {name=p10 lab=ICM3}
C {opin.sym} -400 330 0 0 {name=p11 lab=ICM4}
C {opin.sym} -400 360 0 0 {name=p12 lab=VCM}
T {bias_dist: copies I_PTAT from VBN_REF (same NMOS stack as M3/M4) into an alpha = 2 PMOS diode array; every tail is one unit: I_tail = I_PTAT/2} -400 450 0 0 0.3 0.3 {}
T {the tail gate line vbpt is filtered by the alpha diode's own resistance (1/gm, about 100 kohm) and a MIM to VDDA (clock ripple); power-down pulls it to VDDA, VCM to VSS} -400 480 0 0 0.3 0.3 {}

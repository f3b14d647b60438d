v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 1400 0 {}
N 0 640 1400 640 {}
N 420 140 420 0 {}
N 420 340 420 640 {}
N 1000 80 1000 0 {}
N 1000 520 1000 640 {}
N 190 200 270 200 {}
N 190 240 270 240 {}
N 190 280 270 280 {}
N 570 200 650 200 {}
N 650 200 650 140 {}
N 650 140 850 140 {}
N 650 200 690 200 {}
N 570 240 610 240 {}
N 1150 140 1190 140 {}
N 1150 180 1190 180 {}
N 1150 220 1190 220 {}
N 1150 260 1190 260 {}
N 1150 300 1190 300 {}
N 1150 340 1190 340 {}
N 1150 380 1190 380 {}
N 1150 420 1190 420 {}
N 1150 460 1190 460 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 0 640 0 1 {name=p2 lab=VSS}
C {cells/ref_scbeta.sym} 420 160 0 0 {name=xref}
C {cells/bias_dist.sym} 1000 100 0 0 {name=xbias}
C {ipin.sym} 190 200 0 0 {name=p3 lab=CK1}
C {ipin.sym} 190 240 0 0 {name=p4 lab=CK2}
C {ipin.sym} 190 280 0 0 {name=p5 lab=EN_A}
C {opin.sym} 690 200 0 0 {name=p6 lab=VBN_REF}
C {opin.sym} 610 240 0 0 {name=p7 lab=BIAS_OK}
C {lab_pin.sym} 850 180 0 0 {name=l8 sig_type=std_logic lab=EN_A}
C {opin.sym} 1190 140 0 0 {name=p9 lab=ITAIL1}
C {opin.sym} 1190 180 0 0 {name=p10 lab=ITAIL2}
C {opin.sym} 1190 220 0 0 {name=p11 lab=ITAIL3}
C {opin.sym} 1190 260 0 0 {name=p12 lab=ITAIL4}
C {opin.sym} 1190 300 0 0 {name=p13 lab=ICM1}
C {opin.sym} 1190 340 0 0 {name=p14 lab=ICM2}
C {opin.sym} 1190 380 0 0 {name=p15 lab=ICM3}
C {opin.sym} 1190 420 0 0 {name=p16 lab=ICM4}
C {opin.sym} 1190 460 0 0 {name=p17 lab=VCM}
T {core: ref_scbeta and bias_dist as one cell} 0 -250 0 0 0.8 0.8 {}
T {The drawn, listed leaf: the NMOS mirrors (M3, M4) and the bias copy share one drawn array, so their match is the
layout's. VBN_REF carries I_PTAT from the reference to the copy; EN_A powers both down; BIAS_OK rises once the
reference runs and falls when the loop current or the clock is lost.} 0 -180 0 0 0.35 0.35 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 3140 0 {}
N 0 780 3140 780 {}
N 320 200 340 200 {}
N 340 200 340 150 {}
N 340 150 320 150 {}
N 320 170 320 150 {}
N 320 150 320 0 {}
N 480 200 500 200 {}
N 500 200 500 150 {}
N 500 150 480 150 {}
N 480 170 480 150 {}
N 480 150 480 0 {}
N 280 200 260 200 {}
N 260 200 260 300 {}
N 320 230 320 300 {}
N 440 200 420 200 {}
N 420 200 420 300 {}
N 480 230 480 300 {}
N 320 300 320 330 {}
N 320 390 320 410 {}
N 320 470 320 490 {}
N 320 550 320 570 {}
N 320 630 320 650 {}
N 320 360 340 360 {}
N 320 440 340 440 {}
N 320 520 340 520 {}
N 320 600 340 600 {}
N 320 680 340 680 {}
N 340 680 340 730 {}
N 340 730 320 730 {}
N 320 710 320 730 {}
N 320 730 320 780 {}
N 340 360 340 440 {}
N 340 440 340 520 {}
N 340 520 340 600 {}
N 340 600 340 680 {}
N 280 360 220 360 {}
N 280 440 220 440 {}
N 280 520 220 520 {}
N 280 600 220 600 {}
N 280 680 220 680 {}
N 220 360 220 440 {}
N 220 440 220 520 {}
N 220 520 220 600 {}
N 220 600 220 680 {}
N 120 520 220 520 {}
N 580 90 580 0 {}
N 580 150 580 300 {}
N 960 200 980 200 {}
N 980 200 980 150 {}
N 980 150 960 150 {}
N 960 170 960 150 {}
N 960 150 960 0 {}
N 920 200 900 200 {}
N 900 200 900 300 {}
N 960 230 960 260 {}
N 960 260 990 260 {}
N 1160 200 1180 200 {}
N 1180 200 1180 150 {}
N 1180 150 1160 150 {}
N 1160 170 1160 150 {}
N 1160 150 1160 0 {}
N 1120 200 1100 200 {}
N 1100 200 1100 300 {}
N 1160 230 1160 260 {}
N 1160 260 1190 260 {}
N 1360 200 1380 200 {}
N 1380 200 1380 150 {}
N 1380 150 1360 150 {}
N 1360 170 1360 150 {}
N 1360 150 1360 0 {}
N 1320 200 1300 200 {}
N 1300 200 1300 300 {}
N 1360 230 1360 260 {}
N 1360 260 1390 260 {}
N 1560 200 1580 200 {}
N 1580 200 1580 150 {}
N 1580 150 1560 150 {}
N 1560 170 1560 150 {}
N 1560 150 1560 0 {}
N 1520 200 1500 200 {}
N 1500 200 1500 300 {}
N 1560 230 1560 260 {}
N 1560 260 1590 260 {}
N 1760 200 1780 200 {}
N 1780 200 1780 150 {}
N 1780 150 1760 150 {}
N 1760 170 1760 150 {}
N 1760 150 1760 0 {}
N 1720 200 1700 200 {}
N 1700 200 1700 300 {}
N 1760 230 1760 260 {}
N 1760 260 1790 260 {}
N 1960 200 1980 200 {}
N 1980 200 1980 150 {}
N 1980 150 1960 150 {}
N 1960 170 1960 150 {}
N 1960 150 1960 0 {}
N 1920 200 1900 200 {}
N 1900 200 1900 300 {}
N 1960 230 1960 260 {}
N 1960 260 1990 260 {}
N 2160 200 2180 200 {}
N 2180 200 2180 150 {}
N 2180 150 2160 150 {}
N 2160 170 2160 150 {}
N 2160 150 2160 0 {}
N 2120 200 2100 200 {}
N 2100 200 2100 300 {}
N 2160 230 2160 260 {}
N 2160 260 2190 260 {}
N 2360 200 2380 200 {}
N 2380 200 2380 150 {}
N 2380 150 2360 150 {}
N 2360 170 2360 150 {}
N 2360 150 2360 0 {}
N 2320 200 2300 200 {}
N 2300 200 2300 300 {}
N 2360 230 2360 260 {}
N 2360 260 2390 260 {}
N 2560 200 2580 200 {}
N 2580 200 2580 150 {}
N 2580 150 2560 150 {}
N 2560 170 2560 150 {}
N 2560 150 2560 0 {}
N 2520 200 2500 200 {}
N 2500 200 2500 300 {}
N 260 300 320 300 {}
N 320 300 420 300 {}
N 420 300 480 300 {}
N 480 300 580 300 {}
N 900 300 1100 300 {}
N 1100 300 1300 300 {}
N 1300 300 1500 300 {}
N 1500 300 1700 300 {}
N 1700 300 1900 300 {}
N 1900 300 2100 300 {}
N 2100 300 2300 300 {}
N 2300 300 2500 300 {}
N 580 300 900 300 {}
N 2560 230 2560 300 {}
N 2560 300 2560 330 {}
N 2560 300 2620 300 {}
N 2620 300 2740 300 {}
N 2520 360 2520 330 {}
N 2520 330 2560 330 {}
N 2560 390 2560 410 {}
N 2520 440 2520 410 {}
N 2520 410 2560 410 {}
N 2560 470 2560 780 {}
N 2560 360 2600 360 {}
N 2560 440 2600 440 {}
N 2600 360 2600 440 {}
N 2600 440 2600 780 {}
N 2520 440 2520 500 {}
N 2520 500 2740 500 {}
N 2740 500 2740 440 {}
N 2840 370 2840 390 {}
N 2840 450 2840 780 {}
N 2780 270 2780 0 {}
N 2780 330 2780 370 {}
N 2780 370 2780 410 {}
N 2780 370 2840 370 {}
N 2840 370 2880 370 {}
N 2780 300 2800 300 {}
N 2800 300 2800 440 {}
N 2780 440 2800 440 {}
N 2800 440 2800 490 {}
N 2800 490 2780 490 {}
N 2780 470 2780 490 {}
N 2780 490 2780 780 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 0 780 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=d1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=d2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=mcc l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=mcd l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=mccc l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=mcb l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=mca l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {ipin.sym} 120 520 0 0 {name=p3 lab=VBN_REF}
C {sg13g2_pr/cap_cmim.sym} 580 120 2 0 {name=ct model=cap_cmim w=30u l=30u m=3 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 0 0 {name=t1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 990 260 0 0 {name=p5 lab=ITAIL1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=t2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 1190 260 0 0 {name=p6 lab=ITAIL2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=t3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 1390 260 0 0 {name=p7 lab=ITAIL3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 200 0 0 {name=t4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 1590 260 0 0 {name=p8 lab=ITAIL4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=c1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 1790 260 0 0 {name=p9 lab=ICM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 200 0 0 {name=c2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 1990 260 0 0 {name=p10 lab=ICM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 200 0 0 {name=c3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 2190 260 0 0 {name=p11 lab=ICM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 200 0 0 {name=c4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {opin.sym} 2390 260 0 0 {name=p12 lab=ICM4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 200 0 0 {name=v l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 360 0 0 {name=vr l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 440 0 0 {name=vs l=34u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2840 420 0 0 {name=cv model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 300 0 0 {name=vf l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 440 0 0 {name=vk l=34u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 2620 300 0 0 {name=l14 sig_type=std_logic lab=vg}
C {lab_wire.sym} 2740 500 0 0 {name=l15 sig_type=std_logic lab=vs}
C {opin.sym} 2880 370 0 0 {name=p14 lab=VCM}
C {ipin.sym} 3000 700 0 0 {name=p15 lab=EN_A}
C {lab_wire.sym} 1290 300 0 0 {name=l13 sig_type=std_logic lab=vbpt}
T {bias_dist: the I_PTAT copy into the alpha diode, the tail line vbpt to eight tails, and VCM} 0 -170 0 0 0.8 0.8 {}
T {I_tail = I_PTAT/alpha, alpha = 2 (about 0.26 uA at 27 C); every tail one unit of the diode array.  Budget ~1.8 uA.  Ports: VDDA VSS EN_A VBN_REF ITAIL1..4 ICM1..4 VCM} 0 -100 0 0 0.4 0.4 {}
T {alpha diode d1, d2 (10/10 each):
2 units of the tail (alpha = 2)

Ct 30 x 30 um m=3: 4 pF MIM to VDDA
(3 units of 30 um), the tail line's
ripple filter} 380 330 0 0 0.28 0.28 {}
T {bias copy of M3: the same cascoded
4 x (4/10) stack under a 40/1 ng=4
cascode (RV-4: its drain at vbpt no
longer matters); top to bottom
mcc, mcd, mccc, mcb, mca} 380 560 0 0 0.28 0.28 {}
T {tails t1-t4 (ITAIL1..4, into each pair's common source) and c1-c4 (ICM1..4, the CMFB tails):
10/10 units (100 um2, W >= 2 um: DR-6), I_PTAT/alpha each} 900 340 0 0 0.28 0.28 {}
T {VCM (RV-9): the loads' cascode VGS plus about 0.16 V at every corner, which
leaves the tails about 0.23 V at ss 0 C 1.08 V: 0.410 / 0.455 / 0.371 V, window
203 / 129 / 109 mV (tt / slow_cold / fast_hot; the noise bench's cm_window_mv)
v 2/10 (I_tail 0.2, 0.055 uA) into vr 0.7/1 on vs 0.25/34,
both diodes: vg = V(vs) + VGS(vr); vs moderate inversion
(W/L 1/136) tracks the NMOS cascode's VGS over corners
vf 0.7/1 follows vg onto VCM; vk 0.25/34 (gate on vs, a copy
of vs) sets its current: VCM = V(vs); output resistance 1/gm
of vf, 0.44-0.49 Mohm; both branches at half the first cut's
current (v 4/10, vs and vk 0.25/17: 0.25-0.29 Mohm): vs's density
and VGS stay, vr's and vf's VGS fall alike, 0.11 uA less
cv 25.8 x 25.8 um MIM on VCM to VSS: VCM's own AC ground (on vg instead,
the CM loops lost 6-8 deg: VCM couples into them through the cascodes)} 1700 560 0 0 0.28 0.28 {}
T {EN_A: no device (RV-11). VDDA is clamped to VSS while EN
is low, so switches on VDDA could never act (pd2 on vbpt,
pd3 and its inverter on VCM went); the port stays} 2860 620 0 0 0.28 0.28 {}

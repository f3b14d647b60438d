v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 4940 0 {}
N -60 860 4940 860 {}
N 120 170 140 170 {}
N 140 170 140 120 {}
N 140 120 120 120 {}
N 120 140 120 120 {}
N 120 120 120 0 {}
N 260 170 280 170 {}
N 280 170 280 120 {}
N 280 120 260 120 {}
N 260 140 260 120 {}
N 260 120 260 0 {}
N 120 310 140 310 {}
N 140 310 140 410 {}
N 120 410 140 410 {}
N 140 410 140 460 {}
N 140 460 120 460 {}
N 120 440 120 460 {}
N 120 460 120 860 {}
N 120 200 120 230 {}
N 120 230 120 280 {}
N 120 230 260 230 {}
N 260 200 260 230 {}
N 120 340 120 380 {}
N 80 170 60 170 {}
N 60 170 60 240 {}
N 60 240 60 310 {}
N 60 310 80 310 {}
N 20 240 60 240 {}
N 420 170 440 170 {}
N 440 170 440 120 {}
N 440 120 420 120 {}
N 420 140 420 120 {}
N 420 120 420 0 {}
N 420 290 440 290 {}
N 440 290 440 340 {}
N 440 340 420 340 {}
N 420 320 420 340 {}
N 420 340 420 860 {}
N 380 170 360 170 {}
N 360 170 360 230 {}
N 360 230 360 290 {}
N 360 290 380 290 {}
N 260 230 330 230 {}
N 330 230 360 230 {}
N 420 200 420 230 {}
N 420 230 420 260 {}
N 420 230 470 230 {}
N 680 170 700 170 {}
N 700 170 700 120 {}
N 700 120 680 120 {}
N 680 140 680 120 {}
N 680 120 680 0 {}
N 820 170 840 170 {}
N 840 170 840 120 {}
N 840 120 820 120 {}
N 820 140 820 120 {}
N 820 120 820 0 {}
N 680 310 700 310 {}
N 700 310 700 410 {}
N 680 410 700 410 {}
N 700 410 700 460 {}
N 700 460 680 460 {}
N 680 440 680 460 {}
N 680 460 680 860 {}
N 680 200 680 230 {}
N 680 230 680 280 {}
N 680 230 820 230 {}
N 820 200 820 230 {}
N 680 340 680 380 {}
N 640 170 620 170 {}
N 620 170 620 240 {}
N 620 240 620 310 {}
N 620 310 640 310 {}
N 580 240 620 240 {}
N 980 170 1000 170 {}
N 1000 170 1000 120 {}
N 1000 120 980 120 {}
N 980 140 980 120 {}
N 980 120 980 0 {}
N 980 290 1000 290 {}
N 1000 290 1000 340 {}
N 1000 340 980 340 {}
N 980 320 980 340 {}
N 980 340 980 860 {}
N 940 170 920 170 {}
N 920 170 920 230 {}
N 920 230 920 290 {}
N 920 290 940 290 {}
N 820 230 890 230 {}
N 890 230 920 230 {}
N 980 200 980 230 {}
N 980 230 980 260 {}
N 980 230 1030 230 {}
N 1280 320 1260 320 {}
N 1260 320 1260 270 {}
N 1260 270 1280 270 {}
N 1280 290 1280 270 {}
N 1280 270 1280 0 {}
N 1200 320 1220 320 {}
N 1220 320 1220 270 {}
N 1220 270 1200 270 {}
N 1200 290 1200 270 {}
N 1200 270 1200 0 {}
N 1200 350 1200 370 {}
N 1200 370 1280 370 {}
N 1280 350 1280 370 {}
N 1280 370 1340 370 {}
N 1340 370 1360 370 {}
N 1360 370 1360 320 {}
N 1320 320 1360 320 {}
N 1360 320 1440 320 {}
N 1480 320 1500 320 {}
N 1500 320 1500 270 {}
N 1500 270 1480 270 {}
N 1480 290 1480 270 {}
N 1480 270 1480 250 {}
N 1280 370 1280 410 {}
N 1480 350 1480 390 {}
N 1480 390 1480 410 {}
N 1280 470 1280 490 {}
N 1280 550 1280 570 {}
N 1280 630 1280 650 {}
N 1280 710 1280 730 {}
N 1280 440 1260 440 {}
N 1280 520 1260 520 {}
N 1280 600 1260 600 {}
N 1280 680 1260 680 {}
N 1280 760 1260 760 {}
N 1280 790 1280 810 {}
N 1280 810 1280 860 {}
N 1260 810 1280 810 {}
N 1260 440 1260 520 {}
N 1260 520 1260 600 {}
N 1260 600 1260 680 {}
N 1260 680 1260 760 {}
N 1260 760 1260 810 {}
N 1480 470 1480 490 {}
N 1480 550 1480 570 {}
N 1480 630 1480 650 {}
N 1480 710 1480 730 {}
N 1480 440 1500 440 {}
N 1480 520 1500 520 {}
N 1480 600 1500 600 {}
N 1480 680 1500 680 {}
N 1480 760 1500 760 {}
N 1480 790 1480 810 {}
N 1480 810 1480 860 {}
N 1500 810 1480 810 {}
N 1500 440 1500 520 {}
N 1500 520 1500 600 {}
N 1500 600 1500 680 {}
N 1500 680 1500 760 {}
N 1500 760 1500 810 {}
N 1320 440 1400 440 {}
N 1320 520 1400 520 {}
N 1320 600 1400 600 {}
N 1320 680 1400 680 {}
N 1320 760 1400 760 {}
N 1440 440 1400 440 {}
N 1440 520 1400 520 {}
N 1440 600 1400 600 {}
N 1440 680 1400 680 {}
N 1440 760 1400 760 {}
N 1400 390 1480 390 {}
N 1400 390 1400 440 {}
N 1400 440 1400 520 {}
N 1400 520 1400 600 {}
N 1400 600 1400 680 {}
N 1400 680 1400 760 {}
N 1480 250 1570 250 {}
N 1570 250 1880 250 {}
N 1880 250 2100 250 {}
N 1570 90 1570 0 {}
N 1570 150 1570 250 {}
N 1880 90 1900 90 {}
N 1900 90 1900 40 {}
N 1900 40 1880 40 {}
N 1880 60 1880 40 {}
N 1880 40 1880 0 {}
N 1960 60 1960 0 {}
N 1960 120 1960 140 {}
N 1960 140 1880 140 {}
N 1880 120 1880 140 {}
N 1880 140 1880 160 {}
N 1880 220 1880 250 {}
N 1880 190 1900 190 {}
N 2100 90 2120 90 {}
N 2120 90 2120 40 {}
N 2120 40 2100 40 {}
N 2100 60 2100 40 {}
N 2100 40 2100 0 {}
N 2180 60 2180 0 {}
N 2180 120 2180 140 {}
N 2180 140 2100 140 {}
N 2100 120 2100 140 {}
N 2100 140 2100 160 {}
N 2100 220 2100 250 {}
N 2100 190 2120 190 {}
N 1480 390 1980 390 {}
N 1980 390 2020 390 {}
N 2580 120 2600 120 {}
N 2600 120 2600 70 {}
N 2600 70 2580 70 {}
N 2580 90 2580 70 {}
N 2580 70 2580 0 {}
N 2580 220 2600 220 {}
N 2600 220 2600 120 {}
N 2580 150 2580 170 {}
N 2580 170 2580 190 {}
N 2580 170 2420 170 {}
N 2420 170 2420 200 {}
N 2420 260 2420 860 {}
N 2580 350 2600 350 {}
N 2600 350 2600 400 {}
N 2600 400 2580 400 {}
N 2580 380 2580 400 {}
N 2580 400 2580 860 {}
N 2580 250 2580 280 {}
N 2580 280 2580 320 {}
N 2670 170 2670 0 {}
N 2670 230 2670 280 {}
N 2800 200 2820 200 {}
N 2820 200 2820 150 {}
N 2820 150 2800 150 {}
N 2800 170 2800 150 {}
N 2800 150 2800 0 {}
N 2800 230 2800 280 {}
N 2960 520 2980 520 {}
N 2980 520 2980 570 {}
N 2980 570 2960 570 {}
N 2960 550 2960 570 {}
N 2960 570 2960 860 {}
N 2960 450 2960 490 {}
N 2960 420 2980 420 {}
N 2980 420 2980 520 {}
N 2900 280 2900 420 {}
N 2900 420 2920 420 {}
N 2580 280 2670 280 {}
N 2670 280 2800 280 {}
N 2800 280 2900 280 {}
N 2900 280 3180 280 {}
N 3240 140 3260 140 {}
N 3260 140 3260 90 {}
N 3260 90 3240 90 {}
N 3240 110 3240 90 {}
N 3240 90 3240 0 {}
N 3240 240 3260 240 {}
N 3240 360 3260 360 {}
N 3240 460 3260 460 {}
N 3260 460 3260 510 {}
N 3260 510 3240 510 {}
N 3240 490 3240 510 {}
N 3240 510 3240 860 {}
N 3240 170 3240 190 {}
N 3240 190 3240 210 {}
N 3240 270 3240 300 {}
N 3240 300 3240 330 {}
N 3240 390 3240 410 {}
N 3240 410 3240 430 {}
N 3200 140 3180 140 {}
N 3200 240 3180 240 {}
N 3200 360 3180 360 {}
N 3200 460 3180 460 {}
N 3180 140 3180 240 {}
N 3180 240 3180 280 {}
N 3180 280 3180 360 {}
N 3180 360 3180 460 {}
N 3240 190 3400 190 {}
N 3400 190 3400 200 {}
N 3400 260 3400 270 {}
N 3400 230 3420 230 {}
N 3240 410 3400 410 {}
N 3400 410 3400 400 {}
N 3400 340 3400 330 {}
N 3400 370 3420 370 {}
N 3360 230 3340 230 {}
N 3340 230 3340 300 {}
N 3340 300 3340 370 {}
N 3340 370 3360 370 {}
N 3240 300 3340 300 {}
N 3340 300 3500 300 {}
N 3640 200 3640 0 {}
N 3640 240 3640 260 {}
N 3760 200 3760 0 {}
N 3760 240 3760 260 {}
N 3700 110 3700 0 {}
N 3700 170 3700 200 {}
N 3920 110 3920 0 {}
N 3920 170 3920 200 {}
N 4000 200 4020 200 {}
N 4020 200 4020 150 {}
N 4020 150 4000 150 {}
N 4000 170 4000 150 {}
N 4000 150 4000 0 {}
N 3670 200 3700 200 {}
N 3700 200 3730 200 {}
N 3790 200 3920 200 {}
N 3920 200 3960 200 {}
N 4000 520 4020 520 {}
N 4020 520 4020 570 {}
N 4020 570 4000 570 {}
N 4000 550 4000 570 {}
N 4000 570 4000 860 {}
N 4000 320 4020 320 {}
N 4000 420 4020 420 {}
N 4020 320 4020 420 {}
N 4020 420 4020 520 {}
N 4000 230 4000 280 {}
N 4000 280 4000 290 {}
N 4000 350 4000 370 {}
N 4000 370 4000 390 {}
N 4000 450 4000 490 {}
N 4000 280 3830 280 {}
N 3830 280 3830 310 {}
N 3830 370 3830 860 {}
N 4000 370 3890 370 {}
N 3890 370 3890 410 {}
N 3890 470 3890 860 {}
N 4280 200 4300 200 {}
N 4300 200 4300 150 {}
N 4300 150 4280 150 {}
N 4280 170 4280 150 {}
N 4280 150 4280 0 {}
N 4280 340 4300 340 {}
N 4300 340 4300 390 {}
N 4300 390 4280 390 {}
N 4280 370 4280 390 {}
N 4280 390 4280 860 {}
N 4240 200 4220 200 {}
N 4220 200 4220 280 {}
N 4220 280 4220 340 {}
N 4220 340 4240 340 {}
N 4000 280 4220 280 {}
N 4280 230 4280 270 {}
N 4280 270 4280 310 {}
N 4480 150 4500 150 {}
N 4500 150 4500 100 {}
N 4500 100 4480 100 {}
N 4480 120 4480 100 {}
N 4480 100 4480 0 {}
N 4620 150 4640 150 {}
N 4640 150 4640 100 {}
N 4640 100 4620 100 {}
N 4620 120 4620 100 {}
N 4620 100 4620 0 {}
N 4480 340 4500 340 {}
N 4500 340 4500 440 {}
N 4480 180 4480 210 {}
N 4480 210 4480 310 {}
N 4620 180 4620 210 {}
N 4480 210 4620 210 {}
N 4480 370 4480 410 {}
N 4440 150 4380 150 {}
N 4440 440 4380 440 {}
N 4380 150 4380 270 {}
N 4380 270 4380 440 {}
N 4280 270 4380 270 {}
N 4860 150 4880 150 {}
N 4880 150 4880 100 {}
N 4880 100 4860 100 {}
N 4860 120 4860 100 {}
N 4860 100 4860 0 {}
N 4860 270 4880 270 {}
N 4880 270 4880 320 {}
N 4880 320 4860 320 {}
N 4860 300 4860 320 {}
N 4860 320 4860 860 {}
N 4820 150 4800 150 {}
N 4800 150 4800 210 {}
N 4800 210 4800 270 {}
N 4800 270 4820 270 {}
N 4860 180 4860 210 {}
N 4860 210 4860 240 {}
N 4860 210 4900 210 {}
N 4620 210 4720 210 {}
N 4720 210 4800 210 {}
N 4720 180 4720 210 {}
N 4720 150 4740 150 {}
N 4740 150 4740 100 {}
N 4740 100 4720 100 {}
N 4720 120 4720 100 {}
N 4720 100 4720 0 {}
N 4480 470 4480 500 {}
N 4480 560 4480 860 {}
N 4480 440 4500 440 {}
N 2140 310 2140 290 {}
N 2140 290 2140 0 {}
N 2140 340 2160 340 {}
N 2160 340 2160 290 {}
N 2160 290 2140 290 {}
N 2140 370 2140 400 {}
N 2140 400 2280 400 {}
N 2140 430 2160 430 {}
N 2280 430 2300 430 {}
N 2100 460 2140 460 {}
N 2140 460 2280 460 {}
N 2280 460 2380 460 {}
N 2140 460 2140 520 {}
N 2140 550 2160 550 {}
N 2140 580 2140 600 {}
N 2140 600 2140 620 {}
N 2140 600 2240 600 {}
N 2140 650 2160 650 {}
N 2140 680 2140 860 {}
N 2240 660 2240 860 {}
N 2380 520 2380 860 {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -60 860 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 170 0 0 {name=g1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 170 0 0 {name=g1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 310 0 0 {name=g1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 410 0 0 {name=g1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {ipin.sym} 20 240 0 0 {name=p3 lab=CK1}
C {lab_pin.sym} 220 170 0 0 {name=l4 sig_type=std_logic lab=EN_A}
C {ipin.sym} 80 410 0 0 {name=p5 lab=EN_A}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 170 0 0 {name=p1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 290 0 0 {name=p1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 325 230 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 470 230 0 1 {name=l7 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 170 0 0 {name=g2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 170 0 0 {name=g2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 310 0 0 {name=g2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 410 0 0 {name=g2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {ipin.sym} 580 240 0 0 {name=p8 lab=CK2}
C {lab_pin.sym} 780 170 0 0 {name=l9 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 640 410 0 0 {name=l10 sig_type=std_logic lab=EN_A}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 170 0 0 {name=p2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 290 0 0 {name=p2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 885 230 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1030 230 0 1 {name=l12 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 1 {name=m1 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 320 0 0 {name=pd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1160 320 0 0 {name=l13 sig_type=std_logic lab=EN_A}
C {lab_wire.sym} 1340 370 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=m2 l=1u w=48u ng=6 m=24 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 1 {name=m4c l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 1 {name=m4d l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 1 {name=m4cc l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 1 {name=m4b l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 760 0 1 {name=m4a l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 440 0 0 {name=m3c l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=m3d l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=m3cc l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=m3b l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 760 0 0 {name=m3a l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 1540 250 0 0 {name=l15 sig_type=std_logic lab=VR}
C {sg13g2_pr/cap_cmim.sym} 1570 120 2 0 {name=cp model=cap_cmim w=30u l=30u m=12 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 90 0 0 {name=sa2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1840 90 0 0 {name=l16 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 1960 90 2 0 {name=csa model=cap_cmim w=29.6u l=29.6u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 190 2 1 {name=sa1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1840 190 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1900 190 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 90 0 0 {name=sb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2060 90 0 0 {name=l19 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 2180 90 2 0 {name=csb model=cap_cmim w=29.6u l=29.6u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 190 2 1 {name=sb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2060 190 0 0 {name=l20 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2120 190 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {opin.sym} 2020 390 0 0 {name=p22 lab=VBN_REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 120 0 0 {name=sx1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2540 120 0 0 {name=l24 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 220 0 0 {name=sx2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2540 220 0 0 {name=l25 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 2420 230 0 0 {name=cx model=cap_cmim w=2u l=2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 350 0 0 {name=sd l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2540 350 0 0 {name=l26 sig_type=std_logic lab=VBN_REF}
C {sg13g2_pr/cap_cmim.sym} 2670 200 2 0 {name=cxk model=cap_cmim w=2u l=2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 200 0 0 {name=px l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2760 200 0 0 {name=l27 sig_type=std_logic lab=EN_A}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 420 0 0 {name=inj l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2960 390 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 520 0 0 {name=inje l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2920 520 0 0 {name=l29 sig_type=std_logic lab=EN_A}
T {X} 2620 258 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 140 0 0 {name=st1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 240 0 0 {name=st2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3260 240 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 360 0 0 {name=st3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3260 360 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 460 0 0 {name=st4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 230 2 1 {name=st5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 370 2 1 {name=st6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3400 270 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 230 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3400 330 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3420 370 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 300 0 1 {name=l36 sig_type=std_logic lab=okx}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 220 3 0 {name=sh1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3610 200 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 220 3 0 {name=sh2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3640 260 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3760 260 0 0 {name=l39 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 3700 140 2 0 {name=chm model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3920 140 2 0 {name=chv model=cap_cmim w=8u l=8u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 200 0 0 {name=my l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 320 0 0 {name=sy1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3960 320 0 0 {name=l40 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 420 0 0 {name=sy2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3960 420 0 0 {name=l41 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 520 0 0 {name=sy3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3960 520 0 0 {name=l42 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cmim.sym} 3830 340 0 0 {name=cy0 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3890 440 0 0 {name=cy model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X hide_texts=true}
T {Y} 3955 258 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 200 0 0 {name=iy1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 340 0 0 {name=iy2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 150 0 0 {name=na2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 150 0 0 {name=na1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4580 150 0 0 {name=l43 sig_type=std_logic lab=okx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 340 0 0 {name=na3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4440 340 0 0 {name=l44 sig_type=std_logic lab=okx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 440 0 0 {name=na4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 150 0 0 {name=bo1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 270 0 0 {name=bo2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {opin.sym} 4900 210 0 0 {name=p45 lab=BIAS_OK}
T {NAND 0.5/0.13
inverter 0.5/0.13, 0.3/0.13} 170 470 0 0 0.28 0.28 {}
T {NAND 0.5/0.13
inverter 0.5/0.13, 0.3/0.13} 730 470 0 0 0.28 0.28 {}
T {M1 48/1 ng=6:
one unit (6 x 8/1
fingers), IC ~0.05
at 0.6 uA; well on
its source VDDA} 1300 95 0 0 0.28 0.28 {}
T {M2 48/1 ng=6 m=24:
K = 24 units of M1, n-well on
its source VR (VSB = 0)} 1520 275 0 0 0.28 0.28 {}
T {M3 (diode) and M4: 4 x (4/10) stacks
(160 um2, gm/I ~10) under a wide 40/1 ng=4
cascode, its gate on the same line: the
cascode holds the stack's drain at the same
~0.17 V in every branch, so M3, M4 and the
bias copy match whatever their drains do
(RV-4). Top to bottom: c, d, cc, b, a} 1530 440 0 0 0.28 0.28 {}
T {Cp 30 x 30 um m=12
16 pF MIM VR-VDDA
(12 units of 30 um:
the kit generator's
largest)} 1600 30 0 0 0.28 0.28 {}
T {Cs: two ping-pong halves csa, csb
(29.6 x 29.6 um MIM), each charged
across VDDA-VR on its phase and
shorted on the other; switches 0.3/0.13} 1820 275 0 0 0.28 0.28 {}
T {power-down:
vbp to VDDA
(0.5/0.13)} 1080 390 0 0 0.28 0.28 {}
T {cx 2 x 2 um (7.5 fF)
sx1, sx2 0.15/1
sd 0.15/10: loop sense,
W/L 1/7 of M3} 2610 460 0 0 0.28 0.28 {}
T {cxk 7.5 fF to VDDA: X
starts high at a fast
power-up, so the
reference is kicked
at once} 2610 300 0 0 0.28 0.28 {}
T {px 0.3/0.13: X high
while disabled: BIAS_OK
falls at once with EN_A} 2610 395 0 0 0.28 0.28 {}
T {start-up injection:
inj 0.15/4 pulls
vbp low (M1, M2 on)
while X is high;
weak (W/L 1/27)} 2995 560 0 0 0.28 0.28 {}
T {Schmitt inverter X -> okx
(hysteresis on a slow node):
st1-st4 0.3/0.5,
feedback st5, st6 0.3/0.5} 3280 470 0 0 0.28 0.28 {}
T {two-phase sample and hold
of vbp (sh1, sh2 0.15/1):
a stopped clock freezes hv,
so Y's pull-up my keeps its
last good value while the
loop decays; PMOS switches
(the lv NMOS leaks nA at
ff 70 C)} 3540 340 0 0 0.28 0.28 {}
T {my 1/1: a copy
of M1, about
I_PTAT/50: pulls
Y up} 4035 110 0 0 0.28 0.28 {}
T {p1 shares Y onto
cy (4.5 x 4.5 um),
p2 empties it to
VSS: Y sits near
0.2 V} 4035 300 0 0 0.28 0.28 {}
T {sy2, sy3 in series:
half the off-state
leakage of one at
ff 70 C (all 0.15/1)} 4035 400 0 0 0.28 0.28 {}
T {iy: Y -> oky, high
while the clock runs
(0.45/0.5, 0.15/0.5)} 4035 490 0 0 0.28 0.28 {}
T {cy0 3.5 x 3.5 um on Y} 3540 500 0 0 0.28 0.28 {}
T {NAND3 0.3/0.13
inverter 0.5/0.13,
0.3/0.13} 4520 580 0 0 0.28 0.28 {}
T {clock gate} 0 -154.14 0 0 0.45 0.45 {}
T {n1 = NAND(CK1, EN_A), n2 = NAND(CK2, EN_A), p1 = not n1, p2 = not n2: n1, n2 (low-active) drive the PMOS
switches, p1, p2 the NMOS ones; EN_A low opens every switch.} 0 -118.14 0 0 0.3 0.3 {}
T {beta-multiplier} 1100 -154.14 0 0 0.45 0.45 {}
T {dV = VDDA - VR = n UT ln K across M1 (one unit) and M2 (K = 24 units), both with VSB = 0, so n is the filter pairs' n; Cs (two
halves switched at f) makes R_sc = 1/(Cs f) between VDDA and VR: I_PTAT = Cs f dV. The M3/M4 mirror closes the loop; VBN_REF
carries the current to bias_dist.} 1100 -118.14 0 0 0.3 0.3 {}
T {loss detector X, start-up injector, Schmitt trigger} 2390 -154.14 0 0 0.45 0.45 {}
T {The loop current against the clock. A 7.5 fF switched capacitor charged to VDDA on phase
1 and dumped onto X on phase 2 through PMOS switches (passes to VDDA) pulls X up with ~Cx
VDDA f; the loop sense (W/L 1/7 of M3) pulls it down. X rises when the loop current falls
below about a tenth while the clock runs; then the injector pulls vbp low and the Schmitt
trigger drops okx.} 2390 -118.14 0 0 0.3 0.3 {}
T {clock-loss detector Y} 3540 -154.14 0 0 0.45 0.45 {}
T {The clock against the loop current. A PMOS copy of M1 (1/1, about
I_PTAT/50) pulls Y up; a 33 fF capacitor emptied to VSS each period pulls
it down, to about 0.2 V. A stopped clock (in any state) stops the pull-
down and Y rises past oky's threshold in 1 to 3 us (RV-1).} 3540 -118.14 0 0 0.3 0.3 {}
T {bias_ok} 4360 -154.14 0 0 0.45 0.45 {}
T {BIAS_OK = okx AND oky AND Z: low when the loop
current is lost (X), when the clock stops (Y), until
VDDA is in range and the loop current is up (Z, whose
'good' needs current) and at once with EN_A.} 4360 -118.14 0 0 0.3 0.3 {}
T {ref_scbeta: switched-capacitor beta-multiplier reference with start-up and bias_ok} -60 -296.14 0 0 0.8 0.8 {}
T {VDDA - VR = n UT ln K,  I_PTAT = Cs f n UT ln K (K = 24, f = 2 MHz):  about 0.53 uA at 27 C, PTAT;  budget 2 I_PTAT.  Ports: VDDA VSS CK1 CK2 EN_A VBN_REF BIAS_OK} -60 -226.14 0 0 0.4 0.4 {}
N 3500 300 3500 330 {}
C {sg13g2_pr/cap_cmim.sym} 3500 360 0 0 {name=cko model=cap_cmim w=2.6u l=6u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3500 390 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 4380 440 4380 470 {}
C {sg13g2_pr/cap_cmim.sym} 4380 500 0 0 {name=cky model=cap_cmim w=2.6u l=6u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4380 530 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {cko, cky: 2.6 x 6 um MIM (about
25 fF) on okx and oky: their
regenerative edges take some ns;
ngspice's steps across them did not
fail in 345 start-up runs, against
about 1 in 70 without (docs/failures.md)} 3480 560 0 0 0.28 0.28 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 150 0 0 {name=na5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4680 150 0 0 {name=l100 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 530 0 0 {name=na6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4440 530 0 0 {name=l101 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4480 530 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4760 210 0 0 {name=l103 sig_type=std_logic lab=okn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 340 0 0 {name=mz l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2100 340 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 430 0 0 {name=msp l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2100 430 0 0 {name=l105 sig_type=std_logic lab=VBN_REF}
C {lab_pin.sym} 2160 430 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 430 0 0 {name=mh l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2240 430 0 0 {name=l107 sig_type=std_logic lab=okn}
C {lab_pin.sym} 2300 430 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 550 0 0 {name=sz1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2100 550 0 0 {name=l109 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2160 550 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 650 0 0 {name=sz2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2100 650 0 0 {name=l111 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2160 650 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 630 0 0 {name=cz model=cap_cmim w=2u l=2u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2380 490 0 0 {name=czh model=cap_cmim w=10u l=3.5u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2100 460 0 0 {name=l113 sig_type=std_logic lab=Z}
T {supply and loop-current detector Z (below: its sizes)} 1700 890 0 0 0.45 0.45 {}
T {mz 2/0.3: M1 at a third of its length (about 3 x 11 nA) pulls Z up
through msp 0.15/2, gate VBN_REF, which passes it only once
VDDA > VBN_REF + VSG + VDS,sat: Z needs the supply as well as
the current (BIAS_OK rose at VDDA 0.69, 0.80, 0.94 V at ff 70 C,
tt, ss 0 C in the ramp bench on the extracted core).
mh 0.3/0.5 bypasses msp once BIAS_OK is high (okn low):
hysteresis} 1700 940 0 0 0.28 0.28 {}
T {sz1, sz2 0.15/1 empty cz (2 x 2 um, 7.5 fF) to VSS each
period: a sink of cz f V(Z), 18 nA at 1.2 V: the copy beats it
about twice over, so Z sits near VDDA (at 2/1, 11 nA, Z sat at
0.73 to 0.81 V, in the NAND's conducting range: 0.5 uA more
supply current at tt, docs/failures.md); czh
10 x 3.5 um (about 55 fF) holds Z: the charge that cz takes each
period drops Z by about 12 % (3.5 x 3.5 um let it drop by 30 %,
into the NAND's conducting range, each period). At any VDDA, no loop current leaves Z
at VSS: its 'good' needs current (RV-10)} 2300 940 0 0 0.28 0.28 {}
C {lab_pin.sym} 4500 440 0 1 {name=l114 sig_type=std_logic lab=VSS}

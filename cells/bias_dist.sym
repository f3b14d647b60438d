v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 0 130 0 {}
L 4 130 0 130 400 {}
L 4 130 400 -130 400 {}
L 4 -130 400 -130 0 {}
T {@symname} -120 425 0 0 0.3 0.3 {}
T {@name} -120 -45 0 0 0.3 0.3 {}
L 4 0 -20 0 0 {}
T {VDDA} -15 5 0 0 0.2 0.2 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDDA dir=inout}
L 4 0 400 0 420 {}
T {VSS} -12 382 0 0 0.2 0.2 {}
B 5 -2.5 417.5 2.5 422.5 {name=VSS dir=inout}
L 4 -150 80 -130 80 {}
T {EN_A} -124 73 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=EN_A dir=in}
L 4 -150 40 -130 40 {}
T {VBN_REF} -124 33 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBN_REF dir=in}
L 4 130 40 150 40 {}
T {ITAIL1} 124 33 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ITAIL1 dir=out}
L 4 130 80 150 80 {}
T {ITAIL2} 124 73 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=ITAIL2 dir=out}
L 4 130 120 150 120 {}
T {ITAIL3} 124 113 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=ITAIL3 dir=out}
L 4 130 160 150 160 {}
T {ITAIL4} 124 153 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=ITAIL4 dir=out}
L 4 130 200 150 200 {}
T {ICM1} 124 193 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=ICM1 dir=out}
L 4 130 240 150 240 {}
T {ICM2} 124 233 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=ICM2 dir=out}
L 4 130 280 150 280 {}
T {ICM3} 124 273 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=ICM3 dir=out}
L 4 130 320 150 320 {}
T {ICM4} 124 313 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=ICM4 dir=out}
L 4 130 360 150 360 {}
T {VCM} 124 353 0 1 0.2 0.2 {}
B 5 147.5 357.5 152.5 362.5 {name=VCM dir=out}

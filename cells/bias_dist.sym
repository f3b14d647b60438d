v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 260 {}
T {@symname} -80 265 0 0 0.3 0.3 {}
T {@name} -80 -45 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 7 -120 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN_A dir=in}
L 7 -120 40 -100 40 {}
T {EN_A} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN_REF dir=in}
L 7 -120 60 -100 60 {}
T {VBN_REF} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ITAIL1 dir=out}
L 7 -120 80 -100 80 {}
T {ITAIL1} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ITAIL2 dir=out}
L 7 -120 100 -100 100 {}
T {ITAIL2} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ITAIL3 dir=out}
L 7 -120 120 -100 120 {}
T {ITAIL3} -95 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ITAIL4 dir=out}
L 7 -120 140 -100 140 {}
T {ITAIL4} -95 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ICM1 dir=out}
L 7 -120 160 -100 160 {}
T {ICM1} -95 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ICM2 dir=out}
L 7 -120 180 -100 180 {}
T {ICM2} -95 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ICM3 dir=out}
L 7 -120 200 -100 200 {}
T {ICM3} -95 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ICM4 dir=out}
L 7 -120 220 -100 220 {}
T {ICM4} -95 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VCM dir=out}
L 7 -120 240 -100 240 {}
T {VCM} -95 234 0 0 0.2 0.2 {}

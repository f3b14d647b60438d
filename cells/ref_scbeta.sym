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
L 4 130 0 130 160 {}
L 4 130 160 -130 160 {}
L 4 -130 160 -130 0 {}
T {@symname} -120 185 0 0 0.3 0.3 {}
T {@name} -120 -45 0 0 0.3 0.3 {}
L 4 0 -20 0 0 {}
T {VDDA} -15 5 0 0 0.2 0.2 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDDA dir=inout}
L 4 0 160 0 180 {}
T {VSS} -12 142 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 -150 40 -130 40 {}
T {CK1} -124 33 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CK1 dir=in}
L 4 -150 80 -130 80 {}
T {CK2} -124 73 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=CK2 dir=in}
L 4 -150 120 -130 120 {}
T {EN_A} -124 113 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=EN_A dir=in}
L 4 130 40 150 40 {}
T {VBN_REF} 124 33 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VBN_REF dir=out}
L 4 130 80 150 80 {}
T {BIAS_OK} 124 73 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=BIAS_OK dir=out}

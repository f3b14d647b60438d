v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
T {@symname} -80 145 0 0 0.3 0.3 {}
T {@name} -80 -45 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 7 -120 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CK1 dir=in}
L 7 -120 40 -100 40 {}
T {CK1} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CK2 dir=in}
L 7 -120 60 -100 60 {}
T {CK2} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN_A dir=in}
L 7 -120 80 -100 80 {}
T {EN_A} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBN_REF dir=out}
L 7 -120 100 -100 100 {}
T {VBN_REF} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=BIAS_OK dir=out}
L 7 -120 120 -100 120 {}
T {BIAS_OK} -95 114 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=TAIL dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=ICM dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=VCM dir=in}
B 5 117.5 57.5 122.5 62.5 {name=CMO dir=out}
B 5 117.5 77.5 122.5 82.5 {name=CMG dir=in}
L 7 0 -120 0 -100 {}
T {VDDA} 5 -96 0 0 0.2 0.2 {}
L 7 0 120 0 100 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {INP} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {INN} -95 -26 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {TAIL} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {ICM} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {VCM} -95 54 0 0 0.2 0.2 {}
L 7 100 60 120 60 {}
T {CMO} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {CMG} 95 74 0 1 0.2 0.2 {}
T {gm} -20 -70 0 0 0.4 0.4 {}
T {@symname} -60 72 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.25 0.25 {}

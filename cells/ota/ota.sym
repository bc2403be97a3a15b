v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} 5 -118 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 104 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
T {INP} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
T {INN} -95 -46 0 0 0.15 0.15 {}
L 4 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=out}
T {OUTP} 95 -86 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=out}
T {OUTN} 95 -46 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=in}
T {VCM} -95 -6 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VINCM dir=out}
T {VINCM} 95 -6 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VBIAS_CM dir=out}
T {VBIAS_CM} 95 34 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IREF dir=in}
T {IREF} -95 34 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CMC dir=in}
T {CMC} -95 74 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}

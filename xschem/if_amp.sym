v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 200 100 200 {}
L 4 -100 -120 -100 200 {}
L 4 100 -120 100 200 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=OUTP dir=out}
B 5 -122.5 97.5 -117.5 102.5 {name=OUTN dir=out}
B 5 -122.5 137.5 -117.5 142.5 {name=S dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=FBP dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=FBN dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=CMA dir=out}
B 5 117.5 17.5 122.5 22.5 {name=CMB dir=in}
B 5 117.5 57.5 122.5 62.5 {name=VBF dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {INP} -95 -26 0 0 0.15 0.15 {}
T {INN} -95 14 0 0 0.15 0.15 {}
T {OUTP} -95 54 0 0 0.15 0.15 {}
T {OUTN} -95 94 0 0 0.15 0.15 {}
T {S} -95 134 0 0 0.15 0.15 {}
T {FBP} 59 -106 0 0 0.15 0.15 {}
T {FBN} 59 -66 0 0 0.15 0.15 {}
T {CMA} 59 -26 0 0 0.15 0.15 {}
T {CMB} 59 14 0 0 0.15 0.15 {}
T {VBF} 59 54 0 0 0.15 0.15 {}

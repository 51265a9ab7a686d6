v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 240 100 240 {}
L 4 -100 -100 -100 240 {}
L 4 100 -100 100 240 {}
L 4 -100 -60 -120 -60 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 20 -120 20 {}
L 4 -100 60 -120 60 {}
L 4 -100 100 -120 100 {}
L 4 -100 140 -120 140 {}
L 4 -100 180 -120 180 {}
L 4 -100 220 -120 220 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VDD dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=DA dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=DB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VB dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=GLO dir=out}
B 5 117.5 17.5 122.5 22.5 {name=GLOB dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=IA dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=IB dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=FA dir=inout}
B 5 -122.5 177.5 -117.5 182.5 {name=FB dir=inout}
B 5 -122.5 217.5 -117.5 222.5 {name=NB dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
T {DA} -95 -66 0 0 0.15 0.15 {}
T {DB} -95 -26 0 0 0.15 0.15 {}
T {VB} -95 14 0 0 0.15 0.15 {}
T {IA} -95 54 0 0 0.15 0.15 {}
T {IB} -95 94 0 0 0.15 0.15 {}
T {FA} -95 134 0 0 0.15 0.15 {}
T {FB} -95 174 0 0 0.15 0.15 {}
T {NB} -95 214 0 0 0.15 0.15 {}
T {VDD} 59 -66 0 0 0.15 0.15 {}
T {GLO} 59 -26 0 0 0.15 0.15 {}
T {GLOB} 47 14 0 0 0.15 0.15 {}
T {VSS} 59 54 0 0 0.15 0.15 {}

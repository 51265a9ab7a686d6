v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 4 -100 -100 -120 -100 {}
L 4 -100 -60 -120 -60 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 20 -120 20 {}
L 4 -100 60 -120 60 {}
L 4 -100 100 -120 100 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 117.5 -102.5 122.5 -97.5 {name=VDD dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=LOP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=LON dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=DA dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=DB dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LIA dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=LIB dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=LBA dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=LBB dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -160 0 0 0.2 0.2 {}
T {LOP} -95 -106 0 0 0.15 0.15 {}
T {LON} -95 -66 0 0 0.15 0.15 {}
T {LIA} -95 -26 0 0 0.15 0.15 {}
T {LIB} -95 14 0 0 0.15 0.15 {}
T {LBA} -95 54 0 0 0.15 0.15 {}
T {LBB} -95 94 0 0 0.15 0.15 {}
T {VDD} 59 -106 0 0 0.15 0.15 {}
T {DA} 71 -66 0 0 0.15 0.15 {}
T {DB} 71 -26 0 0 0.15 0.15 {}
T {VSS} 59 14 0 0 0.15 0.15 {}

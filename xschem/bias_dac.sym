v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VDD dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=D4 dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=VB dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=S dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -180 0 0 0.2 0.2 {}
T {VDD} -95 -146 0 0 0.15 0.15 {}
T {VSS} -95 -106 0 0 0.15 0.15 {}
T {D0} -95 -66 0 0 0.15 0.15 {}
T {D1} -95 -26 0 0 0.15 0.15 {}
T {D2} -95 14 0 0 0.15 0.15 {}
T {D3} -95 54 0 0 0.15 0.15 {}
T {D4} -95 94 0 0 0.15 0.15 {}
T {VB} 79 -146 0 0 0.15 0.15 {}
T {S} 85 -106 0 0 0.15 0.15 {}

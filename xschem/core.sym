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
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 100 120 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=DP dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=DN dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=S dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=RX dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=RR dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=GLO dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=GLOB dir=in}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {DP} -95 -106 0 0 0.15 0.15 {}
T {DN} -95 -66 0 0 0.15 0.15 {}
T {GLO} -95 14 0 0 0.15 0.15 {}
T {GLOB} -95 54 0 0 0.15 0.15 {}
T {S} 85 -106 0 0 0.15 0.15 {}
T {RX} 80 -66 0 0 0.15 0.15 {}
T {RR} 80 -26 0 0 0.15 0.15 {}
T {VSS} 75 94 0 0 0.15 0.15 {}

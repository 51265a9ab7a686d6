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
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -100 120 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GLO dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=GLOB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VB dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=CLK dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=RG dir=out}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {GLO} -95 -26 0 0 0.15 0.15 {}
T {GLOB} -95 14 0 0 0.15 0.15 {}
T {VB} -95 54 0 0 0.15 0.15 {}
T {CLK} -95 94 0 0 0.15 0.15 {}
T {RG} 79 -106 0 0 0.15 0.15 {}

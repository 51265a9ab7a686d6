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
L 4 -100 60 100 60 {}
L 4 -100 -120 -100 60 {}
L 4 100 -120 100 60 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GLO dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=GLOB dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=NB dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=CTLO dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=CTLI dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {GLO} -95 -26 0 0 0.15 0.15 {}
T {GLOB} -95 14 0 0 0.15 0.15 {}
T {NB} 79 -106 0 0 0.15 0.15 {}
T {CTLO} 59 -66 0 0 0.15 0.15 {}
T {CTLI} 63 -26 0 0 0.15 0.15 {}

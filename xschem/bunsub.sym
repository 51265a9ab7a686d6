v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 320 100 320 {}
L 4 -100 -20 -100 320 {}
L 4 100 -20 100 320 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RFP dir=in}
L 4 -120 80 -100 80 {}
T {RFP} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=RFN dir=in}
L 4 -120 120 -100 120 {}
T {RFN} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=LOP dir=in}
L 4 -120 160 -100 160 {}
T {LOP} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=LON dir=in}
L 4 -120 200 -100 200 {}
T {LON} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=IFP dir=out}
L 4 -120 240 -100 240 {}
T {IFP} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=IFN dir=out}
L 4 -120 280 -100 280 {}
T {IFN} -95 274 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLK dir=in}
L 4 100 0 120 0 {}
T {CLK} 60 -6 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=CMP_EN dir=in}
L 4 100 40 120 40 {}
T {CMP_EN} 60 34 0 0 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=D0 dir=in}
L 4 100 80 120 80 {}
T {D0} 60 74 0 0 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=D1 dir=in}
L 4 100 120 120 120 {}
T {D1} 60 114 0 0 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=D2 dir=in}
L 4 100 160 120 160 {}
T {D2} 60 154 0 0 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=D3 dir=in}
L 4 100 200 120 200 {}
T {D3} 60 194 0 0 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=D4 dir=in}
L 4 100 240 120 240 {}
T {D4} 60 234 0 0 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=DUTY_HI dir=out}
L 4 100 280 120 280 {}
T {DUTY_HI} 60 274 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}

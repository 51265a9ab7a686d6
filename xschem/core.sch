v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=S}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=RX}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=RD}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=RG}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=GLO}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=GLOB}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=90
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=DP}
C {lab_pin.sym} 20 -50 2 0 {name=l12 sig_type=std_logic lab=DP}
N -20 0 -40 0 {lab=GLO}
C {lab_pin.sym} -40 0 0 0 {name=l14 sig_type=std_logic lab=GLO}
N 20 30 20 50 {lab=S}
C {lab_pin.sym} 20 50 2 0 {name=l16 sig_type=std_logic lab=S}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {Ron about 15 ohm at peak Vov} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=90
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -30 220 -50 {lab=DP}
C {lab_pin.sym} 220 -50 2 0 {name=l22 sig_type=std_logic lab=DP}
N 180 0 160 0 {lab=GLOB}
C {lab_pin.sym} 160 0 0 0 {name=l24 sig_type=std_logic lab=GLOB}
N 220 30 220 50 {lab=S}
C {lab_pin.sym} 220 50 2 0 {name=l26 sig_type=std_logic lab=S}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as M1, other LO phase} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=90
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -30 420 -50 {lab=DN}
C {lab_pin.sym} 420 -50 2 0 {name=l32 sig_type=std_logic lab=DN}
N 380 0 360 0 {lab=GLO}
C {lab_pin.sym} 360 0 0 0 {name=l34 sig_type=std_logic lab=GLO}
N 420 30 420 50 {lab=S}
C {lab_pin.sym} 420 50 2 0 {name=l36 sig_type=std_logic lab=S}
N 420 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {same as M1} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
L=0.15
W=90
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -30 620 -50 {lab=DN}
C {lab_pin.sym} 620 -50 2 0 {name=l42 sig_type=std_logic lab=DN}
N 580 0 560 0 {lab=GLOB}
C {lab_pin.sym} 560 0 0 0 {name=l44 sig_type=std_logic lab=GLOB}
N 620 30 620 50 {lab=S}
C {lab_pin.sym} 620 50 2 0 {name=l46 sig_type=std_logic lab=S}
N 620 0 640 0 {lab=VSS}
C {lab_pin.sym} 640 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {same as M1} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 270 20 250 {lab=RX}
C {lab_pin.sym} 20 250 2 0 {name=l52 sig_type=std_logic lab=RX}
N -20 300 -40 300 {lab=GLO}
C {lab_pin.sym} -40 300 0 0 {name=l54 sig_type=std_logic lab=GLO}
N 20 330 20 350 {lab=S}
C {lab_pin.sym} 20 350 2 0 {name=l56 sig_type=std_logic lab=S}
N 20 300 40 300 {lab=VSS}
C {lab_pin.sym} 40 300 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {replica, 1/11 of a switch} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 270 220 250 {lab=RX}
C {lab_pin.sym} 220 250 2 0 {name=l62 sig_type=std_logic lab=RX}
N 180 300 160 300 {lab=GLOB}
C {lab_pin.sym} 160 300 0 0 {name=l64 sig_type=std_logic lab=GLOB}
N 220 330 220 350 {lab=S}
C {lab_pin.sym} 220 350 2 0 {name=l66 sig_type=std_logic lab=S}
N 220 300 240 300 {lab=VSS}
C {lab_pin.sym} 240 300 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {replica, other phase} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M7
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 270 420 250 {lab=RD}
C {lab_pin.sym} 420 250 2 0 {name=l72 sig_type=std_logic lab=RD}
N 380 300 360 300 {lab=RG}
C {lab_pin.sym} 360 300 0 0 {name=l74 sig_type=std_logic lab=RG}
N 420 330 420 350 {lab=S}
C {lab_pin.sym} 420 350 2 0 {name=l76 sig_type=std_logic lab=S}
N 420 300 440 300 {lab=VSS}
C {lab_pin.sym} 440 300 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {sensor reference, matched to M5} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 800 -30 800 -50 {lab=S}
C {lab_pin.sym} 800 -50 2 0 {name=l82 sig_type=std_logic lab=S}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {S decoupling, 7 pF} 760 70 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=Cw1 m=1 value=30f}
N 600 270 600 250 {lab=DP}
C {lab_pin.sym} 600 250 2 0 {name=l88 sig_type=std_logic lab=DP}
N 600 330 600 350 {lab=VSS}
C {lab_pin.sym} 600 350 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire est.} 560 370 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=Cw2 m=1 value=30f}
N 700 270 700 250 {lab=DN}
C {lab_pin.sym} 700 250 2 0 {name=l94 sig_type=std_logic lab=DN}
N 700 330 700 350 {lab=VSS}
C {lab_pin.sym} 700 350 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire est.} 660 370 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=Cw3 m=1 value=50f}
N 800 270 800 250 {lab=S}
C {lab_pin.sym} 800 250 2 0 {name=l100 sig_type=std_logic lab=S}
N 800 330 800 350 {lab=VSS}
C {lab_pin.sym} 800 350 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire est.} 760 370 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=Cw4 m=1 value=40f}
N 900 270 900 250 {lab=GLO}
C {lab_pin.sym} 900 250 2 0 {name=l106 sig_type=std_logic lab=GLO}
N 900 330 900 350 {lab=VSS}
C {lab_pin.sym} 900 350 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire est.} 860 370 0 0 0.2 0.2 {}
C {capa.sym} 1000 300 0 0 {name=Cw5 m=1 value=40f}
N 1000 270 1000 250 {lab=GLOB}
C {lab_pin.sym} 1000 250 2 0 {name=l112 sig_type=std_logic lab=GLOB}
N 1000 330 1000 350 {lab=VSS}
C {lab_pin.sym} 1000 350 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {wire est.} 960 370 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cw6 m=1 value=10f}
N 1100 270 1100 250 {lab=RX}
C {lab_pin.sym} 1100 250 2 0 {name=l118 sig_type=std_logic lab=RX}
N 1100 330 1100 350 {lab=VSS}
C {lab_pin.sym} 1100 350 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {wire est.} 1060 370 0 0 0.2 0.2 {}

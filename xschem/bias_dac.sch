v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=D0}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D1}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=D2}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=D3}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=D4}
C {opin.sym} -600 -120 0 0 {name=p8 lab=VB}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD
L=0.15
W=240
nf=48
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
N 20 -30 20 -50 {lab=T0}
C {lab_pin.sym} 20 -50 2 0 {name=l1 sig_type=std_logic lab=T0}
N -20 0 -40 0 {lab=T0}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=T0}
N 20 30 20 50 {lab=S}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=S}
N 20 0 40 0 {lab=S}
C {lab_pin.sym} 40 0 2 0 {name=l3a sig_type=std_logic lab=S}
T {string foot near switch threshold, body at S as the switches} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RU[30:0]
W=5.73
L=0.5
model=res_high_po
spiceprefix=X
mult=3}
N 150 -30 150 -50 {lab=T31,T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1}
C {lab_pin.sym} 150 -50 2 0 {name=l4 sig_type=std_logic lab=T31,T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1}
N 150 30 150 50 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {lab_pin.sym} 150 50 2 0 {name=l5 sig_type=std_logic lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
N 130 0 110 0 {lab=VSS}
C {lab_pin.sym} 110 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {one LSB, three in parallel for 1 k source} 90 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RT
W=1.41
L=4.4
model=res_high_po
spiceprefix=X
mult=1}
N 300 -30 300 -50 {lab=VDD}
C {lab_pin.sym} 300 -50 2 0 {name=l7 sig_type=std_logic lab=VDD}
N 300 30 300 50 {lab=T31}
C {lab_pin.sym} 300 50 2 0 {name=l8 sig_type=std_logic lab=T31}
N 280 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {sets string current, step under 1.2 % of duty} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIP[4:0]
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 330 20 350 {lab=NB4,NB3,NB2,NB1,NB0}
C {lab_pin.sym} 20 350 2 0 {name=l10 sig_type=std_logic lab=NB4,NB3,NB2,NB1,NB0}
N -20 300 -40 300 {lab=D4,D3,D2,D1,D0}
C {lab_pin.sym} -40 300 0 0 {name=l11 sig_type=std_logic lab=D4,D3,D2,D1,D0}
N 20 270 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 2 0 {name=l12 sig_type=std_logic lab=VDD}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 2 0 {name=l13 sig_type=std_logic lab=VDD}
T {input inverter} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MIN[4:0]
L=0.15
W=3
nf=1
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
N 20 420 20 400 {lab=NB4,NB3,NB2,NB1,NB0}
C {lab_pin.sym} 20 400 2 0 {name=l14 sig_type=std_logic lab=NB4,NB3,NB2,NB1,NB0}
N -20 450 -40 450 {lab=D4,D3,D2,D1,D0}
C {lab_pin.sym} -40 450 0 0 {name=l15 sig_type=std_logic lab=D4,D3,D2,D1,D0}
N 20 480 20 500 {lab=VSS}
C {lab_pin.sym} 20 500 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 20 450 40 450 {lab=VSS}
C {lab_pin.sym} 40 450 2 0 {name=l17 sig_type=std_logic lab=VSS}
T {input inverter} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MBP[4:0]
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 330 220 350 {lab=PB4,PB3,PB2,PB1,PB0}
C {lab_pin.sym} 220 350 2 0 {name=l18 sig_type=std_logic lab=PB4,PB3,PB2,PB1,PB0}
N 180 300 160 300 {lab=NB4,NB3,NB2,NB1,NB0}
C {lab_pin.sym} 160 300 0 0 {name=l19 sig_type=std_logic lab=NB4,NB3,NB2,NB1,NB0}
N 220 270 220 250 {lab=VDD}
C {lab_pin.sym} 220 250 2 0 {name=l20 sig_type=std_logic lab=VDD}
N 220 300 240 300 {lab=VDD}
C {lab_pin.sym} 240 300 2 0 {name=l21 sig_type=std_logic lab=VDD}
T {true-phase driver} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MBN[4:0]
L=0.15
W=3
nf=1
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
N 220 420 220 400 {lab=PB4,PB3,PB2,PB1,PB0}
C {lab_pin.sym} 220 400 2 0 {name=l22 sig_type=std_logic lab=PB4,PB3,PB2,PB1,PB0}
N 180 450 160 450 {lab=NB4,NB3,NB2,NB1,NB0}
C {lab_pin.sym} 160 450 0 0 {name=l23 sig_type=std_logic lab=NB4,NB3,NB2,NB1,NB0}
N 220 480 220 500 {lab=VSS}
C {lab_pin.sym} 220 500 2 0 {name=l24 sig_type=std_logic lab=VSS}
N 220 450 240 450 {lab=VSS}
C {lab_pin.sym} 240 450 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {true-phase driver} 140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MLP0[15:0]
L=0.15
W=27
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 180 520 200 {lab=T30,T28,T26,T24,T22,T20,T18,T16,T14,T12,T10,T8,T6,T4,T2,T0}
C {lab_pin.sym} 520 200 2 0 {name=l30 sig_type=std_logic lab=T30,T28,T26,T24,T22,T20,T18,T16,T14,T12,T10,T8,T6,T4,T2,T0}
N 480 150 460 150 {lab=PB0}
C {lab_pin.sym} 460 150 0 0 {name=l31 sig_type=std_logic lab=PB0}
N 520 120 520 100 {lab=A15,A14,A13,A12,A11,A10,A9,A8,A7,A6,A5,A4,A3,A2,A1,A0}
C {lab_pin.sym} 520 100 2 0 {name=l32 sig_type=std_logic lab=A15,A14,A13,A12,A11,A10,A9,A8,A7,A6,A5,A4,A3,A2,A1,A0}
N 520 150 540 150 {lab=VDD}
C {lab_pin.sym} 540 150 2 0 {name=l33 sig_type=std_logic lab=VDD}
T {pass lower tap} 440 220 0 0 0.2 0.2 {}
T {pfets only: every tap sits 1.44 V or more, where an nfet gated from VDD stays off} 440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=MHP0[15:0]
L=0.15
W=27
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 480 520 500 {lab=T31,T29,T27,T25,T23,T21,T19,T17,T15,T13,T11,T9,T7,T5,T3,T1}
C {lab_pin.sym} 520 500 2 0 {name=l38 sig_type=std_logic lab=T31,T29,T27,T25,T23,T21,T19,T17,T15,T13,T11,T9,T7,T5,T3,T1}
N 480 450 460 450 {lab=NB0}
C {lab_pin.sym} 460 450 0 0 {name=l39 sig_type=std_logic lab=NB0}
N 520 420 520 400 {lab=A15,A14,A13,A12,A11,A10,A9,A8,A7,A6,A5,A4,A3,A2,A1,A0}
C {lab_pin.sym} 520 400 2 0 {name=l40 sig_type=std_logic lab=A15,A14,A13,A12,A11,A10,A9,A8,A7,A6,A5,A4,A3,A2,A1,A0}
N 520 450 540 450 {lab=VDD}
C {lab_pin.sym} 540 450 2 0 {name=l41 sig_type=std_logic lab=VDD}
T {pass upper tap} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MLP1[7:0]
L=0.15
W=36
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 180 820 200 {lab=A14,A12,A10,A8,A6,A4,A2,A0}
C {lab_pin.sym} 820 200 2 0 {name=l46 sig_type=std_logic lab=A14,A12,A10,A8,A6,A4,A2,A0}
N 780 150 760 150 {lab=PB1}
C {lab_pin.sym} 760 150 0 0 {name=l47 sig_type=std_logic lab=PB1}
N 820 120 820 100 {lab=B7,B6,B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 100 2 0 {name=l48 sig_type=std_logic lab=B7,B6,B5,B4,B3,B2,B1,B0}
N 820 150 840 150 {lab=VDD}
C {lab_pin.sym} 840 150 2 0 {name=l49 sig_type=std_logic lab=VDD}
T {pass lower branch} 740 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MHP1[7:0]
L=0.15
W=36
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 480 820 500 {lab=A15,A13,A11,A9,A7,A5,A3,A1}
C {lab_pin.sym} 820 500 2 0 {name=l54 sig_type=std_logic lab=A15,A13,A11,A9,A7,A5,A3,A1}
N 780 450 760 450 {lab=NB1}
C {lab_pin.sym} 760 450 0 0 {name=l55 sig_type=std_logic lab=NB1}
N 820 420 820 400 {lab=B7,B6,B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 400 2 0 {name=l56 sig_type=std_logic lab=B7,B6,B5,B4,B3,B2,B1,B0}
N 820 450 840 450 {lab=VDD}
C {lab_pin.sym} 840 450 2 0 {name=l57 sig_type=std_logic lab=VDD}
T {pass upper branch, wider toward VB} 740 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MLP2[3:0]
L=0.15
W=54
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 180 1120 200 {lab=B6,B4,B2,B0}
C {lab_pin.sym} 1120 200 2 0 {name=l62 sig_type=std_logic lab=B6,B4,B2,B0}
N 1080 150 1060 150 {lab=PB2}
C {lab_pin.sym} 1060 150 0 0 {name=l63 sig_type=std_logic lab=PB2}
N 1120 120 1120 100 {lab=C3,C2,C1,C0}
C {lab_pin.sym} 1120 100 2 0 {name=l64 sig_type=std_logic lab=C3,C2,C1,C0}
N 1120 150 1140 150 {lab=VDD}
C {lab_pin.sym} 1140 150 2 0 {name=l65 sig_type=std_logic lab=VDD}
T {pass lower branch} 1040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MHP2[3:0]
L=0.15
W=54
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 480 1120 500 {lab=B7,B5,B3,B1}
C {lab_pin.sym} 1120 500 2 0 {name=l70 sig_type=std_logic lab=B7,B5,B3,B1}
N 1080 450 1060 450 {lab=NB2}
C {lab_pin.sym} 1060 450 0 0 {name=l71 sig_type=std_logic lab=NB2}
N 1120 420 1120 400 {lab=C3,C2,C1,C0}
C {lab_pin.sym} 1120 400 2 0 {name=l72 sig_type=std_logic lab=C3,C2,C1,C0}
N 1120 450 1140 450 {lab=VDD}
C {lab_pin.sym} 1140 450 2 0 {name=l73 sig_type=std_logic lab=VDD}
T {pass upper branch, wider toward VB} 1040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MLP3[1:0]
L=0.15
W=72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 180 1420 200 {lab=C2,C0}
C {lab_pin.sym} 1420 200 2 0 {name=l78 sig_type=std_logic lab=C2,C0}
N 1380 150 1360 150 {lab=PB3}
C {lab_pin.sym} 1360 150 0 0 {name=l79 sig_type=std_logic lab=PB3}
N 1420 120 1420 100 {lab=E1,E0}
C {lab_pin.sym} 1420 100 2 0 {name=l80 sig_type=std_logic lab=E1,E0}
N 1420 150 1440 150 {lab=VDD}
C {lab_pin.sym} 1440 150 2 0 {name=l81 sig_type=std_logic lab=VDD}
T {pass lower branch} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=MHP3[1:0]
L=0.15
W=72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 480 1420 500 {lab=C3,C1}
C {lab_pin.sym} 1420 500 2 0 {name=l86 sig_type=std_logic lab=C3,C1}
N 1380 450 1360 450 {lab=NB3}
C {lab_pin.sym} 1360 450 0 0 {name=l87 sig_type=std_logic lab=NB3}
N 1420 420 1420 400 {lab=E1,E0}
C {lab_pin.sym} 1420 400 2 0 {name=l88 sig_type=std_logic lab=E1,E0}
N 1420 450 1440 450 {lab=VDD}
C {lab_pin.sym} 1440 450 2 0 {name=l89 sig_type=std_logic lab=VDD}
T {pass upper branch, wider toward VB} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=MLP4
L=0.15
W=108
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1720 180 1720 200 {lab=E0}
C {lab_pin.sym} 1720 200 2 0 {name=l94 sig_type=std_logic lab=E0}
N 1680 150 1660 150 {lab=PB4}
C {lab_pin.sym} 1660 150 0 0 {name=l95 sig_type=std_logic lab=PB4}
N 1720 120 1720 100 {lab=VB}
C {lab_pin.sym} 1720 100 2 0 {name=l96 sig_type=std_logic lab=VB}
N 1720 150 1740 150 {lab=VDD}
C {lab_pin.sym} 1740 150 2 0 {name=l97 sig_type=std_logic lab=VDD}
T {pass lower branch} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MHP4
L=0.15
W=108
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1720 480 1720 500 {lab=E1}
C {lab_pin.sym} 1720 500 2 0 {name=l102 sig_type=std_logic lab=E1}
N 1680 450 1660 450 {lab=NB4}
C {lab_pin.sym} 1660 450 0 0 {name=l103 sig_type=std_logic lab=NB4}
N 1720 420 1720 400 {lab=VB}
C {lab_pin.sym} 1720 400 2 0 {name=l104 sig_type=std_logic lab=VB}
N 1720 450 1740 450 {lab=VDD}
C {lab_pin.sym} 1740 450 2 0 {name=l105 sig_type=std_logic lab=VDD}
T {pass upper branch, wider toward VB} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CD model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2100 -30 2100 -50 {lab=VB}
C {lab_pin.sym} 2100 -50 2 0 {name=l106 sig_type=std_logic lab=VB}
N 2100 30 2100 50 {lab=VSS}
C {lab_pin.sym} 2100 50 2 0 {name=l107 sig_type=std_logic lab=VSS}
T {VB decoupling, about 1.3 pF} 2040 70 0 0 0.2 0.2 {}
C {capa.sym} 2100 300 0 0 {name=Cw1 m=1 value=30f}
N 2100 270 2100 250 {lab=VB}
C {lab_pin.sym} 2100 250 2 0 {name=l108 sig_type=std_logic lab=VB}
N 2100 330 2100 350 {lab=VSS}
C {lab_pin.sym} 2100 350 2 0 {name=l109 sig_type=std_logic lab=VSS}
T {wire est.} 2040 370 0 0 0.2 0.2 {}
C {capa.sym} 2200 300 0 0 {name=Cw2 m=1 value=20f}
N 2200 270 2200 250 {lab=NB0}
C {lab_pin.sym} 2200 250 2 0 {name=l110 sig_type=std_logic lab=NB0}
N 2200 330 2200 350 {lab=VSS}
C {lab_pin.sym} 2200 350 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {wire est.} 2140 370 0 0 0.2 0.2 {}
C {capa.sym} 2300 300 0 0 {name=Cw3 m=1 value=20f}
N 2300 270 2300 250 {lab=PB0}
C {lab_pin.sym} 2300 250 2 0 {name=l112 sig_type=std_logic lab=PB0}
N 2300 330 2300 350 {lab=VSS}
C {lab_pin.sym} 2300 350 2 0 {name=l113 sig_type=std_logic lab=VSS}
T {wire est.} 2240 370 0 0 0.2 0.2 {}
C {capa.sym} 2400 300 0 0 {name=Cw4 m=1 value=10f}
N 2400 270 2400 250 {lab=T16}
C {lab_pin.sym} 2400 250 2 0 {name=l114 sig_type=std_logic lab=T16}
N 2400 330 2400 350 {lab=VSS}
C {lab_pin.sym} 2400 350 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {wire est.} 2340 370 0 0 0.2 0.2 {}

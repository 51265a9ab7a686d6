v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=DP}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=DN}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=S}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=RX}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=RR}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=GLO}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=GLOB}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=VSS}
T {every nfet in one isolated p-well, bodies at S} -60 -160 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -50 2 0 {name=l1 sig_type=std_logic lab=DP}
N -20 0 -40 0 {lab=GLO}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=GLO}
N 20 30 20 50 {lab=S}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=S}
N 20 0 40 0 {lab=S}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=S}
T {Ron 30 ohm at the 50 % gate peak (tt), 17 to 49 ohm over corners} -60 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 -50 2 0 {name=l5 sig_type=std_logic lab=DP}
N 180 0 160 0 {lab=GLOB}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=GLOB}
N 220 30 220 50 {lab=S}
C {lab_pin.sym} 220 50 2 0 {name=l7 sig_type=std_logic lab=S}
N 220 0 240 0 {lab=S}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=S}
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
C {lab_pin.sym} 420 -50 2 0 {name=l9 sig_type=std_logic lab=DN}
N 380 0 360 0 {lab=GLO}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=GLO}
N 420 30 420 50 {lab=S}
C {lab_pin.sym} 420 50 2 0 {name=l11 sig_type=std_logic lab=S}
N 420 0 440 0 {lab=S}
C {lab_pin.sym} 440 0 2 0 {name=l12 sig_type=std_logic lab=S}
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
C {lab_pin.sym} 620 -50 2 0 {name=l13 sig_type=std_logic lab=DN}
N 580 0 560 0 {lab=GLOB}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=GLOB}
N 620 30 620 50 {lab=S}
C {lab_pin.sym} 620 50 2 0 {name=l15 sig_type=std_logic lab=S}
N 620 0 640 0 {lab=S}
C {lab_pin.sym} 640 0 2 0 {name=l16 sig_type=std_logic lab=S}
T {same as M2} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 800 -30 800 -50 {lab=S}
C {lab_pin.sym} 800 -50 2 0 {name=l17 sig_type=std_logic lab=S}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {S decoupling, 7 pF} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
L=0.15
W=15
nf=3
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
C {lab_pin.sym} 20 250 2 0 {name=l19 sig_type=std_logic lab=RX}
N -20 300 -40 300 {lab=GLO}
C {lab_pin.sym} -40 300 0 0 {name=l20 sig_type=std_logic lab=GLO}
N 20 330 20 350 {lab=S}
C {lab_pin.sym} 20 350 2 0 {name=l21 sig_type=std_logic lab=S}
N 20 300 40 300 {lab=S}
C {lab_pin.sym} 40 300 2 0 {name=l22 sig_type=std_logic lab=S}
T {replica, 5 um fingers as the switches} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6
L=0.15
W=15
nf=3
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
C {lab_pin.sym} 220 250 2 0 {name=l23 sig_type=std_logic lab=RX}
N 180 300 160 300 {lab=GLOB}
C {lab_pin.sym} 160 300 0 0 {name=l24 sig_type=std_logic lab=GLOB}
N 220 330 220 350 {lab=S}
C {lab_pin.sym} 220 350 2 0 {name=l25 sig_type=std_logic lab=S}
N 220 300 240 300 {lab=S}
C {lab_pin.sym} 240 300 2 0 {name=l26 sig_type=std_logic lab=S}
T {replica, other phase} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M7
L=0.15
W=20
nf=4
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
N 420 270 420 250 {lab=RR}
C {lab_pin.sym} 420 250 2 0 {name=l27 sig_type=std_logic lab=RR}
N 380 300 360 300 {lab=RGA}
C {lab_pin.sym} 360 300 0 0 {name=l28 sig_type=std_logic lab=RGA}
N 420 330 420 350 {lab=S}
C {lab_pin.sym} 420 350 2 0 {name=l29 sig_type=std_logic lab=S}
N 420 300 440 300 {lab=S}
C {lab_pin.sym} 440 300 2 0 {name=l30 sig_type=std_logic lab=S}
T {reference at VB with wave k, 4/3 of the replica} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M8
L=0.15
W=20
nf=4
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
N 620 270 620 250 {lab=RR}
C {lab_pin.sym} 620 250 2 0 {name=l31 sig_type=std_logic lab=RR}
N 580 300 560 300 {lab=RGB}
C {lab_pin.sym} 560 300 0 0 {name=l32 sig_type=std_logic lab=RGB}
N 620 330 620 350 {lab=S}
C {lab_pin.sym} 620 350 2 0 {name=l33 sig_type=std_logic lab=S}
N 620 300 640 300 {lab=S}
C {lab_pin.sym} 640 300 2 0 {name=l34 sig_type=std_logic lab=S}
T {reference, other phase} 540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CR1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 0 570 0 550 {lab=GLO}
C {lab_pin.sym} 0 550 2 0 {name=l35 sig_type=std_logic lab=GLO}
N 0 630 0 650 {lab=RGA}
C {lab_pin.sym} 0 650 2 0 {name=l36 sig_type=std_logic lab=RGA}
T {upper arm of wave divider, k 0.72} -60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CK1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 200 570 200 550 {lab=RGA}
C {lab_pin.sym} 200 550 2 0 {name=l37 sig_type=std_logic lab=RGA}
N 200 630 200 650 {lab=S}
C {lab_pin.sym} 200 650 2 0 {name=l38 sig_type=std_logic lab=S}
T {lower arm, to S like the switch source} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RB1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 400 570 400 550 {lab=GLO}
C {lab_pin.sym} 400 550 2 0 {name=l39 sig_type=std_logic lab=GLO}
N 400 630 400 650 {lab=RGA}
C {lab_pin.sym} 400 650 2 0 {name=l40 sig_type=std_logic lab=RGA}
N 380 600 360 600 {lab=VSS}
C {lab_pin.sym} 360 600 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {DC at VB through GLO, RC about 15 ns} 340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CR2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 600 570 600 550 {lab=GLOB}
C {lab_pin.sym} 600 550 2 0 {name=l42 sig_type=std_logic lab=GLOB}
N 600 630 600 650 {lab=RGB}
C {lab_pin.sym} 600 650 2 0 {name=l43 sig_type=std_logic lab=RGB}
T {same as CR1} 540 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CK2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 800 570 800 550 {lab=RGB}
C {lab_pin.sym} 800 550 2 0 {name=l44 sig_type=std_logic lab=RGB}
N 800 630 800 650 {lab=S}
C {lab_pin.sym} 800 650 2 0 {name=l45 sig_type=std_logic lab=S}
T {same as CK1} 740 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RB2
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 1000 570 1000 550 {lab=GLOB}
C {lab_pin.sym} 1000 550 2 0 {name=l46 sig_type=std_logic lab=GLOB}
N 1000 630 1000 650 {lab=RGB}
C {lab_pin.sym} 1000 650 2 0 {name=l47 sig_type=std_logic lab=RGB}
N 980 600 960 600 {lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {same as RB1} 940 670 0 0 0.2 0.2 {}

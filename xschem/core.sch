v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every nfet sits in one isolated p-well with its body at S.} -600 -320 0 0 0.3 0.3 {}
T {mixer switches} -300 -220 0 0 0.3 0.3 {}
T {R_on 15 ohm at the calibrated
gate peak (tt), 10 to 24 ohm
over the corners and crossings} -300 -60 0 0 0.2 0.2 {}
T {as M1} 330 -50 0 0 0.2 0.2 {}
T {as M1} -110 55 0 0 0.2 0.2 {}
T {as M1} 330 30 0 0 0.2 0.2 {}
T {S decoupling, 7 pF} 540 40 0 0 0.2 0.2 {}
T {replica pair} 640 -220 0 0 0.3 0.3 {}
T {5 um fingers, as
the switches} 560 -100 0 0 0.2 0.2 {}
T {as M5} 1030 -50 0 0 0.2 0.2 {}
T {reference pair and wave dividers} -600 220 0 0 0.3 0.3 {}
T {DC at VB through GLO,
RC about 30 ns} -580 390 0 0 0.2 0.2 {}
T {C_r and C_k pass
k = 0.72 of the
gate wave about VB} -100 320 0 0 0.2 0.2 {}
T {C_k to S, as the
switch sources} 30 470 0 0 0.2 0.2 {}
T {4/3 of the replica} 40 375 0 0 0.2 0.2 {}
T {as M7} 460 375 0 0 0.2 0.2 {}
T {as CK1} 750 470 0 0 0.2 0.2 {}
T {as CR1} 730 330 0 0 0.2 0.2 {}
T {as RB1} 1050 385 0 0 0.2 0.2 {}
N -200 -100 220 -100 {}
N 20 -100 20 -70 {}
N 220 -100 220 -70 {}
N -200 100 220 100 {}
N 20 100 20 70 {}
N 220 100 220 70 {}
N 20 -10 20 0 {}
N 20 0 20 10 {}
N 220 -10 220 0 {}
N 220 0 220 10 {}
N 20 0 1340 0 {}
N 20 -40 220 -40 {}
N 120 -40 120 0 {}
N 20 40 220 40 {}
N 120 40 120 0 {}
N -20 -40 -40 -40 {}
N -20 40 -40 40 {}
N 260 -40 280 -40 {}
N 260 40 280 40 {}
N 440 0 440 30 {}
N 440 90 440 120 {}
N 720 -70 720 -120 {}
N 920 -70 920 -120 {}
N 720 -120 1340 -120 {}
N 720 -10 720 0 {}
N 920 -10 920 0 {}
N 720 -40 920 -40 {}
N 820 -40 820 0 {}
N 680 -40 660 -40 {}
N 960 -40 980 -40 {}
N 1320 0 1320 540 {}
N -600 300 -200 300 {}
N -400 300 -400 330 {}
N -400 390 -400 420 {}
N -420 360 -440 360 {}
N -200 300 -200 330 {}
N -200 390 -200 420 {}
N -400 420 160 420 {}
N -60 420 -60 450 {}
N -60 510 -60 540 {}
N -60 540 1320 540 {}
N 200 390 200 360 {}
N 400 390 400 360 {}
N 200 360 400 360 {}
N 300 360 300 320 {}
N 200 420 400 420 {}
N 300 420 300 540 {}
N 200 450 200 540 {}
N 400 450 400 540 {}
N 440 420 1000 420 {}
N 660 420 660 450 {}
N 660 510 660 540 {}
N 800 300 800 330 {}
N 800 390 800 420 {}
N 1000 300 1000 330 {}
N 1000 390 1000 420 {}
N 1020 360 1040 360 {}
N 800 300 1200 300 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=DP}
C {iopin.sym} -200 100 0 1 {name=p2 lab=DN}
C {iopin.sym} 1340 0 0 0 {name=p3 lab=S}
C {iopin.sym} 1340 -120 0 0 {name=p4 lab=RX}
C {iopin.sym} 300 320 3 0 {name=p5 lab=RR}
C {ipin.sym} -600 300 0 0 {name=p6 lab=GLO}
C {ipin.sym} 1200 300 0 1 {name=p7 lab=GLOB}
C {iopin.sym} 440 120 1 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 40 2 1 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 240 40 2 0 {name=M4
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
C {lab_pin.sym} -40 -40 0 0 {name=l1 sig_type=std_logic lab=GLO}
C {lab_pin.sym} -40 40 0 0 {name=l2 sig_type=std_logic lab=GLO}
C {lab_pin.sym} 280 -40 2 0 {name=l3 sig_type=std_logic lab=GLOB}
C {lab_pin.sym} 280 40 2 0 {name=l4 sig_type=std_logic lab=GLOB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -40 0 1 {name=M6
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
C {lab_pin.sym} 660 -40 0 0 {name=l5 sig_type=std_logic lab=GLO}
C {lab_pin.sym} 980 -40 2 0 {name=l6 sig_type=std_logic lab=GLOB}
C {sky130_fd_pr/res_high_po.sym} -400 360 0 0 {name=RB1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -440 360 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 360 0 0 {name=CR1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_wire.sym} 60 420 0 0 {name=l8 sig_type=std_logic lab=RGA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 480 0 0 {name=CK1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 420 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 1 {name=M8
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
C {lab_wire.sym} 560 420 0 0 {name=l9 sig_type=std_logic lab=RGB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 480 0 0 {name=CK2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=CR2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 360 0 1 {name=RB2
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 360 2 0 {name=l10 sig_type=std_logic lab=VSS}

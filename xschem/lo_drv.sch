v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase A} -420 30 0 0 0.3 0.3 {}
T {C_d, 2.7x the switch gates} -300 300 0 0 0.2 0.2 {}
T {W 60: the swing reaches the loop's
target at ss 85 C with the drawn wiring} 120 70 0 0 0.2 0.2 {}
T {10x M13,
about 2 mA with V_DS
down to 0.25 V} 120 160 0 0 0.2 0.2 {}
T {10x M9} 120 310 0 0 0.2 0.2 {}
T {W 26.65 in five 5.33 um fingers,
for the swing at ss 85 C as M1} 120 410 0 0 0.2 0.2 {}
T {R_fb, self-bias
about 6 ns with C_d} 390 370 0 0 0.2 0.2 {}
T {R_u and R_d hold YA's mean
near VDD/2 against the
sources' mismatch} 720 130 0 0 0.2 0.2 {}
T {as R_u} 720 340 0 0 0.2 0.2 {}
T {Cc 3 pF, 0.9 of YA's
swing to the gate} 700 195 0 0 0.2 0.2 {}
T {R_B, tee 6.5 ns for
the DAC's settling} 960 270 0 0 0.2 0.2 {}
T {phase B} -420 670 0 0 0.3 0.3 {}
T {as C1} -300 940 0 0 0.2 0.2 {}
T {as M1} 120 710 0 0 0.2 0.2 {}
T {as M2} 120 810 0 0 0.2 0.2 {}
T {as M3} 120 950 0 0 0.2 0.2 {}
T {as M4} 120 1050 0 0 0.2 0.2 {}
T {as R1} 390 1010 0 0 0.2 0.2 {}
T {as R2} 720 770 0 0 0.2 0.2 {}
T {as R3} 720 980 0 0 0.2 0.2 {}
T {as C2} 700 850 0 0 0.2 0.2 {}
T {as R4} 960 910 0 0 0.2 0.2 {}
T {bias copies} -420 1310 0 0 0.3 0.3 {}
T {diode, 1/10 of M3} -540 1590 0 0 0.2 0.2 {}
T {always-on switch copy} -540 1690 0 0 0.2 0.2 {}
T {always-on switch copy} 200 1350 0 0 0.2 0.2 {}
T {diode, 1/10 of M2} 200 1450 0 0 0.2 0.2 {}
T {mirror, as M9} 200 1590 0 0 0.2 0.2 {}
T {always-on switch copy} 200 1690 0 0 0.2 0.2 {}
T {Each copy sits behind a 1/10 copy
of its stage's switch, always on,
so its V_DS matches the stage's.} -420 1370 0 0 0.2 0.2 {}
T {FA and FB are joined to IA and IB at the top level. The stability bench breaks the loop there.} -600 -120 0 0 0.3 0.3 {}
N -560 0 620 0 {}
N 0 500 1140 500 {}
N 0 50 0 0 {}
N 0 110 0 150 {}
N 0 210 0 250 {}
N 0 250 0 290 {}
N 0 350 0 390 {}
N 0 450 0 500 {}
N 0 80 100 80 {}
N 0 180 100 180 {}
N 100 180 100 0 {}
N 0 320 100 320 {}
N 100 320 100 500 {}
N 0 420 100 420 {}
N -120 80 -40 80 {}
N -120 420 -40 420 {}
N -120 80 -120 130 {}
N -120 130 -120 250 {}
N -120 250 -120 420 {}
N -40 180 -60 180 {}
N -40 320 -60 320 {}
N -120 130 -160 130 {}
N -190 250 -120 250 {}
N -420 250 -250 250 {}
N 0 250 340 250 {}
N 340 250 620 250 {}
N 340 250 340 340 {}
N 400 340 440 340 {}
N 370 360 370 500 {}
N 620 140 620 0 {}
N 620 200 620 250 {}
N 620 250 620 300 {}
N 620 360 620 500 {}
N 600 170 580 170 {}
N 600 330 580 330 {}
N 580 330 580 500 {}
N 620 250 730 250 {}
N 790 250 900 250 {}
N 900 250 1020 250 {}
N 900 250 900 290 {}
N 900 350 900 380 {}
N 900 380 860 380 {}
N 920 320 940 320 {}
N 940 320 940 500 {}
N -560 640 620 640 {}
N 0 1140 1140 1140 {}
N 0 690 0 640 {}
N 0 750 0 790 {}
N 0 850 0 890 {}
N 0 890 0 930 {}
N 0 990 0 1030 {}
N 0 1090 0 1140 {}
N 0 720 100 720 {}
N 0 820 100 820 {}
N 100 820 100 640 {}
N 0 960 100 960 {}
N 100 960 100 1140 {}
N 0 1060 100 1060 {}
N -120 720 -40 720 {}
N -120 1060 -40 1060 {}
N -120 720 -120 770 {}
N -120 770 -120 890 {}
N -120 890 -120 1060 {}
N -40 820 -60 820 {}
N -40 960 -60 960 {}
N -120 770 -160 770 {}
N -190 890 -120 890 {}
N -420 890 -250 890 {}
N 0 890 340 890 {}
N 340 890 620 890 {}
N 340 890 340 980 {}
N 400 980 440 980 {}
N 370 1000 370 1140 {}
N 620 780 620 640 {}
N 620 840 620 890 {}
N 620 890 620 940 {}
N 620 1000 620 1140 {}
N 600 810 580 810 {}
N 600 970 580 970 {}
N 580 970 580 1140 {}
N 620 890 730 890 {}
N 790 890 900 890 {}
N 900 890 1020 890 {}
N 900 890 900 930 {}
N 900 990 900 1020 {}
N 920 960 940 960 {}
N 940 960 940 1140 {}
N -600 0 -560 0 {}
N -560 0 -560 640 {}
N -560 640 -560 1280 {}
N 1140 500 1140 1140 {}
N 1140 1140 1140 1780 {}
N -560 1280 160 1280 {}
N -600 1780 1140 1780 {}
N -420 1550 -200 1550 {}
N -200 1550 -140 1550 {}
N -140 1550 -140 1600 {}
N -200 1550 -200 1570 {}
N -200 1630 -200 1670 {}
N -200 1730 -200 1780 {}
N -200 1600 -320 1600 {}
N -320 1600 -320 1780 {}
N -200 1700 -320 1700 {}
N -160 1700 -140 1700 {}
N 60 1330 60 1280 {}
N 60 1390 60 1430 {}
N 60 1490 60 1530 {}
N 60 1530 60 1570 {}
N 60 1630 60 1670 {}
N 60 1730 60 1780 {}
N 20 1460 0 1460 {}
N 0 1460 0 1530 {}
N 0 1530 60 1530 {}
N -160 1600 -140 1600 {}
N -140 1600 20 1600 {}
N 60 1530 240 1530 {}
N 20 1360 0 1360 {}
N 20 1700 0 1700 {}
N 60 1360 160 1360 {}
N 60 1460 160 1460 {}
N 160 1460 160 1280 {}
N 60 1600 160 1600 {}
N 160 1600 160 1780 {}
N 60 1700 160 1700 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 80 0 0 {name=M1
L=0.15
W=60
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
C {sky130_fd_pr/pfet_01v8.sym} -20 180 0 0 {name=M2
L=0.15
W=300
nf=60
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
C {sky130_fd_pr/nfet_01v8.sym} -20 320 0 0 {name=M3
L=0.15
W=120
nf=24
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
C {sky130_fd_pr/nfet_01v8.sym} -20 420 0 0 {name=M4
L=0.15
W=26.65
nf=5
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
C {lab_pin.sym} -60 180 0 0 {name=l1 sig_type=std_logic lab=BP}
C {lab_pin.sym} -60 320 0 0 {name=l2 sig_type=std_logic lab=NB}
C {iopin.sym} -160 130 0 1 {name=p1 lab=IA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 250 3 0 {name=C1 model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {ipin.sym} -420 250 0 0 {name=p2 lab=DA}
C {lab_wire.sym} 200 250 0 0 {name=l3 sig_type=std_logic lab=YA}
C {sky130_fd_pr/res_high_po.sym} 370 340 3 0 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {iopin.sym} 440 340 0 0 {name=p3 lab=FA}
C {sky130_fd_pr/res_high_po.sym} 620 170 2 1 {name=R2
W=1.41
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 330 2 1 {name=R3
W=1.41
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 170 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 250 3 0 {name=C2 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 320 0 1 {name=R4
W=1.41
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {opin.sym} 1020 250 0 0 {name=p4 lab=GLO}
C {ipin.sym} 860 380 0 0 {name=p5 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} -20 720 0 0 {name=M5
L=0.15
W=60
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
C {sky130_fd_pr/pfet_01v8.sym} -20 820 0 0 {name=M6
L=0.15
W=300
nf=60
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
C {sky130_fd_pr/nfet_01v8.sym} -20 960 0 0 {name=M7
L=0.15
W=120
nf=24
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
C {sky130_fd_pr/nfet_01v8.sym} -20 1060 0 0 {name=M8
L=0.15
W=26.65
nf=5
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
C {lab_pin.sym} -60 820 0 0 {name=l5 sig_type=std_logic lab=BP}
C {lab_pin.sym} -60 960 0 0 {name=l6 sig_type=std_logic lab=NB}
C {iopin.sym} -160 770 0 1 {name=p6 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 890 3 0 {name=C3 model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
C {ipin.sym} -420 890 0 0 {name=p7 lab=DB}
C {lab_wire.sym} 200 890 0 0 {name=l7 sig_type=std_logic lab=YB}
C {sky130_fd_pr/res_high_po.sym} 370 980 3 0 {name=R5
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {iopin.sym} 440 980 0 0 {name=p8 lab=FB}
C {sky130_fd_pr/res_high_po.sym} 620 810 2 1 {name=R6
W=1.41
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 970 2 1 {name=R7
W=1.41
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 810 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 890 3 0 {name=C4 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 960 0 1 {name=R8
W=1.41
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {opin.sym} 1020 890 0 0 {name=p9 lab=GLOB}
C {lab_pin.sym} 900 1020 0 0 {name=l9 sig_type=std_logic lab=VB}
C {iopin.sym} -600 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} -600 1780 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -180 1600 0 1 {name=M9
L=0.15
W=12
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
C {sky130_fd_pr/nfet_01v8.sym} -180 1700 0 1 {name=M10
L=0.15
W=2.65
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
C {ipin.sym} -420 1550 0 0 {name=p12 lab=NB}
C {lab_pin.sym} -140 1700 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1360 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} 40 1460 0 0 {name=M13
L=0.15
W=30
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 40 1600 0 0 {name=M11
L=0.15
W=12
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
C {sky130_fd_pr/nfet_01v8.sym} 40 1700 0 0 {name=M12
L=0.15
W=2.65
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
C {lab_pin.sym} 240 1530 0 1 {name=l11 sig_type=std_logic lab=BP}
C {lab_pin.sym} 0 1360 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1700 0 0 {name=l13 sig_type=std_logic lab=VDD}

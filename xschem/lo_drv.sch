v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=DA}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=DB}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=VB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=GLO}
C {opin.sym} -400 -60 0 0 {name=p7 lab=GLOB}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=IA}
C {iopin.sym} -400 20 0 0 {name=p9 lab=IB}
C {iopin.sym} -400 60 0 0 {name=p10 lab=FA}
C {iopin.sym} -400 100 0 0 {name=p11 lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=DA}
C {lab_pin.sym} 0 -50 2 0 {name=l1 sig_type=std_logic lab=DA}
N 0 30 0 50 {lab=IA}
C {lab_pin.sym} 0 50 2 0 {name=l2 sig_type=std_logic lab=IA}
T {C_d 0.65 pF, 5x the last gate} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=45
nf=9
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
N 220 -30 220 -50 {lab=VDD}
C {lab_pin.sym} 220 -50 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 180 0 160 0 {lab=IA}
C {lab_pin.sym} 160 0 0 0 {name=l4 sig_type=std_logic lab=IA}
N 220 30 220 50 {lab=XA}
C {lab_pin.sym} 220 50 2 0 {name=l5 sig_type=std_logic lab=XA}
N 220 0 240 0 {lab=VDD}
C {lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {p 2.5x n, Rout 140 ohm at ss 85 C} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
L=0.15
W=18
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
N 220 170 220 150 {lab=XA}
C {lab_pin.sym} 220 150 2 0 {name=l7 sig_type=std_logic lab=XA}
N 180 200 160 200 {lab=IA}
C {lab_pin.sym} 160 200 0 0 {name=l8 sig_type=std_logic lab=IA}
N 220 230 220 250 {lab=VSS}
C {lab_pin.sym} 220 250 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {Rout 90 ohm at ss 85 C} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 400 -30 400 -50 {lab=XA}
C {lab_pin.sym} 400 -50 2 0 {name=l11 sig_type=std_logic lab=XA}
N 400 30 400 50 {lab=FA}
C {lab_pin.sym} 400 50 2 0 {name=l12 sig_type=std_logic lab=FA}
N 380 0 360 0 {lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {R_fb, self-bias, about 10 k} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2
W=2.85
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 600 -30 600 -50 {lab=XA}
C {lab_pin.sym} 600 -50 2 0 {name=l14 sig_type=std_logic lab=XA}
N 600 30 600 50 {lab=YA}
C {lab_pin.sym} 600 50 2 0 {name=l15 sig_type=std_logic lab=YA}
N 580 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {R_S 1.34 k, omega tau 2.6 to 3.8} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
N 800 -30 800 -50 {lab=YA}
C {lab_pin.sym} 800 -50 2 0 {name=l17 sig_type=std_logic lab=YA}
N 800 30 800 50 {lab=GLO}
C {lab_pin.sym} 800 50 2 0 {name=l18 sig_type=std_logic lab=GLO}
T {Cc 1.5 pF, 4x the gate} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R3
W=1.41
L=11
model=res_high_po
spiceprefix=X
mult=1}
N 1000 -30 1000 -50 {lab=GLO}
C {lab_pin.sym} 1000 -50 2 0 {name=l19 sig_type=std_logic lab=GLO}
N 1000 30 1000 50 {lab=VB}
C {lab_pin.sym} 1000 50 2 0 {name=l20 sig_type=std_logic lab=VB}
N 980 0 960 0 {lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {R_B 2.9 k, tee 5.5 ns at tt} 940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C3 model=cap_mim_m3_1 W=17.9 L=17.9 MF=1 spiceprefix=X}
N 0 670 0 650 {lab=DB}
C {lab_pin.sym} 0 650 2 0 {name=l22 sig_type=std_logic lab=DB}
N 0 730 0 750 {lab=IB}
C {lab_pin.sym} 0 750 2 0 {name=l23 sig_type=std_logic lab=IB}
T {same as C1} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M3
L=0.15
W=45
nf=9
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
N 220 670 220 650 {lab=VDD}
C {lab_pin.sym} 220 650 2 0 {name=l24 sig_type=std_logic lab=VDD}
N 180 700 160 700 {lab=IB}
C {lab_pin.sym} 160 700 0 0 {name=l25 sig_type=std_logic lab=IB}
N 220 730 220 750 {lab=XB}
C {lab_pin.sym} 220 750 2 0 {name=l26 sig_type=std_logic lab=XB}
N 220 700 240 700 {lab=VDD}
C {lab_pin.sym} 240 700 2 0 {name=l27 sig_type=std_logic lab=VDD}
T {same as M1} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M4
L=0.15
W=18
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
N 220 870 220 850 {lab=XB}
C {lab_pin.sym} 220 850 2 0 {name=l28 sig_type=std_logic lab=XB}
N 180 900 160 900 {lab=IB}
C {lab_pin.sym} 160 900 0 0 {name=l29 sig_type=std_logic lab=IB}
N 220 930 220 950 {lab=VSS}
C {lab_pin.sym} 220 950 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 220 900 240 900 {lab=VSS}
C {lab_pin.sym} 240 900 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {same as M2} 140 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R4
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 400 670 400 650 {lab=XB}
C {lab_pin.sym} 400 650 2 0 {name=l32 sig_type=std_logic lab=XB}
N 400 730 400 750 {lab=FB}
C {lab_pin.sym} 400 750 2 0 {name=l33 sig_type=std_logic lab=FB}
N 380 700 360 700 {lab=VSS}
C {lab_pin.sym} 360 700 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {same as R1} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R5
W=2.85
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 600 670 600 650 {lab=XB}
C {lab_pin.sym} 600 650 2 0 {name=l35 sig_type=std_logic lab=XB}
N 600 730 600 750 {lab=YB}
C {lab_pin.sym} 600 750 2 0 {name=l36 sig_type=std_logic lab=YB}
N 580 700 560 700 {lab=VSS}
C {lab_pin.sym} 560 700 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {same as R2} 540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C4 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
N 800 670 800 650 {lab=YB}
C {lab_pin.sym} 800 650 2 0 {name=l38 sig_type=std_logic lab=YB}
N 800 730 800 750 {lab=GLOB}
C {lab_pin.sym} 800 750 2 0 {name=l39 sig_type=std_logic lab=GLOB}
T {same as C2} 740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=R6
W=1.41
L=11
model=res_high_po
spiceprefix=X
mult=1}
N 1000 670 1000 650 {lab=GLOB}
C {lab_pin.sym} 1000 650 2 0 {name=l40 sig_type=std_logic lab=GLOB}
N 1000 730 1000 750 {lab=VB}
C {lab_pin.sym} 1000 750 2 0 {name=l41 sig_type=std_logic lab=VB}
N 980 700 960 700 {lab=VSS}
C {lab_pin.sym} 960 700 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {same as R3} 940 770 0 0 0.2 0.2 {}

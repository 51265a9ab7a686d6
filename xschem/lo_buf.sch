v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=LOP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=LON}
C {opin.sym} -400 -140 0 0 {name=p5 lab=DA}
C {opin.sym} -400 -100 0 0 {name=p6 lab=DB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=LIA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=LIB}
C {iopin.sym} -400 20 0 0 {name=p9 lab=LBA}
C {iopin.sym} -400 60 0 0 {name=p10 lab=LBB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=LOP}
C {lab_pin.sym} 0 -50 2 0 {name=l1 sig_type=std_logic lab=LOP}
N 0 30 0 50 {lab=LIA}
C {lab_pin.sym} 0 50 2 0 {name=l2 sig_type=std_logic lab=LIA}
T {C_in 0.2 pF, 40x the first gate} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 0 170 0 150 {lab=X1A}
C {lab_pin.sym} 0 150 2 0 {name=l3 sig_type=std_logic lab=X1A}
N 0 230 0 250 {lab=LBA}
C {lab_pin.sym} 0 250 2 0 {name=l4 sig_type=std_logic lab=LBA}
N -20 200 -40 200 {lab=VSS}
C {lab_pin.sym} -40 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {R_fb, self-bias, about 37 k} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=2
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
N 220 -30 220 -50 {lab=VDD}
C {lab_pin.sym} 220 -50 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 180 0 160 0 {lab=LIA}
C {lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=LIA}
N 220 30 220 50 {lab=X1A}
C {lab_pin.sym} 220 50 2 0 {name=l8 sig_type=std_logic lab=X1A}
N 220 0 240 0 {lab=VDD}
C {lab_pin.sym} 240 0 2 0 {name=l9 sig_type=std_logic lab=VDD}
T {self-biased gain stage} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
L=0.15
W=1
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
N 220 170 220 150 {lab=X1A}
C {lab_pin.sym} 220 150 2 0 {name=l10 sig_type=std_logic lab=X1A}
N 180 200 160 200 {lab=LIA}
C {lab_pin.sym} 160 200 0 0 {name=l11 sig_type=std_logic lab=LIA}
N 220 230 220 250 {lab=VSS}
C {lab_pin.sym} 220 250 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 2 0 {name=l13 sig_type=std_logic lab=VSS}
T {sets idle current} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=4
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
N 420 -30 420 -50 {lab=VDD}
C {lab_pin.sym} 420 -50 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 380 0 360 0 {lab=X1A}
C {lab_pin.sym} 360 0 0 0 {name=l15 sig_type=std_logic lab=X1A}
N 420 30 420 50 {lab=X2A}
C {lab_pin.sym} 420 50 2 0 {name=l16 sig_type=std_logic lab=X2A}
N 420 0 440 0 {lab=VDD}
C {lab_pin.sym} 440 0 2 0 {name=l17 sig_type=std_logic lab=VDD}
T {2x stage 1, same trip point} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4
L=0.15
W=2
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
N 420 170 420 150 {lab=X2A}
C {lab_pin.sym} 420 150 2 0 {name=l18 sig_type=std_logic lab=X2A}
N 380 200 360 200 {lab=X1A}
C {lab_pin.sym} 360 200 0 0 {name=l19 sig_type=std_logic lab=X1A}
N 420 230 420 250 {lab=VSS}
C {lab_pin.sym} 420 250 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 420 200 440 200 {lab=VSS}
C {lab_pin.sym} 440 200 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {1 um fingers as stage 1} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5
L=0.15
W=14
nf=7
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
N 620 -30 620 -50 {lab=VDD}
C {lab_pin.sym} 620 -50 2 0 {name=l22 sig_type=std_logic lab=VDD}
N 580 0 560 0 {lab=X2A}
C {lab_pin.sym} 560 0 0 0 {name=l23 sig_type=std_logic lab=X2A}
N 620 30 620 50 {lab=DA}
C {lab_pin.sym} 620 50 2 0 {name=l24 sig_type=std_logic lab=DA}
N 620 0 640 0 {lab=VDD}
C {lab_pin.sym} 640 0 2 0 {name=l25 sig_type=std_logic lab=VDD}
T {DA driver, fan-out 3.7} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6
L=0.15
W=7
nf=7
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
N 620 170 620 150 {lab=DA}
C {lab_pin.sym} 620 150 2 0 {name=l26 sig_type=std_logic lab=DA}
N 580 200 560 200 {lab=X2A}
C {lab_pin.sym} 560 200 0 0 {name=l27 sig_type=std_logic lab=X2A}
N 620 230 620 250 {lab=VSS}
C {lab_pin.sym} 620 250 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {1 um fingers as stage 1} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 0 670 0 650 {lab=LON}
C {lab_pin.sym} 0 650 2 0 {name=l30 sig_type=std_logic lab=LON}
N 0 730 0 750 {lab=LIB}
C {lab_pin.sym} 0 750 2 0 {name=l31 sig_type=std_logic lab=LIB}
T {same as C1} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R2
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 0 870 0 850 {lab=X1B}
C {lab_pin.sym} 0 850 2 0 {name=l32 sig_type=std_logic lab=X1B}
N 0 930 0 950 {lab=LBB}
C {lab_pin.sym} 0 950 2 0 {name=l33 sig_type=std_logic lab=LBB}
N -20 900 -40 900 {lab=VSS}
C {lab_pin.sym} -40 900 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {same as R1} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M7
L=0.15
W=2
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
N 220 670 220 650 {lab=VDD}
C {lab_pin.sym} 220 650 2 0 {name=l35 sig_type=std_logic lab=VDD}
N 180 700 160 700 {lab=LIB}
C {lab_pin.sym} 160 700 0 0 {name=l36 sig_type=std_logic lab=LIB}
N 220 730 220 750 {lab=X1B}
C {lab_pin.sym} 220 750 2 0 {name=l37 sig_type=std_logic lab=X1B}
N 220 700 240 700 {lab=VDD}
C {lab_pin.sym} 240 700 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {same as M1} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M8
L=0.15
W=1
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
N 220 870 220 850 {lab=X1B}
C {lab_pin.sym} 220 850 2 0 {name=l39 sig_type=std_logic lab=X1B}
N 180 900 160 900 {lab=LIB}
C {lab_pin.sym} 160 900 0 0 {name=l40 sig_type=std_logic lab=LIB}
N 220 930 220 950 {lab=VSS}
C {lab_pin.sym} 220 950 2 0 {name=l41 sig_type=std_logic lab=VSS}
N 220 900 240 900 {lab=VSS}
C {lab_pin.sym} 240 900 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {same as M2} 140 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M9
L=0.15
W=4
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
N 420 670 420 650 {lab=VDD}
C {lab_pin.sym} 420 650 2 0 {name=l43 sig_type=std_logic lab=VDD}
N 380 700 360 700 {lab=X1B}
C {lab_pin.sym} 360 700 0 0 {name=l44 sig_type=std_logic lab=X1B}
N 420 730 420 750 {lab=X2B}
C {lab_pin.sym} 420 750 2 0 {name=l45 sig_type=std_logic lab=X2B}
N 420 700 440 700 {lab=VDD}
C {lab_pin.sym} 440 700 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {same as M3} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M10
L=0.15
W=2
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
N 420 870 420 850 {lab=X2B}
C {lab_pin.sym} 420 850 2 0 {name=l47 sig_type=std_logic lab=X2B}
N 380 900 360 900 {lab=X1B}
C {lab_pin.sym} 360 900 0 0 {name=l48 sig_type=std_logic lab=X1B}
N 420 930 420 950 {lab=VSS}
C {lab_pin.sym} 420 950 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 420 900 440 900 {lab=VSS}
C {lab_pin.sym} 440 900 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {same as M4} 340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M11
L=0.15
W=14
nf=7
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
N 620 670 620 650 {lab=VDD}
C {lab_pin.sym} 620 650 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 580 700 560 700 {lab=X2B}
C {lab_pin.sym} 560 700 0 0 {name=l52 sig_type=std_logic lab=X2B}
N 620 730 620 750 {lab=DB}
C {lab_pin.sym} 620 750 2 0 {name=l53 sig_type=std_logic lab=DB}
N 620 700 640 700 {lab=VDD}
C {lab_pin.sym} 640 700 2 0 {name=l54 sig_type=std_logic lab=VDD}
T {same as M5} 540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M12
L=0.15
W=7
nf=7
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
N 620 870 620 850 {lab=DB}
C {lab_pin.sym} 620 850 2 0 {name=l55 sig_type=std_logic lab=DB}
N 580 900 560 900 {lab=X2B}
C {lab_pin.sym} 560 900 0 0 {name=l56 sig_type=std_logic lab=X2B}
N 620 930 620 950 {lab=VSS}
C {lab_pin.sym} 620 950 2 0 {name=l57 sig_type=std_logic lab=VSS}
N 620 900 640 900 {lab=VSS}
C {lab_pin.sym} 640 900 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {same as M6} 540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13
L=0.15
W=0.84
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
N 1020 -30 1020 -50 {lab=VDD}
C {lab_pin.sym} 1020 -50 2 0 {name=l59 sig_type=std_logic lab=VDD}
N 980 0 960 0 {lab=X2A}
C {lab_pin.sym} 960 0 0 0 {name=l60 sig_type=std_logic lab=X2A}
N 1020 30 1020 50 {lab=X2B}
C {lab_pin.sym} 1020 50 2 0 {name=l61 sig_type=std_logic lab=X2B}
N 1020 0 1040 0 {lab=VDD}
C {lab_pin.sym} 1040 0 2 0 {name=l62 sig_type=std_logic lab=VDD}
T {weak keeper, A to B} 940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14
L=0.15
W=0.42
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
N 1020 170 1020 150 {lab=X2B}
C {lab_pin.sym} 1020 150 2 0 {name=l63 sig_type=std_logic lab=X2B}
N 980 200 960 200 {lab=X2A}
C {lab_pin.sym} 960 200 0 0 {name=l64 sig_type=std_logic lab=X2A}
N 1020 230 1020 250 {lab=VSS}
C {lab_pin.sym} 1020 250 2 0 {name=l65 sig_type=std_logic lab=VSS}
N 1020 200 1040 200 {lab=VSS}
C {lab_pin.sym} 1040 200 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {weak keeper, A to B} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M15
L=0.15
W=0.84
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
N 1020 670 1020 650 {lab=VDD}
C {lab_pin.sym} 1020 650 2 0 {name=l67 sig_type=std_logic lab=VDD}
N 980 700 960 700 {lab=X2B}
C {lab_pin.sym} 960 700 0 0 {name=l68 sig_type=std_logic lab=X2B}
N 1020 730 1020 750 {lab=X2A}
C {lab_pin.sym} 1020 750 2 0 {name=l69 sig_type=std_logic lab=X2A}
N 1020 700 1040 700 {lab=VDD}
C {lab_pin.sym} 1040 700 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {weak keeper, B to A} 940 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M16
L=0.15
W=0.42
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
N 1020 870 1020 850 {lab=X2A}
C {lab_pin.sym} 1020 850 2 0 {name=l71 sig_type=std_logic lab=X2A}
N 980 900 960 900 {lab=X2B}
C {lab_pin.sym} 960 900 0 0 {name=l72 sig_type=std_logic lab=X2B}
N 1020 930 1020 950 {lab=VSS}
C {lab_pin.sym} 1020 950 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 1020 900 1040 900 {lab=VSS}
C {lab_pin.sym} 1040 900 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {weak keeper, B to A} 940 970 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw1 m=1 value=5f}
N 1200 1070 1200 1050 {lab=LIA}
C {lab_pin.sym} 1200 1050 2 0 {name=l75 sig_type=std_logic lab=LIA}
N 1200 1130 1200 1150 {lab=VSS}
C {lab_pin.sym} 1200 1150 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire est.} 1160 1170 0 0 0.2 0.2 {}
C {capa.sym} 1300 1100 0 0 {name=Cw2 m=1 value=5f}
N 1300 1070 1300 1050 {lab=LIB}
C {lab_pin.sym} 1300 1050 2 0 {name=l77 sig_type=std_logic lab=LIB}
N 1300 1130 1300 1150 {lab=VSS}
C {lab_pin.sym} 1300 1150 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire est.} 1260 1170 0 0 0.2 0.2 {}
C {capa.sym} 1400 1100 0 0 {name=Cw3 m=1 value=10f}
N 1400 1070 1400 1050 {lab=X2A}
C {lab_pin.sym} 1400 1050 2 0 {name=l79 sig_type=std_logic lab=X2A}
N 1400 1130 1400 1150 {lab=VSS}
C {lab_pin.sym} 1400 1150 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire est.} 1360 1170 0 0 0.2 0.2 {}
C {capa.sym} 1500 1100 0 0 {name=Cw4 m=1 value=10f}
N 1500 1070 1500 1050 {lab=X2B}
C {lab_pin.sym} 1500 1050 2 0 {name=l81 sig_type=std_logic lab=X2B}
N 1500 1130 1500 1150 {lab=VSS}
C {lab_pin.sym} 1500 1150 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {wire est.} 1460 1170 0 0 0.2 0.2 {}
C {capa.sym} 1600 1100 0 0 {name=Cw5 m=1 value=20f}
N 1600 1070 1600 1050 {lab=DA}
C {lab_pin.sym} 1600 1050 2 0 {name=l83 sig_type=std_logic lab=DA}
N 1600 1130 1600 1150 {lab=VSS}
C {lab_pin.sym} 1600 1150 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire est.} 1560 1170 0 0 0.2 0.2 {}
C {capa.sym} 1700 1100 0 0 {name=Cw6 m=1 value=20f}
N 1700 1070 1700 1050 {lab=DB}
C {lab_pin.sym} 1700 1050 2 0 {name=l85 sig_type=std_logic lab=DB}
N 1700 1130 1700 1150 {lab=VSS}
C {lab_pin.sym} 1700 1150 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {wire est.} 1660 1170 0 0 0.2 0.2 {}

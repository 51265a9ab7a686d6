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
T {input coupling, 0.2 pF} -60 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 -50 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 180 0 160 0 {lab=LIA}
C {lab_pin.sym} 160 0 0 0 {name=l4 sig_type=std_logic lab=LIA}
N 220 30 220 50 {lab=X1A}
C {lab_pin.sym} 220 50 2 0 {name=l5 sig_type=std_logic lab=X1A}
N 220 0 240 0 {lab=VDD}
C {lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {small, sets idle current} 140 70 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 150 2 0 {name=l7 sig_type=std_logic lab=X1A}
N 180 200 160 200 {lab=LIA}
C {lab_pin.sym} 160 200 0 0 {name=l8 sig_type=std_logic lab=LIA}
N 220 230 220 250 {lab=VSS}
C {lab_pin.sym} 220 250 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {self-biased gain stage} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 400 -30 400 -50 {lab=X1A}
C {lab_pin.sym} 400 -50 2 0 {name=l11 sig_type=std_logic lab=X1A}
N 400 30 400 50 {lab=LBA}
C {lab_pin.sym} 400 50 2 0 {name=l12 sig_type=std_logic lab=LBA}
N 380 0 360 0 {lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {bias feedback, about 37 k} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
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
N 620 -30 620 -50 {lab=VDD}
C {lab_pin.sym} 620 -50 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 580 0 560 0 {lab=X1A}
C {lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=X1A}
N 620 30 620 50 {lab=X2A}
C {lab_pin.sym} 620 50 2 0 {name=l16 sig_type=std_logic lab=X2A}
N 620 0 640 0 {lab=VDD}
C {lab_pin.sym} 640 0 2 0 {name=l17 sig_type=std_logic lab=VDD}
T {taper x1} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4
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
N 620 170 620 150 {lab=X2A}
C {lab_pin.sym} 620 150 2 0 {name=l18 sig_type=std_logic lab=X2A}
N 580 200 560 200 {lab=X1A}
C {lab_pin.sym} 560 200 0 0 {name=l19 sig_type=std_logic lab=X1A}
N 620 230 620 250 {lab=VSS}
C {lab_pin.sym} 620 250 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {squares the LO} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5
L=0.15
W=4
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
N 820 -30 820 -50 {lab=VDD}
C {lab_pin.sym} 820 -50 2 0 {name=l22 sig_type=std_logic lab=VDD}
N 780 0 760 0 {lab=X2A}
C {lab_pin.sym} 760 0 0 0 {name=l23 sig_type=std_logic lab=X2A}
N 820 30 820 50 {lab=X3A}
C {lab_pin.sym} 820 50 2 0 {name=l24 sig_type=std_logic lab=X3A}
N 820 0 840 0 {lab=VDD}
C {lab_pin.sym} 840 0 2 0 {name=l25 sig_type=std_logic lab=VDD}
T {taper x2} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
N 820 170 820 150 {lab=X3A}
C {lab_pin.sym} 820 150 2 0 {name=l26 sig_type=std_logic lab=X3A}
N 780 200 760 200 {lab=X2A}
C {lab_pin.sym} 760 200 0 0 {name=l27 sig_type=std_logic lab=X2A}
N 820 230 820 250 {lab=VSS}
C {lab_pin.sym} 820 250 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 820 200 840 200 {lab=VSS}
C {lab_pin.sym} 840 200 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {taper x2} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7
L=0.15
W=2.4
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
C {lab_pin.sym} 1020 -50 2 0 {name=l30 sig_type=std_logic lab=VDD}
N 980 0 960 0 {lab=X3A}
C {lab_pin.sym} 960 0 0 0 {name=l31 sig_type=std_logic lab=X3A}
N 1020 30 1020 50 {lab=DA}
C {lab_pin.sym} 1020 50 2 0 {name=l32 sig_type=std_logic lab=DA}
N 1020 0 1040 0 {lab=VDD}
C {lab_pin.sym} 1040 0 2 0 {name=l33 sig_type=std_logic lab=VDD}
T {weak pull-up shapes edge} 940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8
L=0.15
W=0.8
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
N 1020 170 1020 150 {lab=DA}
C {lab_pin.sym} 1020 150 2 0 {name=l34 sig_type=std_logic lab=DA}
N 980 200 960 200 {lab=X3A}
C {lab_pin.sym} 960 200 0 0 {name=l35 sig_type=std_logic lab=X3A}
N 1020 230 1020 250 {lab=VSS}
C {lab_pin.sym} 1020 250 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 1020 200 1040 200 {lab=VSS}
C {lab_pin.sym} 1040 200 2 0 {name=l37 sig_type=std_logic lab=VSS}
T {slow rise of D sets edge} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 0 670 0 650 {lab=LON}
C {lab_pin.sym} 0 650 2 0 {name=l38 sig_type=std_logic lab=LON}
N 0 730 0 750 {lab=LIB}
C {lab_pin.sym} 0 750 2 0 {name=l39 sig_type=std_logic lab=LIB}
T {same as C1} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M9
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
C {lab_pin.sym} 220 650 2 0 {name=l40 sig_type=std_logic lab=VDD}
N 180 700 160 700 {lab=LIB}
C {lab_pin.sym} 160 700 0 0 {name=l41 sig_type=std_logic lab=LIB}
N 220 730 220 750 {lab=X1B}
C {lab_pin.sym} 220 750 2 0 {name=l42 sig_type=std_logic lab=X1B}
N 220 700 240 700 {lab=VDD}
C {lab_pin.sym} 240 700 2 0 {name=l43 sig_type=std_logic lab=VDD}
T {same as M1} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M10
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
C {lab_pin.sym} 220 850 2 0 {name=l44 sig_type=std_logic lab=X1B}
N 180 900 160 900 {lab=LIB}
C {lab_pin.sym} 160 900 0 0 {name=l45 sig_type=std_logic lab=LIB}
N 220 930 220 950 {lab=VSS}
C {lab_pin.sym} 220 950 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 220 900 240 900 {lab=VSS}
C {lab_pin.sym} 240 900 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {same as M2} 140 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R2
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 400 670 400 650 {lab=X1B}
C {lab_pin.sym} 400 650 2 0 {name=l48 sig_type=std_logic lab=X1B}
N 400 730 400 750 {lab=LBB}
C {lab_pin.sym} 400 750 2 0 {name=l49 sig_type=std_logic lab=LBB}
N 380 700 360 700 {lab=VSS}
C {lab_pin.sym} 360 700 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {same as R1} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M11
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
N 620 670 620 650 {lab=VDD}
C {lab_pin.sym} 620 650 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 580 700 560 700 {lab=X1B}
C {lab_pin.sym} 560 700 0 0 {name=l52 sig_type=std_logic lab=X1B}
N 620 730 620 750 {lab=X2B}
C {lab_pin.sym} 620 750 2 0 {name=l53 sig_type=std_logic lab=X2B}
N 620 700 640 700 {lab=VDD}
C {lab_pin.sym} 640 700 2 0 {name=l54 sig_type=std_logic lab=VDD}
T {same as M5} 540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M12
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
N 620 870 620 850 {lab=X2B}
C {lab_pin.sym} 620 850 2 0 {name=l55 sig_type=std_logic lab=X2B}
N 580 900 560 900 {lab=X1B}
C {lab_pin.sym} 560 900 0 0 {name=l56 sig_type=std_logic lab=X1B}
N 620 930 620 950 {lab=VSS}
C {lab_pin.sym} 620 950 2 0 {name=l57 sig_type=std_logic lab=VSS}
N 620 900 640 900 {lab=VSS}
C {lab_pin.sym} 640 900 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {same as M6} 540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M13
L=0.15
W=4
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
N 820 670 820 650 {lab=VDD}
C {lab_pin.sym} 820 650 2 0 {name=l59 sig_type=std_logic lab=VDD}
N 780 700 760 700 {lab=X2B}
C {lab_pin.sym} 760 700 0 0 {name=l60 sig_type=std_logic lab=X2B}
N 820 730 820 750 {lab=X3B}
C {lab_pin.sym} 820 750 2 0 {name=l61 sig_type=std_logic lab=X3B}
N 820 700 840 700 {lab=VDD}
C {lab_pin.sym} 840 700 2 0 {name=l62 sig_type=std_logic lab=VDD}
T {same as M7} 740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
N 820 870 820 850 {lab=X3B}
C {lab_pin.sym} 820 850 2 0 {name=l63 sig_type=std_logic lab=X3B}
N 780 900 760 900 {lab=X2B}
C {lab_pin.sym} 760 900 0 0 {name=l64 sig_type=std_logic lab=X2B}
N 820 930 820 950 {lab=VSS}
C {lab_pin.sym} 820 950 2 0 {name=l65 sig_type=std_logic lab=VSS}
N 820 900 840 900 {lab=VSS}
C {lab_pin.sym} 840 900 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {same as M8} 740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M15
L=0.15
W=2.4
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
N 980 700 960 700 {lab=X3B}
C {lab_pin.sym} 960 700 0 0 {name=l68 sig_type=std_logic lab=X3B}
N 1020 730 1020 750 {lab=DB}
C {lab_pin.sym} 1020 750 2 0 {name=l69 sig_type=std_logic lab=DB}
N 1020 700 1040 700 {lab=VDD}
C {lab_pin.sym} 1040 700 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {same as M9} 940 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M16
L=0.15
W=0.8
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
N 1020 870 1020 850 {lab=DB}
C {lab_pin.sym} 1020 850 2 0 {name=l71 sig_type=std_logic lab=DB}
N 980 900 960 900 {lab=X3B}
C {lab_pin.sym} 960 900 0 0 {name=l72 sig_type=std_logic lab=X3B}
N 1020 930 1020 950 {lab=VSS}
C {lab_pin.sym} 1020 950 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 1020 900 1040 900 {lab=VSS}
C {lab_pin.sym} 1040 900 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {same as M10} 940 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17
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
N 1220 -30 1220 -50 {lab=VDD}
C {lab_pin.sym} 1220 -50 2 0 {name=l75 sig_type=std_logic lab=VDD}
N 1180 0 1160 0 {lab=X3A}
C {lab_pin.sym} 1160 0 0 0 {name=l76 sig_type=std_logic lab=X3A}
N 1220 30 1220 50 {lab=X3B}
C {lab_pin.sym} 1220 50 2 0 {name=l77 sig_type=std_logic lab=X3B}
N 1220 0 1240 0 {lab=VDD}
C {lab_pin.sym} 1240 0 2 0 {name=l78 sig_type=std_logic lab=VDD}
T {weak keeper, A to B} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18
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
N 1220 170 1220 150 {lab=X3B}
C {lab_pin.sym} 1220 150 2 0 {name=l79 sig_type=std_logic lab=X3B}
N 1180 200 1160 200 {lab=X3A}
C {lab_pin.sym} 1160 200 0 0 {name=l80 sig_type=std_logic lab=X3A}
N 1220 230 1220 250 {lab=VSS}
C {lab_pin.sym} 1220 250 2 0 {name=l81 sig_type=std_logic lab=VSS}
N 1220 200 1240 200 {lab=VSS}
C {lab_pin.sym} 1240 200 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {weak keeper, A to B} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M19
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
N 1220 670 1220 650 {lab=VDD}
C {lab_pin.sym} 1220 650 2 0 {name=l83 sig_type=std_logic lab=VDD}
N 1180 700 1160 700 {lab=X3B}
C {lab_pin.sym} 1160 700 0 0 {name=l84 sig_type=std_logic lab=X3B}
N 1220 730 1220 750 {lab=X3A}
C {lab_pin.sym} 1220 750 2 0 {name=l85 sig_type=std_logic lab=X3A}
N 1220 700 1240 700 {lab=VDD}
C {lab_pin.sym} 1240 700 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {weak keeper, B to A} 1140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M20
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
N 1220 870 1220 850 {lab=X3A}
C {lab_pin.sym} 1220 850 2 0 {name=l87 sig_type=std_logic lab=X3A}
N 1180 900 1160 900 {lab=X3B}
C {lab_pin.sym} 1160 900 0 0 {name=l88 sig_type=std_logic lab=X3B}
N 1220 930 1220 950 {lab=VSS}
C {lab_pin.sym} 1220 950 2 0 {name=l89 sig_type=std_logic lab=VSS}
N 1220 900 1240 900 {lab=VSS}
C {lab_pin.sym} 1240 900 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {weak keeper, B to A} 1140 970 0 0 0.2 0.2 {}
C {capa.sym} 1400 1100 0 0 {name=Cw1 m=1 value=5f}
N 1400 1070 1400 1050 {lab=LIA}
C {lab_pin.sym} 1400 1050 2 0 {name=l91 sig_type=std_logic lab=LIA}
N 1400 1130 1400 1150 {lab=VSS}
C {lab_pin.sym} 1400 1150 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire est.} 1360 1170 0 0 0.2 0.2 {}
C {capa.sym} 1500 1100 0 0 {name=Cw2 m=1 value=5f}
N 1500 1070 1500 1050 {lab=LIB}
C {lab_pin.sym} 1500 1050 2 0 {name=l93 sig_type=std_logic lab=LIB}
N 1500 1130 1500 1150 {lab=VSS}
C {lab_pin.sym} 1500 1150 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire est.} 1460 1170 0 0 0.2 0.2 {}
C {capa.sym} 1600 1100 0 0 {name=Cw3 m=1 value=10f}
N 1600 1070 1600 1050 {lab=X3A}
C {lab_pin.sym} 1600 1050 2 0 {name=l95 sig_type=std_logic lab=X3A}
N 1600 1130 1600 1150 {lab=VSS}
C {lab_pin.sym} 1600 1150 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire est.} 1560 1170 0 0 0.2 0.2 {}
C {capa.sym} 1700 1100 0 0 {name=Cw4 m=1 value=10f}
N 1700 1070 1700 1050 {lab=X3B}
C {lab_pin.sym} 1700 1050 2 0 {name=l97 sig_type=std_logic lab=X3B}
N 1700 1130 1700 1150 {lab=VSS}
C {lab_pin.sym} 1700 1150 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire est.} 1660 1170 0 0 0.2 0.2 {}
C {capa.sym} 1800 1100 0 0 {name=Cw5 m=1 value=20f}
N 1800 1070 1800 1050 {lab=DA}
C {lab_pin.sym} 1800 1050 2 0 {name=l99 sig_type=std_logic lab=DA}
N 1800 1130 1800 1150 {lab=VSS}
C {lab_pin.sym} 1800 1150 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire est.} 1760 1170 0 0 0.2 0.2 {}
C {capa.sym} 1900 1100 0 0 {name=Cw6 m=1 value=20f}
N 1900 1070 1900 1050 {lab=DB}
C {lab_pin.sym} 1900 1050 2 0 {name=l101 sig_type=std_logic lab=DB}
N 1900 1130 1900 1150 {lab=VSS}
C {lab_pin.sym} 1900 1150 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire est.} 1860 1170 0 0 0.2 0.2 {}

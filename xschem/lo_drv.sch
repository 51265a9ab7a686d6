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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=30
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
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 2 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=DA}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=DA}
N 20 30 20 50 {lab=XA}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=XA}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {3x n, balanced edges} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
L=0.15
W=10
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
N 20 170 20 150 {lab=XA}
C {lab_pin.sym} 20 150 2 0 {name=l5 sig_type=std_logic lab=XA}
N -20 200 -40 200 {lab=DA}
C {lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=DA}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {last stage, fast pull-down} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 -30 200 -50 {lab=XA}
C {lab_pin.sym} 200 -50 2 0 {name=l9 sig_type=std_logic lab=XA}
N 200 30 200 50 {lab=YA}
C {lab_pin.sym} 200 50 2 0 {name=l10 sig_type=std_logic lab=YA}
N 180 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {R_S, rounds gate corners} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 400 -30 400 -50 {lab=YA}
C {lab_pin.sym} 400 -50 2 0 {name=l12 sig_type=std_logic lab=YA}
N 400 30 400 50 {lab=GLO}
C {lab_pin.sym} 400 50 2 0 {name=l13 sig_type=std_logic lab=GLO}
T {Cc 1.9 pF, 6x gate load} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
N 600 -30 600 -50 {lab=GLO}
C {lab_pin.sym} 600 -50 2 0 {name=l14 sig_type=std_logic lab=GLO}
N 600 30 600 50 {lab=VB}
C {lab_pin.sym} 600 50 2 0 {name=l15 sig_type=std_logic lab=VB}
N 580 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {R_B bias tee, about 1 k} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M3
L=0.15
W=30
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
N 20 670 20 650 {lab=VDD}
C {lab_pin.sym} 20 650 2 0 {name=l17 sig_type=std_logic lab=VDD}
N -20 700 -40 700 {lab=DB}
C {lab_pin.sym} -40 700 0 0 {name=l18 sig_type=std_logic lab=DB}
N 20 730 20 750 {lab=XB}
C {lab_pin.sym} 20 750 2 0 {name=l19 sig_type=std_logic lab=XB}
N 20 700 40 700 {lab=VDD}
C {lab_pin.sym} 40 700 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {same as M1} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M4
L=0.15
W=10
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
N 20 870 20 850 {lab=XB}
C {lab_pin.sym} 20 850 2 0 {name=l21 sig_type=std_logic lab=XB}
N -20 900 -40 900 {lab=DB}
C {lab_pin.sym} -40 900 0 0 {name=l22 sig_type=std_logic lab=DB}
N 20 930 20 950 {lab=VSS}
C {lab_pin.sym} 20 950 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 20 900 40 900 {lab=VSS}
C {lab_pin.sym} 40 900 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as M2} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R3
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 670 200 650 {lab=XB}
C {lab_pin.sym} 200 650 2 0 {name=l25 sig_type=std_logic lab=XB}
N 200 730 200 750 {lab=YB}
C {lab_pin.sym} 200 750 2 0 {name=l26 sig_type=std_logic lab=YB}
N 180 700 160 700 {lab=VSS}
C {lab_pin.sym} 160 700 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {same as R1} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 400 670 400 650 {lab=YB}
C {lab_pin.sym} 400 650 2 0 {name=l28 sig_type=std_logic lab=YB}
N 400 730 400 750 {lab=GLOB}
C {lab_pin.sym} 400 750 2 0 {name=l29 sig_type=std_logic lab=GLOB}
T {same as C1} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R4
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
N 600 670 600 650 {lab=GLOB}
C {lab_pin.sym} 600 650 2 0 {name=l30 sig_type=std_logic lab=GLOB}
N 600 730 600 750 {lab=VB}
C {lab_pin.sym} 600 750 2 0 {name=l31 sig_type=std_logic lab=VB}
N 580 700 560 700 {lab=VSS}
C {lab_pin.sym} 560 700 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {same as R2} 540 770 0 0 0.2 0.2 {}
C {capa.sym} 800 1100 0 0 {name=Cw1 m=1 value=10f}
N 800 1070 800 1050 {lab=XA}
C {lab_pin.sym} 800 1050 2 0 {name=l33 sig_type=std_logic lab=XA}
N 800 1130 800 1150 {lab=VSS}
C {lab_pin.sym} 800 1150 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {wire est.} 760 1170 0 0 0.2 0.2 {}
C {capa.sym} 900 1100 0 0 {name=Cw2 m=1 value=10f}
N 900 1070 900 1050 {lab=XB}
C {lab_pin.sym} 900 1050 2 0 {name=l35 sig_type=std_logic lab=XB}
N 900 1130 900 1150 {lab=VSS}
C {lab_pin.sym} 900 1150 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {wire est.} 860 1170 0 0 0.2 0.2 {}
C {capa.sym} 1000 1100 0 0 {name=Cw3 m=1 value=20f}
N 1000 1070 1000 1050 {lab=GLO}
C {lab_pin.sym} 1000 1050 2 0 {name=l37 sig_type=std_logic lab=GLO}
N 1000 1130 1000 1150 {lab=VSS}
C {lab_pin.sym} 1000 1150 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {wire est.} 960 1170 0 0 0.2 0.2 {}
C {capa.sym} 1100 1100 0 0 {name=Cw4 m=1 value=20f}
N 1100 1070 1100 1050 {lab=GLOB}
C {lab_pin.sym} 1100 1050 2 0 {name=l39 sig_type=std_logic lab=GLOB}
N 1100 1130 1100 1150 {lab=VSS}
C {lab_pin.sym} 1100 1150 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {wire est.} 1060 1170 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw5 m=1 value=10f}
N 1200 1070 1200 1050 {lab=VB}
C {lab_pin.sym} 1200 1050 2 0 {name=l41 sig_type=std_logic lab=VB}
N 1200 1130 1200 1150 {lab=VSS}
C {lab_pin.sym} 1200 1150 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire est.} 1160 1170 0 0 0.2 0.2 {}

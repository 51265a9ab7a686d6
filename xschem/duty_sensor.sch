v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=RX}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=S}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=CLK}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=CMP_EN}
C {opin.sym} -600 -160 0 0 {name=p7 lab=DUTY_HI}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=RD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=RG}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=VDD}
C {lab_pin.sym} 0 -50 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 30 0 50 {lab=RX}
C {lab_pin.sym} 0 50 2 0 {name=l2 sig_type=std_logic lab=RX}
N -20 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {replica load, sets trip} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RK1
W=0.69
L=41.29
model=res_high_po
spiceprefix=X
mult=1}
N 150 -30 150 -50 {lab=RD}
C {lab_pin.sym} 150 -50 2 0 {name=l4 sig_type=std_logic lab=RD}
N 150 30 150 50 {lab=S}
C {lab_pin.sym} 150 50 2 0 {name=l5 sig_type=std_logic lab=S}
N 130 0 110 0 {lab=VSS}
C {lab_pin.sym} 110 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {parks reference device off} 90 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RK2
W=0.69
L=41.29
model=res_high_po
spiceprefix=X
mult=1}
N 300 -30 300 -50 {lab=RG}
C {lab_pin.sym} 300 -50 2 0 {name=l7 sig_type=std_logic lab=RG}
N 300 30 300 50 {lab=S}
C {lab_pin.sym} 300 50 2 0 {name=l8 sig_type=std_logic lab=S}
N 280 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {parks reference device off} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RA
W=0.69
L=29.18
model=res_high_po
spiceprefix=X
mult=1}
N 450 -30 450 -50 {lab=VDD}
C {lab_pin.sym} 450 -50 2 0 {name=l10 sig_type=std_logic lab=VDD}
N 450 30 450 50 {lab=VTD}
C {lab_pin.sym} 450 50 2 0 {name=l11 sig_type=std_logic lab=VTD}
N 430 0 410 0 {lab=VSS}
C {lab_pin.sym} 410 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {divider top} 390 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB
W=0.69
L=10.99
model=res_high_po
spiceprefix=X
mult=1}
N 600 -30 600 -50 {lab=VTD}
C {lab_pin.sym} 600 -50 2 0 {name=l13 sig_type=std_logic lab=VTD}
N 600 30 600 50 {lab=S}
C {lab_pin.sym} 600 50 2 0 {name=l14 sig_type=std_logic lab=S}
N 580 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {divider bottom, trip ratio} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RF1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 800 -30 800 -50 {lab=RX}
C {lab_pin.sym} 800 -50 2 0 {name=l16 sig_type=std_logic lab=RX}
N 800 30 800 50 {lab=F1}
C {lab_pin.sym} 800 50 2 0 {name=l17 sig_type=std_logic lab=F1}
N 780 0 760 0 {lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {2LO ripple filter} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=CF1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 920 -30 920 -50 {lab=F1}
C {lab_pin.sym} 920 -50 2 0 {name=l19 sig_type=std_logic lab=F1}
N 920 30 920 50 {lab=VSS}
C {lab_pin.sym} 920 50 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {pole near 250 MHz} 860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=RF2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 1050 -30 1050 -50 {lab=F1}
C {lab_pin.sym} 1050 -50 2 0 {name=l21 sig_type=std_logic lab=F1}
N 1050 30 1050 50 {lab=F2}
C {lab_pin.sym} 1050 50 2 0 {name=l22 sig_type=std_logic lab=F2}
N 1030 0 1010 0 {lab=VSS}
C {lab_pin.sym} 1010 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 0 0 0 {name=CF2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 1170 -30 1170 -50 {lab=F2}
C {lab_pin.sym} 1170 -50 2 0 {name=l24 sig_type=std_logic lab=F2}
N 1170 30 1170 50 {lab=VSS}
C {lab_pin.sym} 1170 50 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RF3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -30 1300 -50 {lab=F2}
C {lab_pin.sym} 1300 -50 2 0 {name=l26 sig_type=std_logic lab=F2}
N 1300 30 1300 50 {lab=VF}
C {lab_pin.sym} 1300 50 2 0 {name=l27 sig_type=std_logic lab=VF}
N 1280 0 1260 0 {lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=CF3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 1420 -30 1420 -50 {lab=VF}
C {lab_pin.sym} 1420 -50 2 0 {name=l29 sig_type=std_logic lab=VF}
N 1420 30 1420 50 {lab=VSS}
C {lab_pin.sym} 1420 50 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {holds kickback} 1360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RT1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 800 270 800 250 {lab=VTD}
C {lab_pin.sym} 800 250 2 0 {name=l31 sig_type=std_logic lab=VTD}
N 800 330 800 350 {lab=T1}
C {lab_pin.sym} 800 350 2 0 {name=l32 sig_type=std_logic lab=T1}
N 780 300 760 300 {lab=VSS}
C {lab_pin.sym} 760 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {2LO ripple filter} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 300 0 0 {name=CT1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 920 270 920 250 {lab=T1}
C {lab_pin.sym} 920 250 2 0 {name=l34 sig_type=std_logic lab=T1}
N 920 330 920 350 {lab=VSS}
C {lab_pin.sym} 920 350 2 0 {name=l35 sig_type=std_logic lab=VSS}
T {pole near 250 MHz} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 300 0 0 {name=RT2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 1050 270 1050 250 {lab=T1}
C {lab_pin.sym} 1050 250 2 0 {name=l36 sig_type=std_logic lab=T1}
N 1050 330 1050 350 {lab=T2}
C {lab_pin.sym} 1050 350 2 0 {name=l37 sig_type=std_logic lab=T2}
N 1030 300 1010 300 {lab=VSS}
C {lab_pin.sym} 1010 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 300 0 0 {name=CT2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 1170 270 1170 250 {lab=T2}
C {lab_pin.sym} 1170 250 2 0 {name=l39 sig_type=std_logic lab=T2}
N 1170 330 1170 350 {lab=VSS}
C {lab_pin.sym} 1170 350 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RT3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 1300 270 1300 250 {lab=T2}
C {lab_pin.sym} 1300 250 2 0 {name=l41 sig_type=std_logic lab=T2}
N 1300 330 1300 350 {lab=VT}
C {lab_pin.sym} 1300 350 2 0 {name=l42 sig_type=std_logic lab=VT}
N 1280 300 1260 300 {lab=VSS}
C {lab_pin.sym} 1260 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 300 0 0 {name=CT3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 1420 270 1420 250 {lab=VT}
C {lab_pin.sym} 1420 250 2 0 {name=l44 sig_type=std_logic lab=VT}
N 1420 330 1420 350 {lab=VSS}
C {lab_pin.sym} 1420 350 2 0 {name=l45 sig_type=std_logic lab=VSS}
T {holds kickback} 1360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MEP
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
model=pfet_01v8
spiceprefix=X
}
N 20 730 20 750 {lab=ENB}
C {lab_pin.sym} 20 750 2 0 {name=l46 sig_type=std_logic lab=ENB}
N -20 700 -40 700 {lab=CMP_EN}
C {lab_pin.sym} -40 700 0 0 {name=l47 sig_type=std_logic lab=CMP_EN}
N 20 670 20 650 {lab=VDD}
C {lab_pin.sym} 20 650 2 0 {name=l48 sig_type=std_logic lab=VDD}
N 20 700 40 700 {lab=VDD}
C {lab_pin.sym} 40 700 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MEN
L=0.15
W=0.5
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
N 20 820 20 800 {lab=ENB}
C {lab_pin.sym} 20 800 2 0 {name=l50 sig_type=std_logic lab=ENB}
N -20 850 -40 850 {lab=CMP_EN}
C {lab_pin.sym} -40 850 0 0 {name=l51 sig_type=std_logic lab=CMP_EN}
N 20 880 20 900 {lab=VSS}
C {lab_pin.sym} 20 900 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 20 850 40 850 {lab=VSS}
C {lab_pin.sym} 40 850 2 0 {name=l53 sig_type=std_logic lab=VSS}
T {enable inverter} -60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MGP1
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
N 220 730 220 750 {lab=GX}
C {lab_pin.sym} 220 750 2 0 {name=l54 sig_type=std_logic lab=GX}
N 180 700 160 700 {lab=CLK}
C {lab_pin.sym} 160 700 0 0 {name=l55 sig_type=std_logic lab=CLK}
N 220 670 220 650 {lab=VDD}
C {lab_pin.sym} 220 650 2 0 {name=l56 sig_type=std_logic lab=VDD}
N 220 700 240 700 {lab=VDD}
C {lab_pin.sym} 240 700 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=MGP2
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
N 220 880 220 900 {lab=CK}
C {lab_pin.sym} 220 900 2 0 {name=l58 sig_type=std_logic lab=CK}
N 180 850 160 850 {lab=ENB}
C {lab_pin.sym} 160 850 0 0 {name=l59 sig_type=std_logic lab=ENB}
N 220 820 220 800 {lab=GX}
C {lab_pin.sym} 220 800 2 0 {name=l60 sig_type=std_logic lab=GX}
N 220 850 240 850 {lab=VDD}
C {lab_pin.sym} 240 850 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MGN1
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
N 420 670 420 650 {lab=CK}
C {lab_pin.sym} 420 650 2 0 {name=l62 sig_type=std_logic lab=CK}
N 380 700 360 700 {lab=CLK}
C {lab_pin.sym} 360 700 0 0 {name=l63 sig_type=std_logic lab=CLK}
N 420 730 420 750 {lab=VSS}
C {lab_pin.sym} 420 750 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 420 700 440 700 {lab=VSS}
C {lab_pin.sym} 440 700 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MGN2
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
N 420 820 420 800 {lab=CK}
C {lab_pin.sym} 420 800 2 0 {name=l66 sig_type=std_logic lab=CK}
N 380 850 360 850 {lab=ENB}
C {lab_pin.sym} 360 850 0 0 {name=l67 sig_type=std_logic lab=ENB}
N 420 880 420 900 {lab=VSS}
C {lab_pin.sym} 420 900 2 0 {name=l68 sig_type=std_logic lab=VSS}
N 420 850 440 850 {lab=VSS}
C {lab_pin.sym} 440 850 2 0 {name=l69 sig_type=std_logic lab=VSS}
T {NOR gives strobe CK} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MT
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
N 720 1270 720 1250 {lab=TL}
C {lab_pin.sym} 720 1250 2 0 {name=l70 sig_type=std_logic lab=TL}
N 680 1300 660 1300 {lab=CK}
C {lab_pin.sym} 660 1300 0 0 {name=l71 sig_type=std_logic lab=CK}
N 720 1330 720 1350 {lab=VSS}
C {lab_pin.sym} 720 1350 2 0 {name=l72 sig_type=std_logic lab=VSS}
N 720 1300 740 1300 {lab=VSS}
C {lab_pin.sym} 740 1300 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {tail, fast decision} 640 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MI1
L=0.5
W=16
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
N 620 1120 620 1100 {lab=X1}
C {lab_pin.sym} 620 1100 2 0 {name=l74 sig_type=std_logic lab=X1}
N 580 1150 560 1150 {lab=VF}
C {lab_pin.sym} 560 1150 0 0 {name=l75 sig_type=std_logic lab=VF}
N 620 1180 620 1200 {lab=TL}
C {lab_pin.sym} 620 1200 2 0 {name=l76 sig_type=std_logic lab=TL}
N 620 1150 640 1150 {lab=VSS}
C {lab_pin.sym} 640 1150 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {large area for offset} 540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MI2
L=0.5
W=16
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
N 820 1120 820 1100 {lab=X2}
C {lab_pin.sym} 820 1100 2 0 {name=l78 sig_type=std_logic lab=X2}
N 780 1150 760 1150 {lab=VT}
C {lab_pin.sym} 760 1150 0 0 {name=l79 sig_type=std_logic lab=VT}
N 820 1180 820 1200 {lab=TL}
C {lab_pin.sym} 820 1200 2 0 {name=l80 sig_type=std_logic lab=TL}
N 820 1150 840 1150 {lab=VSS}
C {lab_pin.sym} 840 1150 2 0 {name=l81 sig_type=std_logic lab=VSS}
T {matched to MI1} 740 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=ML1
L=0.3
W=4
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
N 620 970 620 950 {lab=QN}
C {lab_pin.sym} 620 950 2 0 {name=l82 sig_type=std_logic lab=QN}
N 580 1000 560 1000 {lab=QP}
C {lab_pin.sym} 560 1000 0 0 {name=l83 sig_type=std_logic lab=QP}
N 620 1030 620 1050 {lab=X1}
C {lab_pin.sym} 620 1050 2 0 {name=l84 sig_type=std_logic lab=X1}
N 620 1000 640 1000 {lab=VSS}
C {lab_pin.sym} 640 1000 2 0 {name=l85 sig_type=std_logic lab=VSS}
T {latch n side} 540 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=ML2
L=0.3
W=4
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
N 820 970 820 950 {lab=QP}
C {lab_pin.sym} 820 950 2 0 {name=l86 sig_type=std_logic lab=QP}
N 780 1000 760 1000 {lab=QN}
C {lab_pin.sym} 760 1000 0 0 {name=l87 sig_type=std_logic lab=QN}
N 820 1030 820 1050 {lab=X2}
C {lab_pin.sym} 820 1050 2 0 {name=l88 sig_type=std_logic lab=X2}
N 820 1000 840 1000 {lab=VSS}
C {lab_pin.sym} 840 1000 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=ML3
L=0.3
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
N 620 880 620 900 {lab=QN}
C {lab_pin.sym} 620 900 2 0 {name=l90 sig_type=std_logic lab=QN}
N 580 850 560 850 {lab=QP}
C {lab_pin.sym} 560 850 0 0 {name=l91 sig_type=std_logic lab=QP}
N 620 820 620 800 {lab=VDD}
C {lab_pin.sym} 620 800 2 0 {name=l92 sig_type=std_logic lab=VDD}
N 620 850 640 850 {lab=VDD}
C {lab_pin.sym} 640 850 2 0 {name=l93 sig_type=std_logic lab=VDD}
T {latch p side} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 850 0 0 {name=ML4
L=0.3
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
N 820 880 820 900 {lab=QP}
C {lab_pin.sym} 820 900 2 0 {name=l94 sig_type=std_logic lab=QP}
N 780 850 760 850 {lab=QN}
C {lab_pin.sym} 760 850 0 0 {name=l95 sig_type=std_logic lab=QN}
N 820 820 820 800 {lab=VDD}
C {lab_pin.sym} 820 800 2 0 {name=l96 sig_type=std_logic lab=VDD}
N 820 850 840 850 {lab=VDD}
C {lab_pin.sym} 840 850 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=MR1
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
model=pfet_01v8
spiceprefix=X
}
N 1020 880 1020 900 {lab=QN}
C {lab_pin.sym} 1020 900 2 0 {name=l98 sig_type=std_logic lab=QN}
N 980 850 960 850 {lab=CK}
C {lab_pin.sym} 960 850 0 0 {name=l99 sig_type=std_logic lab=CK}
N 1020 820 1020 800 {lab=VDD}
C {lab_pin.sym} 1020 800 2 0 {name=l100 sig_type=std_logic lab=VDD}
N 1020 850 1040 850 {lab=VDD}
C {lab_pin.sym} 1040 850 2 0 {name=l101 sig_type=std_logic lab=VDD}
T {precharge high} 940 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 850 0 0 {name=MR2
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
model=pfet_01v8
spiceprefix=X
}
N 1170 880 1170 900 {lab=QP}
C {lab_pin.sym} 1170 900 2 0 {name=l102 sig_type=std_logic lab=QP}
N 1130 850 1110 850 {lab=CK}
C {lab_pin.sym} 1110 850 0 0 {name=l103 sig_type=std_logic lab=CK}
N 1170 820 1170 800 {lab=VDD}
C {lab_pin.sym} 1170 800 2 0 {name=l104 sig_type=std_logic lab=VDD}
N 1170 850 1190 850 {lab=VDD}
C {lab_pin.sym} 1190 850 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 850 0 0 {name=MR3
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
model=pfet_01v8
spiceprefix=X
}
N 1320 880 1320 900 {lab=X1}
C {lab_pin.sym} 1320 900 2 0 {name=l106 sig_type=std_logic lab=X1}
N 1280 850 1260 850 {lab=CK}
C {lab_pin.sym} 1260 850 0 0 {name=l107 sig_type=std_logic lab=CK}
N 1320 820 1320 800 {lab=VDD}
C {lab_pin.sym} 1320 800 2 0 {name=l108 sig_type=std_logic lab=VDD}
N 1320 850 1340 850 {lab=VDD}
C {lab_pin.sym} 1340 850 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 850 0 0 {name=MR4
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
model=pfet_01v8
spiceprefix=X
}
N 1470 880 1470 900 {lab=X2}
C {lab_pin.sym} 1470 900 2 0 {name=l110 sig_type=std_logic lab=X2}
N 1430 850 1410 850 {lab=CK}
C {lab_pin.sym} 1410 850 0 0 {name=l111 sig_type=std_logic lab=CK}
N 1470 820 1470 800 {lab=VDD}
C {lab_pin.sym} 1470 800 2 0 {name=l112 sig_type=std_logic lab=VDD}
N 1470 850 1490 850 {lab=VDD}
C {lab_pin.sym} 1490 850 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 850 0 0 {name=MS1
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
model=pfet_01v8
spiceprefix=X
}
N 1720 880 1720 900 {lab=Q}
C {lab_pin.sym} 1720 900 2 0 {name=l114 sig_type=std_logic lab=Q}
N 1680 850 1660 850 {lab=QN}
C {lab_pin.sym} 1660 850 0 0 {name=l115 sig_type=std_logic lab=QN}
N 1720 820 1720 800 {lab=VDD}
C {lab_pin.sym} 1720 800 2 0 {name=l116 sig_type=std_logic lab=VDD}
N 1720 850 1740 850 {lab=VDD}
C {lab_pin.sym} 1740 850 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 850 0 0 {name=MS2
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
model=pfet_01v8
spiceprefix=X
}
N 1870 880 1870 900 {lab=Q}
C {lab_pin.sym} 1870 900 2 0 {name=l118 sig_type=std_logic lab=Q}
N 1830 850 1810 850 {lab=QB}
C {lab_pin.sym} 1810 850 0 0 {name=l119 sig_type=std_logic lab=QB}
N 1870 820 1870 800 {lab=VDD}
C {lab_pin.sym} 1870 800 2 0 {name=l120 sig_type=std_logic lab=VDD}
N 1870 850 1890 850 {lab=VDD}
C {lab_pin.sym} 1890 850 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MS3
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
N 1720 970 1720 950 {lab=Q}
C {lab_pin.sym} 1720 950 2 0 {name=l122 sig_type=std_logic lab=Q}
N 1680 1000 1660 1000 {lab=QN}
C {lab_pin.sym} 1660 1000 0 0 {name=l123 sig_type=std_logic lab=QN}
N 1720 1030 1720 1050 {lab=SA}
C {lab_pin.sym} 1720 1050 2 0 {name=l124 sig_type=std_logic lab=SA}
N 1720 1000 1740 1000 {lab=VSS}
C {lab_pin.sym} 1740 1000 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1150 0 0 {name=MS4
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
N 1720 1120 1720 1100 {lab=SA}
C {lab_pin.sym} 1720 1100 2 0 {name=l126 sig_type=std_logic lab=SA}
N 1680 1150 1660 1150 {lab=QB}
C {lab_pin.sym} 1660 1150 0 0 {name=l127 sig_type=std_logic lab=QB}
N 1720 1180 1720 1200 {lab=VSS}
C {lab_pin.sym} 1720 1200 2 0 {name=l128 sig_type=std_logic lab=VSS}
N 1720 1150 1740 1150 {lab=VSS}
C {lab_pin.sym} 1740 1150 2 0 {name=l129 sig_type=std_logic lab=VSS}
T {set on QN low} 1640 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 850 0 0 {name=MS5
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
model=pfet_01v8
spiceprefix=X
}
N 2020 880 2020 900 {lab=QB}
C {lab_pin.sym} 2020 900 2 0 {name=l130 sig_type=std_logic lab=QB}
N 1980 850 1960 850 {lab=QP}
C {lab_pin.sym} 1960 850 0 0 {name=l131 sig_type=std_logic lab=QP}
N 2020 820 2020 800 {lab=VDD}
C {lab_pin.sym} 2020 800 2 0 {name=l132 sig_type=std_logic lab=VDD}
N 2020 850 2040 850 {lab=VDD}
C {lab_pin.sym} 2040 850 2 0 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2150 850 0 0 {name=MS6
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
model=pfet_01v8
spiceprefix=X
}
N 2170 880 2170 900 {lab=QB}
C {lab_pin.sym} 2170 900 2 0 {name=l134 sig_type=std_logic lab=QB}
N 2130 850 2110 850 {lab=Q}
C {lab_pin.sym} 2110 850 0 0 {name=l135 sig_type=std_logic lab=Q}
N 2170 820 2170 800 {lab=VDD}
C {lab_pin.sym} 2170 800 2 0 {name=l136 sig_type=std_logic lab=VDD}
N 2170 850 2190 850 {lab=VDD}
C {lab_pin.sym} 2190 850 2 0 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MS7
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
N 2020 970 2020 950 {lab=QB}
C {lab_pin.sym} 2020 950 2 0 {name=l138 sig_type=std_logic lab=QB}
N 1980 1000 1960 1000 {lab=QP}
C {lab_pin.sym} 1960 1000 0 0 {name=l139 sig_type=std_logic lab=QP}
N 2020 1030 2020 1050 {lab=SB}
C {lab_pin.sym} 2020 1050 2 0 {name=l140 sig_type=std_logic lab=SB}
N 2020 1000 2040 1000 {lab=VSS}
C {lab_pin.sym} 2040 1000 2 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1150 0 0 {name=MS8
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
N 2020 1120 2020 1100 {lab=SB}
C {lab_pin.sym} 2020 1100 2 0 {name=l142 sig_type=std_logic lab=SB}
N 1980 1150 1960 1150 {lab=Q}
C {lab_pin.sym} 1960 1150 0 0 {name=l143 sig_type=std_logic lab=Q}
N 2020 1180 2020 1200 {lab=VSS}
C {lab_pin.sym} 2020 1200 2 0 {name=l144 sig_type=std_logic lab=VSS}
N 2020 1150 2040 1150 {lab=VSS}
C {lab_pin.sym} 2040 1150 2 0 {name=l145 sig_type=std_logic lab=VSS}
T {reset on QP low} 1940 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 850 0 0 {name=MOP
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
N 2320 880 2320 900 {lab=DUTY_HI}
C {lab_pin.sym} 2320 900 2 0 {name=l146 sig_type=std_logic lab=DUTY_HI}
N 2280 850 2260 850 {lab=Q}
C {lab_pin.sym} 2260 850 0 0 {name=l147 sig_type=std_logic lab=Q}
N 2320 820 2320 800 {lab=VDD}
C {lab_pin.sym} 2320 800 2 0 {name=l148 sig_type=std_logic lab=VDD}
N 2320 850 2340 850 {lab=VDD}
C {lab_pin.sym} 2340 850 2 0 {name=l149 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=MON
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
N 2320 970 2320 950 {lab=DUTY_HI}
C {lab_pin.sym} 2320 950 2 0 {name=l150 sig_type=std_logic lab=DUTY_HI}
N 2280 1000 2260 1000 {lab=Q}
C {lab_pin.sym} 2260 1000 0 0 {name=l151 sig_type=std_logic lab=Q}
N 2320 1030 2320 1050 {lab=VSS}
C {lab_pin.sym} 2320 1050 2 0 {name=l152 sig_type=std_logic lab=VSS}
N 2320 1000 2340 1000 {lab=VSS}
C {lab_pin.sym} 2340 1000 2 0 {name=l153 sig_type=std_logic lab=VSS}
T {output driver, high if VF < VT} 2240 1070 0 0 0.2 0.2 {}
C {capa.sym} 2500 0 0 0 {name=Cw1 m=1 value=10f}
N 2500 -30 2500 -50 {lab=RX}
C {lab_pin.sym} 2500 -50 2 0 {name=l154 sig_type=std_logic lab=RX}
N 2500 30 2500 50 {lab=VSS}
C {lab_pin.sym} 2500 50 2 0 {name=l155 sig_type=std_logic lab=VSS}
T {wire est.} 2440 70 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=Cw2 m=1 value=10f}
N 2600 -30 2600 -50 {lab=VF}
C {lab_pin.sym} 2600 -50 2 0 {name=l156 sig_type=std_logic lab=VF}
N 2600 30 2600 50 {lab=VSS}
C {lab_pin.sym} 2600 50 2 0 {name=l157 sig_type=std_logic lab=VSS}
T {wire est.} 2540 70 0 0 0.2 0.2 {}
C {capa.sym} 2700 0 0 0 {name=Cw3 m=1 value=10f}
N 2700 -30 2700 -50 {lab=VT}
C {lab_pin.sym} 2700 -50 2 0 {name=l158 sig_type=std_logic lab=VT}
N 2700 30 2700 50 {lab=VSS}
C {lab_pin.sym} 2700 50 2 0 {name=l159 sig_type=std_logic lab=VSS}
T {wire est.} 2640 70 0 0 0.2 0.2 {}
C {capa.sym} 2800 0 0 0 {name=Cw4 m=1 value=10f}
N 2800 -30 2800 -50 {lab=CK}
C {lab_pin.sym} 2800 -50 2 0 {name=l160 sig_type=std_logic lab=CK}
N 2800 30 2800 50 {lab=VSS}
C {lab_pin.sym} 2800 50 2 0 {name=l161 sig_type=std_logic lab=VSS}
T {wire est.} 2740 70 0 0 0.2 0.2 {}
C {capa.sym} 2900 0 0 0 {name=Cw5 m=1 value=10f}
N 2900 -30 2900 -50 {lab=DUTY_HI}
C {lab_pin.sym} 2900 -50 2 0 {name=l162 sig_type=std_logic lab=DUTY_HI}
N 2900 30 2900 50 {lab=VSS}
C {lab_pin.sym} 2900 50 2 0 {name=l163 sig_type=std_logic lab=VSS}
T {wire est.} 2840 70 0 0 0.2 0.2 {}
